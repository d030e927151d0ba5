v {xschem version=3.4.7 file_version=1.2
* Inverter with always-on supply pins
*
* One static CMOS inverter (Y = !A) between VPWR and VGND.
* KAPWR and KAGND are always-on supply rails that pass through the cell;
* nothing inside the cell connects to them.
* The sim_pinnumber attributes fix the .subckt port order:
* A Y VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_inv_1: inverter with always-on supply pins} -280 -230 0 0 0.4 0.4 {}
T {KAPWR and KAGND pass through; nothing connects to them here.} -280 170 0 0 0.3 0.3 {}
N -20 -60 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
N 20 -30 20 30 {lab=Y}
N 20 0 100 0 {lab=Y}
N 20 -120 20 -90 {lab=VPWR}
N 20 90 20 120 {lab=VGND}
N 20 -60 60 -60 {lab=VPB}
N 20 60 60 60 {lab=VNB}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/opin.sym} 100 0 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {devices/iopin.sym} 20 -120 3 0 {name=p3 lab=VPWR sim_pinnumber=3}
C {devices/iopin.sym} 20 120 1 0 {name=p4 lab=VGND sim_pinnumber=4}
C {devices/iopin.sym} -240 80 0 1 {name=p5 lab=KAPWR sim_pinnumber=5}
C {devices/iopin.sym} -240 120 0 1 {name=p6 lab=KAGND sim_pinnumber=6}
C {devices/iopin.sym} 60 -60 0 0 {name=p7 lab=VPB sim_pinnumber=7}
C {devices/iopin.sym} 60 60 0 0 {name=p8 lab=VNB sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M2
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
