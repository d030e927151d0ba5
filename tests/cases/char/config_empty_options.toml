# Empty ngspice options
kit = "sky130"

[spice]
options = ""
