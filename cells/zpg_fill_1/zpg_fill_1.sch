v {xschem version=3.4.7 file_version=1.2
* Filler with always-on supplies
*
* No devices. The cell only carries the supply and body rails across.
* The sim_pinnumber attributes fix the .subckt port order:
* VPWR VGND KAPWR KAGND VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_fill_1: filler with always-on supplies} -40 -120 0 0 0.4 0.4 {}
T {No devices: the cell only carries the rails across.} -40 200 0 0 0.3 0.3 {}
N 0 -40 80 -40 {lab=VPWR}
N 0 0 80 0 {lab=VGND}
N 0 40 80 40 {lab=KAPWR}
N 0 80 80 80 {lab=KAGND}
N 0 120 80 120 {lab=VPB}
N 0 160 80 160 {lab=VNB}
C {devices/iopin.sym} 80 -40 0 0 {name=p1 lab=VPWR sim_pinnumber=1}
C {devices/iopin.sym} 80 0 0 0 {name=p2 lab=VGND sim_pinnumber=2}
C {devices/iopin.sym} 80 40 0 0 {name=p3 lab=KAPWR sim_pinnumber=3}
C {devices/iopin.sym} 80 80 0 0 {name=p4 lab=KAGND sim_pinnumber=4}
C {devices/iopin.sym} 80 120 0 0 {name=p5 lab=VPB sim_pinnumber=5}
C {devices/iopin.sym} 80 160 0 0 {name=p6 lab=VNB sim_pinnumber=6}
