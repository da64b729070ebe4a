{% macro fet(name, d, g, s, b, device, w, l) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device }} w={{ w }} l={{ l }} {{ diffusion(w) }}
{%- endmacro %}
{% macro mos(name, d, g, s, b, m, repeated=false) -%}
{%- set m = m if repeated else one_finger(m) -%}
{{ fet(name, d, g, s, b, m.device, m.w, m.l) }}
{%- endmacro %}
{% macro units(name, d, g, s, b, m) -%}
{%- for i in range(m.fingers) -%}
{{ fet(name ~ "_" ~ i, d, g, s, b, m.device, m.w, m.l) }}{{ "\n" if not loop.last else "" }}
{%- endfor -%}
{%- endmacro %}
{% macro res(name, a, b, body, r, parts=1, w=0.35) -%}
XR{{ name }} {{ a }} {{ b }} {{ body }} sky130_fd_pr__res_xhigh_po w={{ w }} l={{ resistor_length(r / parts, w) }}
{%- endmacro %}
{% macro cap(name, a, b, c) -%}
XC{{ name }} {{ a }} {{ b }} sky130_fd_pr__cap_mim_m3_1 w={{ mim_side(c) }} l={{ mim_side(c) }}
{%- endmacro %}
{% macro inv(name, a, y, vdd, vss, wn, wp) -%}
{{ fet(name ~ "N", y, a, vss, "VSS", "nfet_01v8", wn, 0.15) }}
{{ fet(name ~ "P", y, a, vdd, vdd, "pfet_01v8", wp, 0.15) }}
{%- endmacro %}
