* Netlist without the zpg_inv_1 subcircuit
* .subckt zpg_inv_1 A Y VPWR VGND KAPWR KAGND VPB VNB
.subckt zpg_inv_12 A Y VPWR VGND KAPWR KAGND VPB VNB
R1 A Y 1k
.ends zpg_inv_12
