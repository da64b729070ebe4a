* pump stage, its core is one level down
.include leaf.spice
.subckt pump_stage a b vss
XPUMP a b vss PUMP_CORE
.ends pump_stage
