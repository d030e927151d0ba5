v {xschem version=3.4.7 file_version=1.2
* Always-on buffer, drive 1
*
* Two static CMOS inverters in series (X = A); the inner node is ab.
* KAPWR and KAGND are the true supplies; VPWR and VGND pass through the
* cell and no device uses them, so X keeps switching in sleep in a row of
* either type. Only the zpg_bufao cells may drive SLEEP and SLEEP_B.
* The sim_pinnumber attributes fix the .subckt port order:
* A X VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_bufao_1: always-on buffer, drive 1} -280 -260 0 0 0.4 0.4 {}
T {Every device sits on KAPWR and KAGND; VPWR and VGND pass through.} -280 200 0 0 0.3 0.3 {}
N -20 -60 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
N 20 -30 20 30 {lab=ab}
N 20 0 180 0 {lab=ab}
N 180 -60 180 60 {lab=ab}
N 220 -30 220 30 {lab=X}
N 220 0 300 0 {lab=X}
N 20 -60 60 -60 {lab=VPB}
N 20 60 60 60 {lab=VNB}
N 220 -60 260 -60 {lab=VPB}
N 220 60 260 60 {lab=VNB}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/opin.sym} 300 0 0 0 {name=p2 lab=X sim_pinnumber=2}
C {devices/iopin.sym} -240 80 0 1 {name=p3 lab=VPWR sim_pinnumber=3}
C {devices/iopin.sym} -240 120 0 1 {name=p4 lab=VGND sim_pinnumber=4}
C {devices/iopin.sym} -240 -120 0 1 {name=p5 lab=KAPWR sim_pinnumber=5}
C {devices/iopin.sym} -240 -80 0 1 {name=p6 lab=KAGND sim_pinnumber=6}
C {devices/iopin.sym} -240 -40 0 1 {name=p7 lab=VPB sim_pinnumber=7}
C {devices/iopin.sym} -240 0 0 1 {name=p8 lab=VNB sim_pinnumber=8}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 sig_type=std_logic lab=KAPWR}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l2 sig_type=std_logic lab=KAPWR}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=KAGND}
C {devices/lab_pin.sym} 220 90 0 0 {name=l4 sig_type=std_logic lab=KAGND}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l5 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 60 60 0 0 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 260 60 0 0 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l9 sig_type=std_logic lab=ab}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1
W=0.52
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
W=0.79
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
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M3
W=0.52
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -60 0 0 {name=M4
W=0.79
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
