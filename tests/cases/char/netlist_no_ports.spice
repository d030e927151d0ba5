* Subcircuit without ports
.subckt zpg_inv_1
R1 A Y 1k
.ends zpg_inv_1
