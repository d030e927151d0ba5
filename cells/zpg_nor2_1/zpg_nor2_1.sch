v {xschem version=3.4.7 file_version=1.2
* Two-input NOR with always-on supply pins
*
* Y = !(A | B) between VPWR and VGND: two pfet_01v8_hvt in series from
* VPWR to Y, A next to VPWR, and two nfet_01v8 in parallel from Y to VGND.
* KAPWR and KAGND are always-on supply rails that pass through the cell;
* nothing inside the cell connects to them.
* The sim_pinnumber attributes fix the .subckt port order:
* A B Y VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_nor2_1: two-input NOR with always-on supply pins} -280 -300 0 0 0.4 0.4 {}
T {KAPWR and KAGND pass through; nothing connects to them here.} -280 400 0 0 0.3 0.3 {}
N 20 -260 20 -230 {lab=VPWR}
N 20 -170 20 -110 {lab=sp}
N 20 -50 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 180 0 {lab=Y}
N 180 0 260 0 {lab=Y}
N 180 0 180 50 {lab=Y}
N 20 110 20 140 {lab=VGND}
N 20 140 100 140 {lab=VGND}
N 100 140 180 140 {lab=VGND}
N 180 140 180 110 {lab=VGND}
N -60 -200 -20 -200 {lab=A}
N -60 -200 -60 0 {lab=A}
N -60 0 -60 80 {lab=A}
N -60 80 -20 80 {lab=A}
N -140 0 -60 0 {lab=A}
N -140 -80 -20 -80 {lab=B}
N 100 80 140 80 {lab=B}
N 20 -200 60 -200 {lab=VPB}
N 20 -80 60 -80 {lab=VPB}
N 20 80 60 80 {lab=VNB}
N 180 80 220 80 {lab=VNB}
C {devices/ipin.sym} -140 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/ipin.sym} -140 -80 0 0 {name=p2 lab=B sim_pinnumber=2}
C {devices/lab_pin.sym} 100 80 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 60 -200 2 0 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 220 80 2 0 {name=l3 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 20 -140 2 0 {name=l4 sig_type=std_logic lab=sp}
C {devices/opin.sym} 260 0 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {devices/iopin.sym} 20 -260 3 0 {name=p4 lab=VPWR sim_pinnumber=4}
C {devices/iopin.sym} 100 140 1 0 {name=p5 lab=VGND sim_pinnumber=5}
C {devices/iopin.sym} -280 320 0 1 {name=p6 lab=KAPWR sim_pinnumber=6}
C {devices/iopin.sym} -280 360 0 1 {name=p7 lab=KAGND sim_pinnumber=7}
C {devices/iopin.sym} 60 -80 0 0 {name=p8 lab=VPB sim_pinnumber=8}
C {devices/iopin.sym} 60 80 0 0 {name=p9 lab=VNB sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MPA
W=1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -80 0 0 {name=MPB
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA
W=0.65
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
C {sky130_fd_pr/nfet_01v8.sym} 160 80 0 0 {name=MNB
W=0.65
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
