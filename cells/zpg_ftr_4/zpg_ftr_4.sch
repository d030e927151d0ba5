v {xschem version=3.4.7 file_version=1.2
* Footer switch array of four slices
*
* nfet_01v8 fingers from KAGND to VGND, gated by SLEEP_B. The end cells add no device.
* Written by cells/switch_schematics.py; edit that script, not this file.
* The sim_pinnumber attributes fix the .subckt port order:
* SLEEP_B VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_ftr_4: footer switch array of four slices} -200 -200 0 0 0.4 0.4 {}
N 20 30 20 80 {lab=KAGND}
N 20 -30 20 -80 {lab=VGND}
N -20 0 -80 0 {lab=SLEEP_B}
N 20 0 80 0 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=1.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=SLEEP_B sim_pinnumber=1}
N 160 160 240 160 {lab=VPWR}
C {devices/iopin.sym} 240 160 0 0 {name=p2 lab=VPWR sim_pinnumber=2}
C {devices/iopin.sym} 20 -80 3 0 {name=p3 lab=VGND sim_pinnumber=3}
N 160 200 240 200 {lab=KAPWR}
C {devices/iopin.sym} 240 200 0 0 {name=p4 lab=KAPWR sim_pinnumber=4}
C {devices/iopin.sym} 20 80 1 0 {name=p5 lab=KAGND sim_pinnumber=5}
N 160 240 240 240 {lab=VPB}
C {devices/iopin.sym} 240 240 0 0 {name=p6 lab=VPB sim_pinnumber=6}
C {devices/iopin.sym} 80 0 0 0 {name=p7 lab=VNB sim_pinnumber=7}
