v {xschem version=3.4.7 file_version=1.2
* Footer switch end cell
*
* No device. It closes the diffusion and carries the SLEEP_B pin.
* Written by cells/switch_schematics.py; edit that script, not this file.
* The sim_pinnumber attributes fix the .subckt port order:
* SLEEP_B VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_ftr_end: footer switch end cell} -200 -200 0 0 0.4 0.4 {}
N 160 160 240 160 {lab=SLEEP_B}
C {devices/ipin.sym} 240 160 0 0 {name=p1 lab=SLEEP_B sim_pinnumber=1}
N 160 200 240 200 {lab=VPWR}
C {devices/iopin.sym} 240 200 0 0 {name=p2 lab=VPWR sim_pinnumber=2}
N 160 240 240 240 {lab=VGND}
C {devices/iopin.sym} 240 240 0 0 {name=p3 lab=VGND sim_pinnumber=3}
N 160 280 240 280 {lab=KAPWR}
C {devices/iopin.sym} 240 280 0 0 {name=p4 lab=KAPWR sim_pinnumber=4}
N 160 320 240 320 {lab=KAGND}
C {devices/iopin.sym} 240 320 0 0 {name=p5 lab=KAGND sim_pinnumber=5}
N 160 360 240 360 {lab=VPB}
C {devices/iopin.sym} 240 360 0 0 {name=p6 lab=VPB sim_pinnumber=6}
N 160 400 240 400 {lab=VNB}
C {devices/iopin.sym} 240 400 0 0 {name=p7 lab=VNB sim_pinnumber=7}
