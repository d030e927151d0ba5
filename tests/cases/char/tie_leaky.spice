* Tie cell of two resistors with 1 Gohm between the always-on supplies
.subckt zpg_conb_1 HI LO VPWR VGND KAPWR KAGND VPB VNB
R1 KAPWR HI 10
R2 LO KAGND 10
R3 KAPWR KAGND 1e9
.ends
