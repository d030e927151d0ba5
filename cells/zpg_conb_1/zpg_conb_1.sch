v {xschem version=3.4.7 file_version=1.2
* Tie cell: HI = 1, LO = 0, held through sleep in a row of either type
*
* HI is pulled up to KAPWR by M1, whose gate hi_gate the diode-connected M2
* holds at KAGND; LO is pulled down to KAGND by M4, whose gate lo_gate the
* diode-connected M3 holds at KAPWR. No gate ties straight to a supply, and
* neither output feeds back into the other, so a load on one cannot flip it.
* VPWR and VGND pass through; no device uses them.
* The sim_pinnumber attributes fix the .subckt port order:
* HI LO VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_conb_1: tie cell on the always-on supplies} -280 -260 0 0 0.4 0.4 {}
T {Every device sits on KAPWR and KAGND; VPWR and VGND pass through.} -280 200 0 0 0.3 0.3 {}
N 20 -60 60 -60 {lab=VPB}
N 20 60 60 60 {lab=VNB}
N 220 -60 260 -60 {lab=VPB}
N 220 60 260 60 {lab=VNB}
C {devices/opin.sym} -160 -160 0 0 {name=p1 lab=HI sim_pinnumber=1}
C {devices/opin.sym} -160 -120 0 0 {name=p2 lab=LO sim_pinnumber=2}
C {devices/iopin.sym} -240 80 0 1 {name=p3 lab=VPWR sim_pinnumber=3}
C {devices/iopin.sym} -240 120 0 1 {name=p4 lab=VGND sim_pinnumber=4}
C {devices/iopin.sym} -240 -80 0 1 {name=p5 lab=KAPWR sim_pinnumber=5}
C {devices/iopin.sym} -240 -40 0 1 {name=p6 lab=KAGND sim_pinnumber=6}
C {devices/iopin.sym} -240 0 0 1 {name=p7 lab=VPB sim_pinnumber=7}
C {devices/iopin.sym} -240 40 0 1 {name=p8 lab=VNB sim_pinnumber=8}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 sig_type=std_logic lab=KAPWR}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} -20 -60 0 1 {name=l3 sig_type=std_logic lab=hi_gate}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=KAGND}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=hi_gate}
C {devices/lab_pin.sym} -20 60 0 1 {name=l7 sig_type=std_logic lab=hi_gate}
C {devices/lab_pin.sym} 60 60 0 0 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l9 sig_type=std_logic lab=KAPWR}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 sig_type=std_logic lab=lo_gate}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l11 sig_type=std_logic lab=lo_gate}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l12 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 220 90 0 0 {name=l13 sig_type=std_logic lab=KAGND}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 180 60 0 1 {name=l15 sig_type=std_logic lab=lo_gate}
C {devices/lab_pin.sym} 260 60 0 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M1
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -60 0 0 {name=M3
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
