kit = "sky130"
choice = 3
