# Corner without vdd
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 25
lib = ["lib/zpg12_tt.lib"]
