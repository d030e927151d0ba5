* Tie cell whose supply takes current back: 1 nA flows into KAPWR
.subckt zpg_conb_1 HI LO VPWR VGND KAPWR KAGND VPB VNB
R1 KAPWR HI 10
R2 LO KAGND 10
I1 KAGND KAPWR 1n
.ends
