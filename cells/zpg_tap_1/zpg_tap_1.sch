v {xschem version=3.4.7 file_version=1.2
* Well tap with always-on supplies
*
* No devices. In layout the n-well is tied to KAPWR and the substrate
* to KAGND, so the bodies are not separate pins.
* The sim_pinnumber attributes fix the .subckt port order:
* VPWR VGND KAPWR KAGND
}
G {}
K {}
V {}
S {}
E {}
T {zpg_tap_1: well tap with always-on supplies} -40 -120 0 0 0.4 0.4 {}
T {No devices: n-well ties to KAPWR and substrate to KAGND in layout.} -40 120 0 0 0.3 0.3 {}
N 0 -40 80 -40 {lab=VPWR}
N 0 0 80 0 {lab=VGND}
N 0 40 80 40 {lab=KAPWR}
N 0 80 80 80 {lab=KAGND}
C {devices/iopin.sym} 80 -40 0 0 {name=p1 lab=VPWR sim_pinnumber=1}
C {devices/iopin.sym} 80 0 0 0 {name=p2 lab=VGND sim_pinnumber=2}
C {devices/iopin.sym} 80 40 0 0 {name=p3 lab=KAPWR sim_pinnumber=3}
C {devices/iopin.sym} 80 80 0 0 {name=p4 lab=KAGND sim_pinnumber=4}
