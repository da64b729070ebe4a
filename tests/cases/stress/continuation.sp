Stress scan netlist that begins with a continuation line
.include continued.spice
Vtop top 0 1.8
.end
