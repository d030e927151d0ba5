v {xschem version=3.4.7 file_version=1.2
* ZPG flip-flop, D low and Q low in sleep
* Written by cells/zpg_dff_d0q0_1/schematic.py; edit that script, not this file.
*
* Positive-edge master-slave D flip-flop; Q = D captured at CLK's rise,
* and Q is held low while SLEEP is high (Q = !(s1 | SLEEP)).
* In sleep D is low, CLK is held low and SLEEP is high. Each front-end
* stage hangs from KAPWR and VSSV when its output is high in sleep and
* from VDDV and KAGND when it is low; the master feedback, which is off
* in sleep, pulls down to KAGND. The slave latch sits on KAPWR and
* KAGND, so it keeps its state when VDDV and VSSV collapse; its keeper's
* pull-down is clocked off while the slave input writes. The output
* NOR sits on VDDV and KAGND. VPWR and VGND pass through unused.
* The sim_pinnumber attributes fix the .subckt port order:
* D CLK SLEEP Q VPWR VGND KAPWR KAGND VDDV VSSV VPB VNB
}
G {}
K {}
V {}
S {}
E {}
T {zpg_dff_d0q0_1: ZPG D flip-flop, D low in sleep, Q forced low} -700 -1000 0 0 0.5 0.5 {}
T {Outputs are named by their level in sleep (D low, CLK low, SLEEP high): high stages hang from KAPWR and VSSV, low stages from VDDV and KAGND.} -700 -940 0 0 0.3 0.3 {}
T {pins} -700 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -580 -60 0 0 {name=p1 lab=D sim_pinnumber=1}
C {devices/ipin.sym} -580 -20 0 0 {name=p2 lab=CLK sim_pinnumber=2}
C {devices/ipin.sym} -580 20 0 0 {name=p3 lab=SLEEP sim_pinnumber=3}
C {devices/opin.sym} -660 60 0 0 {name=p4 lab=Q sim_pinnumber=4}
C {devices/iopin.sym} -660 100 0 0 {name=p5 lab=VPWR sim_pinnumber=5}
C {devices/iopin.sym} -660 140 0 0 {name=p6 lab=VGND sim_pinnumber=6}
C {devices/iopin.sym} -660 180 0 0 {name=p7 lab=KAPWR sim_pinnumber=7}
C {devices/iopin.sym} -660 220 0 0 {name=p8 lab=KAGND sim_pinnumber=8}
C {devices/iopin.sym} -660 260 0 0 {name=p9 lab=VDDV sim_pinnumber=9}
C {devices/iopin.sym} -660 300 0 0 {name=p10 lab=VSSV sim_pinnumber=10}
C {devices/iopin.sym} -660 340 0 0 {name=p11 lab=VPB sim_pinnumber=11}
C {devices/iopin.sym} -660 380 0 0 {name=p12 lab=VNB sim_pinnumber=12}
T {VPWR and VGND pass through;} -700 420 0 0 0.3 0.3 {}
T {no device uses them.} -700 450 0 0 0.3 0.3 {}
T {clock inverter 1, output high} -400 -870 0 0 0.3 0.3 {}
N -320 -660 -320 -540 {lab=CLK}
N -380 -600 -320 -600 {lab=CLK}
C {devices/lab_pin.sym} -380 -600 0 0 {name=l1 sig_type=std_logic lab=CLK}
N -280 -630 -280 -570 {lab=ckb}
N -280 -600 -200 -600 {lab=ckb}
C {devices/lab_pin.sym} -200 -600 0 1 {name=l2 sig_type=std_logic lab=ckb}
N -280 -690 -280 -720 {lab=KAPWR}
C {devices/lab_pin.sym} -280 -720 1 0 {name=l3 sig_type=std_logic lab=KAPWR}
N -280 -510 -280 -480 {lab=VSSV}
C {devices/lab_pin.sym} -280 -480 3 0 {name=l4 sig_type=std_logic lab=VSSV}
N -280 -660 -150 -660 {lab=VPB}
C {devices/lab_pin.sym} -150 -660 0 1 {name=l5 sig_type=std_logic lab=VPB}
N -280 -540 -150 -540 {lab=VNB}
C {devices/lab_pin.sym} -150 -540 0 1 {name=l6 sig_type=std_logic lab=VNB}
T {clock inverter 2, output low} 120 -870 0 0 0.3 0.3 {}
N 200 -660 200 -540 {lab=ckb}
N 140 -600 200 -600 {lab=ckb}
C {devices/lab_pin.sym} 140 -600 0 0 {name=l7 sig_type=std_logic lab=ckb}
N 240 -630 240 -570 {lab=ck}
N 240 -600 320 -600 {lab=ck}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l8 sig_type=std_logic lab=ck}
N 240 -690 240 -720 {lab=VDDV}
C {devices/lab_pin.sym} 240 -720 1 0 {name=l9 sig_type=std_logic lab=VDDV}
N 240 -510 240 -480 {lab=KAGND}
C {devices/lab_pin.sym} 240 -480 3 0 {name=l10 sig_type=std_logic lab=KAGND}
N 240 -660 370 -660 {lab=VPB}
C {devices/lab_pin.sym} 370 -660 0 1 {name=l11 sig_type=std_logic lab=VPB}
N 240 -540 370 -540 {lab=VNB}
C {devices/lab_pin.sym} 370 -540 0 1 {name=l12 sig_type=std_logic lab=VNB}
T {input inverter, output high} -200 -270 0 0 0.3 0.3 {}
N -120 -60 -120 60 {lab=D}
N -180 0 -120 0 {lab=D}
C {devices/lab_pin.sym} -180 0 0 0 {name=l13 sig_type=std_logic lab=D}
N -80 -30 -80 30 {lab=db}
N -80 0 0 0 {lab=db}
C {devices/lab_pin.sym} 0 0 0 1 {name=l14 sig_type=std_logic lab=db}
N -80 -90 -80 -120 {lab=KAPWR}
C {devices/lab_pin.sym} -80 -120 1 0 {name=l15 sig_type=std_logic lab=KAPWR}
N -80 90 -80 120 {lab=VSSV}
C {devices/lab_pin.sym} -80 120 3 0 {name=l16 sig_type=std_logic lab=VSSV}
N -80 -60 50 -60 {lab=VPB}
C {devices/lab_pin.sym} 50 -60 0 1 {name=l17 sig_type=std_logic lab=VPB}
N -80 60 50 60 {lab=VNB}
C {devices/lab_pin.sym} 50 60 0 1 {name=l18 sig_type=std_logic lab=VNB}
T {master gate, on while CLK is low} 260 -270 0 0 0.3 0.3 {}
N 440 -90 440 -120 {lab=db}
N 440 -120 280 -120 {lab=db}
N 280 -120 280 0 {lab=db}
N 280 0 280 120 {lab=db}
N 280 120 440 120 {lab=db}
N 440 120 440 90 {lab=db}
N 240 0 280 0 {lab=db}
C {devices/lab_pin.sym} 240 0 0 0 {name=l19 sig_type=std_logic lab=db}
N 400 -60 370 -60 {lab=ck}
C {devices/lab_pin.sym} 370 -60 0 0 {name=l20 sig_type=std_logic lab=ck}
N 400 60 370 60 {lab=ckb}
C {devices/lab_pin.sym} 370 60 0 0 {name=l21 sig_type=std_logic lab=ckb}
N 440 -30 440 30 {lab=m1}
N 440 0 520 0 {lab=m1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l22 sig_type=std_logic lab=m1}
N 440 -60 570 -60 {lab=VPB}
C {devices/lab_pin.sym} 570 -60 0 1 {name=l23 sig_type=std_logic lab=VPB}
N 440 60 570 60 {lab=VNB}
C {devices/lab_pin.sym} 570 60 0 1 {name=l24 sig_type=std_logic lab=VNB}
T {master inverter, output low} 800 -270 0 0 0.3 0.3 {}
N 880 -60 880 60 {lab=m1}
N 820 0 880 0 {lab=m1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l25 sig_type=std_logic lab=m1}
N 920 -30 920 30 {lab=m2}
N 920 0 1000 0 {lab=m2}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l26 sig_type=std_logic lab=m2}
N 920 -90 920 -120 {lab=VDDV}
C {devices/lab_pin.sym} 920 -120 1 0 {name=l27 sig_type=std_logic lab=VDDV}
N 920 90 920 120 {lab=KAGND}
C {devices/lab_pin.sym} 920 120 3 0 {name=l28 sig_type=std_logic lab=KAGND}
N 920 -60 1050 -60 {lab=VPB}
C {devices/lab_pin.sym} 1050 -60 0 1 {name=l29 sig_type=std_logic lab=VPB}
N 920 60 1050 60 {lab=VNB}
C {devices/lab_pin.sym} 1050 60 0 1 {name=l30 sig_type=std_logic lab=VNB}
T {master feedback, on while CLK is high, output high} 800 310 0 0 0.3 0.3 {}
N 880 520 760 520 {lab=m2}
N 760 520 760 700 {lab=m2}
N 760 700 760 880 {lab=m2}
N 760 880 880 880 {lab=m2}
N 700 700 760 700 {lab=m2}
C {devices/lab_pin.sym} 700 700 0 0 {name=l31 sig_type=std_logic lab=m2}
N 880 640 850 640 {lab=ckb}
C {devices/lab_pin.sym} 850 640 0 0 {name=l32 sig_type=std_logic lab=ckb}
N 880 760 850 760 {lab=ck}
C {devices/lab_pin.sym} 850 760 0 0 {name=l33 sig_type=std_logic lab=ck}
N 920 550 920 580 {lab=mfp}
N 920 580 920 610 {lab=mfp}
N 920 580 960 580 {lab=mfp}
C {devices/lab_pin.sym} 960 580 0 1 {name=l34 sig_type=std_logic lab=mfp}
N 920 790 920 820 {lab=mfn}
N 920 820 920 850 {lab=mfn}
N 920 820 960 820 {lab=mfn}
C {devices/lab_pin.sym} 960 820 0 1 {name=l35 sig_type=std_logic lab=mfn}
N 920 670 920 730 {lab=m1}
N 920 700 1000 700 {lab=m1}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l36 sig_type=std_logic lab=m1}
N 920 490 920 460 {lab=KAPWR}
C {devices/lab_pin.sym} 920 460 1 0 {name=l37 sig_type=std_logic lab=KAPWR}
N 920 910 920 940 {lab=KAGND}
C {devices/lab_pin.sym} 920 940 3 0 {name=l38 sig_type=std_logic lab=KAGND}
N 920 520 1050 520 {lab=VPB}
C {devices/lab_pin.sym} 1050 520 0 1 {name=l39 sig_type=std_logic lab=VPB}
N 920 640 1050 640 {lab=VPB}
C {devices/lab_pin.sym} 1050 640 0 1 {name=l40 sig_type=std_logic lab=VPB}
N 920 760 1050 760 {lab=VNB}
C {devices/lab_pin.sym} 1050 760 0 1 {name=l41 sig_type=std_logic lab=VNB}
N 920 880 1050 880 {lab=VNB}
C {devices/lab_pin.sym} 1050 880 0 1 {name=l42 sig_type=std_logic lab=VNB}
T {slave input, on while CLK is high, true rails} 1340 -390 0 0 0.3 0.3 {}
N 1420 -180 1300 -180 {lab=m2}
N 1300 -180 1300 0 {lab=m2}
N 1300 0 1300 180 {lab=m2}
N 1300 180 1420 180 {lab=m2}
N 1240 0 1300 0 {lab=m2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l43 sig_type=std_logic lab=m2}
N 1420 -60 1390 -60 {lab=ckb}
C {devices/lab_pin.sym} 1390 -60 0 0 {name=l44 sig_type=std_logic lab=ckb}
N 1420 60 1390 60 {lab=ck}
C {devices/lab_pin.sym} 1390 60 0 0 {name=l45 sig_type=std_logic lab=ck}
N 1460 -150 1460 -120 {lab=sfp}
N 1460 -120 1460 -90 {lab=sfp}
N 1460 -120 1500 -120 {lab=sfp}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l46 sig_type=std_logic lab=sfp}
N 1460 90 1460 120 {lab=sfn}
N 1460 120 1460 150 {lab=sfn}
N 1460 120 1500 120 {lab=sfn}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l47 sig_type=std_logic lab=sfn}
N 1460 -30 1460 30 {lab=s1}
N 1460 0 1540 0 {lab=s1}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l48 sig_type=std_logic lab=s1}
N 1460 -210 1460 -240 {lab=KAPWR}
C {devices/lab_pin.sym} 1460 -240 1 0 {name=l49 sig_type=std_logic lab=KAPWR}
N 1460 210 1460 240 {lab=KAGND}
C {devices/lab_pin.sym} 1460 240 3 0 {name=l50 sig_type=std_logic lab=KAGND}
N 1460 -180 1590 -180 {lab=VPB}
C {devices/lab_pin.sym} 1590 -180 0 1 {name=l51 sig_type=std_logic lab=VPB}
N 1460 -60 1590 -60 {lab=VPB}
C {devices/lab_pin.sym} 1590 -60 0 1 {name=l52 sig_type=std_logic lab=VPB}
N 1460 60 1590 60 {lab=VNB}
C {devices/lab_pin.sym} 1590 60 0 1 {name=l53 sig_type=std_logic lab=VNB}
N 1460 180 1590 180 {lab=VNB}
C {devices/lab_pin.sym} 1590 180 0 1 {name=l54 sig_type=std_logic lab=VNB}
T {slave forward, true rails} 1820 -270 0 0 0.3 0.3 {}
N 1900 -60 1900 60 {lab=s1}
N 1840 0 1900 0 {lab=s1}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l55 sig_type=std_logic lab=s1}
N 1940 -30 1940 30 {lab=s2}
N 1940 0 2020 0 {lab=s2}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l56 sig_type=std_logic lab=s2}
N 1940 -90 1940 -120 {lab=KAPWR}
C {devices/lab_pin.sym} 1940 -120 1 0 {name=l57 sig_type=std_logic lab=KAPWR}
N 1940 90 1940 120 {lab=KAGND}
C {devices/lab_pin.sym} 1940 120 3 0 {name=l58 sig_type=std_logic lab=KAGND}
N 1940 -60 2070 -60 {lab=VPB}
C {devices/lab_pin.sym} 2070 -60 0 1 {name=l59 sig_type=std_logic lab=VPB}
N 1940 60 2070 60 {lab=VNB}
C {devices/lab_pin.sym} 2070 60 0 1 {name=l60 sig_type=std_logic lab=VNB}
T {slave keeper, pull-down clocked, true rails} 1820 430 0 0 0.3 0.3 {}
N 1900 640 1780 640 {lab=s2}
N 1780 640 1780 880 {lab=s2}
N 1780 880 1900 880 {lab=s2}
N 1720 760 1780 760 {lab=s2}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l61 sig_type=std_logic lab=s2}
N 1900 760 1870 760 {lab=ckb}
C {devices/lab_pin.sym} 1870 760 0 0 {name=l62 sig_type=std_logic lab=ckb}
N 1940 670 1940 730 {lab=s1}
N 1940 700 2020 700 {lab=s1}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l63 sig_type=std_logic lab=s1}
N 1940 790 1940 820 {lab=kn}
N 1940 820 1940 850 {lab=kn}
N 1940 820 1980 820 {lab=kn}
C {devices/lab_pin.sym} 1980 820 0 1 {name=l64 sig_type=std_logic lab=kn}
N 1940 610 1940 580 {lab=KAPWR}
C {devices/lab_pin.sym} 1940 580 1 0 {name=l65 sig_type=std_logic lab=KAPWR}
N 1940 910 1940 940 {lab=KAGND}
C {devices/lab_pin.sym} 1940 940 3 0 {name=l66 sig_type=std_logic lab=KAGND}
N 1940 640 2070 640 {lab=VPB}
C {devices/lab_pin.sym} 2070 640 0 1 {name=l67 sig_type=std_logic lab=VPB}
N 1940 760 2070 760 {lab=VNB}
C {devices/lab_pin.sym} 2070 760 0 1 {name=l68 sig_type=std_logic lab=VNB}
N 1940 880 2070 880 {lab=VNB}
C {devices/lab_pin.sym} 2070 880 0 1 {name=l69 sig_type=std_logic lab=VNB}
T {output NOR with SLEEP, output low} 2320 -390 0 0 0.3 0.3 {}
N 2440 -180 2410 -180 {lab=SLEEP}
C {devices/lab_pin.sym} 2410 -180 0 0 {name=l70 sig_type=std_logic lab=SLEEP}
N 2440 -60 2410 -60 {lab=s1}
C {devices/lab_pin.sym} 2410 -60 0 0 {name=l71 sig_type=std_logic lab=s1}
N 2440 60 2410 60 {lab=SLEEP}
C {devices/lab_pin.sym} 2410 60 0 0 {name=l72 sig_type=std_logic lab=SLEEP}
N 2740 60 2710 60 {lab=s1}
C {devices/lab_pin.sym} 2710 60 0 0 {name=l73 sig_type=std_logic lab=s1}
N 2480 -210 2480 -240 {lab=VDDV}
C {devices/lab_pin.sym} 2480 -240 1 0 {name=l74 sig_type=std_logic lab=VDDV}
N 2480 -150 2480 -120 {lab=qp}
N 2480 -120 2480 -90 {lab=qp}
N 2480 -120 2520 -120 {lab=qp}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l75 sig_type=std_logic lab=qp}
N 2480 -30 2480 30 {lab=Q}
N 2780 0 2780 30 {lab=Q}
N 2480 0 2780 0 {lab=Q}
N 2780 0 2860 0 {lab=Q}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l76 sig_type=std_logic lab=Q}
N 2480 90 2480 120 {lab=KAGND}
C {devices/lab_pin.sym} 2480 120 3 0 {name=l77 sig_type=std_logic lab=KAGND}
N 2780 90 2780 120 {lab=KAGND}
C {devices/lab_pin.sym} 2780 120 3 0 {name=l78 sig_type=std_logic lab=KAGND}
N 2480 -180 2610 -180 {lab=VPB}
C {devices/lab_pin.sym} 2610 -180 0 1 {name=l79 sig_type=std_logic lab=VPB}
N 2480 -60 2610 -60 {lab=VPB}
C {devices/lab_pin.sym} 2610 -60 0 1 {name=l80 sig_type=std_logic lab=VPB}
N 2480 60 2610 60 {lab=VNB}
C {devices/lab_pin.sym} 2610 60 0 1 {name=l81 sig_type=std_logic lab=VNB}
N 2780 60 2910 60 {lab=VNB}
C {devices/lab_pin.sym} 2910 60 0 1 {name=l82 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -660 0 0 {name=MP1
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} -300 -540 0 0 {name=MN1
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -660 0 0 {name=MP2
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 220 -540 0 0 {name=MN2
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -60 0 0 {name=MP3
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=MN3
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 0 {name=MN4
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -60 0 0 {name=MP4
W=0.64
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -60 0 0 {name=MP5
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN5
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 520 0 0 {name=MP6
W=0.64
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 640 0 0 {name=MP7
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=MN7
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MN6
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 -180 0 0 {name=MP8
W=0.64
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 -60 0 0 {name=MP9
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 60 0 0 {name=MN9
W=0.64
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 180 0 0 {name=MN8
W=0.64
L=0.25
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 -60 0 0 {name=MP10
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 1920 60 0 0 {name=MN10
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 640 0 0 {name=MP11
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1920 760 0 0 {name=MN14
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1920 880 0 0 {name=MN11
W=0.42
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2460 -180 0 0 {name=MP12
W=0.64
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2460 -60 0 0 {name=MP13
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 2460 60 0 0 {name=MN12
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 60 0 0 {name=MN13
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
