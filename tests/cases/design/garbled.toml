kit = "sky130"

[choice
pump_stages = 1
