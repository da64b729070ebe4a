{% macro fet(name, d, g, s, b, device, w, l) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device }} w={{ w }} l={{ l }} {{ diffusion(w) }}
{%- endmacro %}
{% macro mos(name, d, g, s, b, m) -%}
{%- set m = one_instance(m) -%}
{{ fet(name, d, g, s, b, m.device, m.w, m.l) }}
{%- endmacro %}
{% macro units(name, d, g, s, b, m) -%}
{%- set m = repeated(m) -%}
{%- for i in range(m.units) -%}
{{ fet(name ~ "_" ~ i, d, g, s, b, m.device, m.w, m.l) }}{{ "\n" if not loop.last else "" }}
{%- endfor -%}
{%- endmacro %}
{% macro res(name, a, b, body, r, parts=1, w=0.35) -%}
XR{{ name }} {{ a }} {{ b }} {{ body }} sky130_fd_pr__res_xhigh_po w={{ w }} l={{ resistor_length(r / parts, w) }}
{%- endmacro %}
{% macro cap(name, a, b, c) -%}
XC{{ name }} {{ a }} {{ b }} sky130_fd_pr__cap_mim_m3_1 w={{ mim_side(c) }} l={{ mim_side(c) }}
{%- endmacro %}
{% macro inv(name, a, y, vdd, vss, n, p) -%}
{{ mos(name ~ "N", y, a, vss, "VSS", n) }}
{{ mos(name ~ "P", y, a, vdd, vdd, p) }}
{%- endmacro %}
