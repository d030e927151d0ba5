v {xschem version=3.4.7 file_version=1.2
* Buffer whose inner node stays on the true rails
*
* Two static CMOS inverters (X = A), the output stage in two fingers
* (mult=2) for four times the drive of zpg_buf_1. The first stage drives the inner
* node xb between the always-on rails KAPWR and KAGND, so xb keeps its
* level in sleep in a row of either type. The output stage drives X
* between VPWR and VGND.
* The sim_pinnumber attributes fix the .subckt port order:
* A X VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_buf_4: buffer of four times the drive, first stage on KAPWR and KAGND} -280 -250 0 0 0.4 0.4 {}
T {xb holds the opposite level of X in sleep, from the true rails.} -280 190 0 0 0.3 0.3 {}
N -20 -60 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
N 20 -30 20 30 {lab=xb}
N 20 0 100 0 {lab=xb}
N 100 0 180 0 {lab=xb}
N 180 -60 180 60 {lab=xb}
N 20 -120 20 -90 {lab=KAPWR}
N 20 90 20 120 {lab=KAGND}
N 20 -60 60 -60 {lab=VPB}
N 20 60 60 60 {lab=VNB}
N 220 -30 220 30 {lab=X}
N 220 0 300 0 {lab=X}
N 220 -120 220 -90 {lab=VPWR}
N 220 90 220 120 {lab=VGND}
N 220 -60 260 -60 {lab=VPB}
N 220 60 260 60 {lab=VNB}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/opin.sym} 300 0 0 0 {name=p2 lab=X sim_pinnumber=2}
C {devices/iopin.sym} 220 -120 3 0 {name=p3 lab=VPWR sim_pinnumber=3}
C {devices/iopin.sym} 220 120 1 0 {name=p4 lab=VGND sim_pinnumber=4}
C {devices/iopin.sym} 20 -120 3 0 {name=p5 lab=KAPWR sim_pinnumber=5}
C {devices/iopin.sym} 20 120 1 0 {name=p6 lab=KAGND sim_pinnumber=6}
C {devices/iopin.sym} 60 -60 0 0 {name=p7 lab=VPB sim_pinnumber=7}
C {devices/iopin.sym} 60 60 0 0 {name=p8 lab=VNB sim_pinnumber=8}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l1 lab=VPB}
C {devices/lab_pin.sym} 260 60 0 1 {name=l2 lab=VNB}
C {devices/lab_pin.sym} 100 0 3 0 {name=l3 lab=xb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
W=0.75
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
W=1.665
L=0.15
nf=1
mult=2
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
W=1.35
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
