v {xschem version=3.4.7 file_version=1.2
* Header switch array of four slices
*
* pfet_01v8_hvt fingers from KAPWR to VPWR, gated by SLEEP. The end cells add no device.
* Written by cells/switch_schematics.py; edit that script, not this file.
* The sim_pinnumber attributes fix the .subckt port order:
* SLEEP VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_hdr_4: header switch array of four slices} -200 -200 0 0 0.4 0.4 {}
N 20 -30 20 -80 {lab=KAPWR}
N 20 30 20 80 {lab=VPWR}
N -20 0 -80 0 {lab=SLEEP}
N 20 0 80 0 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1
W=1.66
L=0.15
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=SLEEP sim_pinnumber=1}
C {devices/iopin.sym} 20 80 1 0 {name=p2 lab=VPWR sim_pinnumber=2}
N 160 160 240 160 {lab=VGND}
C {devices/iopin.sym} 240 160 0 0 {name=p3 lab=VGND sim_pinnumber=3}
C {devices/iopin.sym} 20 -80 3 0 {name=p4 lab=KAPWR sim_pinnumber=4}
N 160 200 240 200 {lab=KAGND}
C {devices/iopin.sym} 240 200 0 0 {name=p5 lab=KAGND sim_pinnumber=5}
C {devices/iopin.sym} 80 0 0 0 {name=p6 lab=VPB sim_pinnumber=6}
N 160 240 240 240 {lab=VNB}
C {devices/iopin.sym} 240 240 0 0 {name=p7 lab=VNB sim_pinnumber=7}
