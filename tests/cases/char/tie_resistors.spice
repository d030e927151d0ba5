* Tie cell of two resistors, with no path between the supplies
.subckt zpg_conb_1 HI LO VPWR VGND KAPWR KAGND VPB VNB
R1 KAPWR HI 10
R2 LO KAGND 10
.ends
