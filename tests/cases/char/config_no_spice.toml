# Configuration without [spice]
kit = "sky130"
