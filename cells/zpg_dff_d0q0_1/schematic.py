# zpg_dff_d0q0_1 schematic writer

import os
import sys

out = []

ATTR = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n")


def wire(x1, y1, x2, y2, lab):
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={lab}}}")


def label(x, y, lab, rot="0 0"):
    global label_count
    label_count += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{label_count} sig_type=std_logic lab={lab}}}")


label_count = 0
devices = []


def device(kind, name, x, y, w, l):
    model = "pfet_01v8_hvt" if kind == "p" else "nfet_01v8"
    devices.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nnf=1\nmult=1\n"
                   + ATTR + f"model={model}\nspiceprefix=X\n}}")


def text(x, y, s, size=0.3):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def top(x, y, lab):
    """Rail label above a wire end."""
    wire(x, y, x, y - 30, lab)
    label(x, y - 30, lab, "1 0")


def bottom(x, y, lab):
    """Rail label below a wire end."""
    wire(x, y, x, y + 30, lab)
    label(x, y + 30, lab, "3 0")


BODY = 130


def right(x, y, lab, length=40):
    wire(x, y, x + length, y, lab)
    label(x + length, y, lab, "0 1")


def left(x, y, lab, length=30):
    wire(x, y, x - length, y, lab)
    label(x - length, y, lab)


def stack_node(x, y, lab):
    """Named node between two series devices."""
    wire(x, y - 30, x, y, lab)
    wire(x, y, x, y + 30, lab)
    right(x, y, lab)


def inverter(x, cy, names, sizes, input_net, output, high, low, title):
    """Pull-up over pull-down with tied gates and drains."""
    (pw, pl), (nw, nl) = sizes
    text(x - 100, cy - 270, title)
    wire(x - 20, cy - 60, x - 20, cy + 60, input_net)
    wire(x - 80, cy, x - 20, cy, input_net)
    label(x - 80, cy, input_net)
    wire(x + 20, cy - 30, x + 20, cy + 30, output)
    right(x + 20, cy, output, 80)
    top(x + 20, cy - 90, high)
    bottom(x + 20, cy + 90, low)
    right(x + 20, cy - 60, "VPB", BODY)
    right(x + 20, cy + 60, "VNB", BODY)
    device("p", names[0], x, cy - 60, pw, pl)
    device("n", names[1], x, cy + 60, nw, nl)


def clocked(x, cy, names, sizes, input_net, output, high, low, stack, clocks, title):
    """Clocked inverter: outer pair on the input, inner pair on the clocks."""
    text(x - 100, cy - 390, title)
    # Draw the input wire round the clocked gates
    wire(x - 20, cy - 180, x - 140, cy - 180, input_net)
    wire(x - 140, cy - 180, x - 140, cy, input_net)
    wire(x - 140, cy, x - 140, cy + 180, input_net)
    wire(x - 140, cy + 180, x - 20, cy + 180, input_net)
    wire(x - 200, cy, x - 140, cy, input_net)
    label(x - 200, cy, input_net)
    left(x - 20, cy - 60, clocks[0])
    left(x - 20, cy + 60, clocks[1])
    # Join the stack
    stack_node(x + 20, cy - 120, stack[0])
    stack_node(x + 20, cy + 120, stack[1])
    wire(x + 20, cy - 30, x + 20, cy + 30, output)
    right(x + 20, cy, output, 80)
    top(x + 20, cy - 210, high)
    bottom(x + 20, cy + 210, low)
    for y, body in ((-180, "VPB"), (-60, "VPB"), (60, "VNB"), (180, "VNB")):
        right(x + 20, cy + y, body, BODY)
    # Order as in the netlist: outer pull-up, inner pull-up, inner and outer pull-down
    device("p", names[0], x, cy - 180, *sizes[0])
    device("p", names[1], x, cy - 60, *sizes[1])
    device("n", names[2], x, cy + 60, *sizes[2])
    device("n", names[3], x, cy + 180, *sizes[3])


# Schematic header
title = "ZPG D flip-flop, D low in sleep, Q forced low"
header = ["v {xschem version=3.4.7 file_version=1.2",
          "* ZPG flip-flop, D low and Q low in sleep",
          "* Written by cells/zpg_dff_d0q0_1/schematic.py; edit that script, not this file.",
          "*",
          "* Positive-edge master-slave D flip-flop; Q = D captured at CLK's rise,",
          "* and Q is held low while SLEEP is high (Q = !(s1 | SLEEP)).",
          "* In sleep D is low, CLK is held low and SLEEP is high. Each front-end",
          "* stage hangs from KAPWR and VSSV when its output is high in sleep and",
          "* from VDDV and KAGND when it is low; the master feedback, which is off",
          "* in sleep, pulls down to KAGND. The slave latch sits on KAPWR and",
          "* KAGND, so it keeps its state when VDDV and VSSV collapse; its keeper's",
          "* pull-down is clocked off while the slave input writes. The output",
          "* NOR sits on VDDV and KAGND. VPWR and VGND pass through unused.",
          "* The sim_pinnumber attributes fix the .subckt port order:",
          "* D CLK SLEEP Q VPWR VGND KAPWR KAGND VDDV VSSV VPB VNB",
          "}", "G {}", "K {}", "V {}", "S {}", "E {}"]

text(-700, -1000, "zpg_dff_d0q0_1: ZPG D flip-flop, D low in sleep, Q forced low", 0.5)
text(-700, -940, "Outputs are named by their level in sleep (D low, CLK low, SLEEP high): high stages hang from KAPWR and VSSV, low stages from VDDV and KAGND.")

# Pins in a column on the left
pins = [("D", "ipin"), ("CLK", "ipin"), ("SLEEP", "ipin"), ("Q", "opin"), ("VPWR", "iopin"),
        ("VGND", "iopin"), ("KAPWR", "iopin"), ("KAGND", "iopin"), ("VDDV", "iopin"),
        ("VSSV", "iopin"), ("VPB", "iopin"), ("VNB", "iopin")]
text(-700, -160, "pins")
for index, (pin, symbol) in enumerate(pins, 1):
    x = -580 if symbol == "ipin" else -660
    out.append(f"C {{devices/{symbol}.sym}} {x} {-100 + 40 * index} 0 0 "
               f"{{name=p{index} lab={pin} sim_pinnumber={index}}}")
text(-700, 420, "VPWR and VGND pass through;")
text(-700, 450, "no device uses them.")

# Clock inverters in the top band
band = -600
inverter(-300, band, ("MP1", "MN1"), ((0.64, 0.15), (0.42, 0.15)), "CLK", "ckb", "KAPWR", "VSSV",
         "clock inverter 1, output high")
inverter(220, band, ("MP2", "MN2"), ((0.64, 0.15), (0.42, 0.15)), "ckb", "ck", "VDDV", "KAGND",
         "clock inverter 2, output low")

# Data path from left to right
inverter(-100, 0, ("MP3", "MN3"), ((0.64, 0.15), (0.42, 0.15)), "D", "db", "KAPWR", "VSSV",
         "input inverter, output high")

# Master transmission gate, on while CLK is low
x, cy = 420, 0
text(x - 160, cy - 270, "master gate, on while CLK is low")
wire(x + 20, cy - 90, x + 20, cy - 120, "db")
wire(x + 20, cy - 120, x - 140, cy - 120, "db")
wire(x - 140, cy - 120, x - 140, cy, "db")
wire(x - 140, cy, x - 140, cy + 120, "db")
wire(x - 140, cy + 120, x + 20, cy + 120, "db")
wire(x + 20, cy + 120, x + 20, cy + 90, "db")
wire(x - 180, cy, x - 140, cy, "db")
label(x - 180, cy, "db")
left(x - 20, cy - 60, "ck")
left(x - 20, cy + 60, "ckb")
wire(x + 20, cy - 30, x + 20, cy + 30, "m1")
right(x + 20, cy, "m1", 80)
right(x + 20, cy - 60, "VPB", BODY)
right(x + 20, cy + 60, "VNB", BODY)
devices.append("NMOS_TG")
device("n", "MN4", x, cy + 60, 0.42, 0.15)
device("p", "MP4", x, cy - 60, 0.64, 0.15)

inverter(900, 0, ("MP5", "MN5"), ((0.64, 0.15), (0.42, 0.15)), "m1", "m2", "VDDV", "KAGND",
         "master inverter, output low")

# Master feedback, drawn below the master inverter; output m1
clocked(900, 700, ("MP6", "MP7", "MN7", "MN6"),
        ((0.64, 0.15), (0.64, 0.15), (0.42, 0.15), (0.42, 0.15)),
        "m2", "m1", "KAPWR", "KAGND", ("mfp", "mfn"), ("ckb", "ck"),
        "master feedback, on while CLK is high, output high")

clocked(1440, 0, ("MP8", "MP9", "MN9", "MN8"),
        ((0.64, 0.15), (0.64, 0.15), (0.64, 0.25), (0.64, 0.25)),
        "m2", "s1", "KAPWR", "KAGND", ("sfp", "sfn"), ("ckb", "ck"),
        "slave input, on while CLK is high, true rails")

inverter(1920, 0, ("MP10", "MN10"), ((0.64, 0.15), (0.42, 0.15)), "s1", "s2", "KAPWR", "KAGND",
         "slave forward, true rails")
# Slave keeper: its pull-down is off while CLK is high, so the input stage never fights it
x, cy = 1920, 700
text(x - 100, cy - 270, "slave keeper, pull-down clocked, true rails")
wire(x - 20, cy - 60, x - 140, cy - 60, "s2")
wire(x - 140, cy - 60, x - 140, cy + 180, "s2")
wire(x - 140, cy + 180, x - 20, cy + 180, "s2")
wire(x - 200, cy + 60, x - 140, cy + 60, "s2")
label(x - 200, cy + 60, "s2")
left(x - 20, cy + 60, "ckb")
wire(x + 20, cy - 30, x + 20, cy + 30, "s1")
right(x + 20, cy, "s1", 80)
stack_node(x + 20, cy + 120, "kn")
top(x + 20, cy - 90, "KAPWR")
bottom(x + 20, cy + 210, "KAGND")
right(x + 20, cy - 60, "VPB", BODY)
right(x + 20, cy + 60, "VNB", BODY)
right(x + 20, cy + 180, "VNB", BODY)
device("p", "MP11", x, cy - 60, 0.42, 0.15)
device("n", "MN14", x, cy + 60, 0.42, 0.15)
device("n", "MN11", x, cy + 180, 0.42, 0.15)

# Output NOR with SLEEP
x, cy = 2460, 0
text(x - 140, cy - 390, "output NOR with SLEEP, output low")
left(x - 20, cy - 180, "SLEEP")
left(x - 20, cy - 60, "s1")
left(x - 20, cy + 60, "SLEEP")
left(x + 280, cy + 60, "s1")
top(x + 20, cy - 210, "VDDV")
stack_node(x + 20, cy - 120, "qp")
wire(x + 20, cy - 30, x + 20, cy + 30, "Q")
wire(x + 320, cy, x + 320, cy + 30, "Q")
wire(x + 20, cy, x + 320, cy, "Q")
right(x + 320, cy, "Q", 80)
bottom(x + 20, cy + 90, "KAGND")
bottom(x + 320, cy + 90, "KAGND")
right(x + 20, cy - 180, "VPB", BODY)
right(x + 20, cy - 60, "VPB", BODY)
right(x + 20, cy + 60, "VNB", BODY)
right(x + 320, cy + 60, "VNB", BODY)
device("p", "MP12", x, cy - 180, 0.64, 0.15)
device("p", "MP13", x, cy - 60, 0.64, 0.15)
device("n", "MN12", x, cy + 60, 0.65, 0.15)
device("n", "MN13", x + 300, cy + 60, 0.65, 0.15)

# Put devices in the netlist's order: the transmission gate's nfet before its pfet
devices = [d for d in devices if d != "NMOS_TG"]
# Write the schematic beside this script, or under the folder given
folder = __file__.rsplit("/", 1)[0]
if len(sys.argv) > 1:
    folder = sys.argv[1] + "/zpg_dff_d0q0_1"
os.makedirs(folder, exist_ok=True)
path = folder + "/zpg_dff_d0q0_1.sch"
with open(path, "w") as handle:
    handle.write("\n".join(header + out + devices) + "\n")
print(f"schematic: wrote {path}", file=sys.stderr)
