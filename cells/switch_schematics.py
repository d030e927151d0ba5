# Switch schematic writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# Pin offsets of the kit's xschem transistor symbols, and where each wire ends
PINS = {"p": {"S": (20, -30), "D": (20, 30), "G": (-20, 0), "B": (20, 0)},
        "n": {"D": (20, -30), "S": (20, 30), "G": (-20, 0), "B": (20, 0)}}
WIRES = {"p": {"S": (0, -50), "D": (0, 50), "G": (-60, 0), "B": (60, 0)},
         "n": {"D": (0, -50), "S": (0, 50), "G": (-60, 0), "B": (60, 0)}}
ROTATION = {"S": {"p": "3 0", "n": "1 0"}, "D": {"p": "1 0", "n": "3 0"}, "G": "0 0", "B": "0 0"}

RAILS = [("VPWR", "io"), ("VGND", "io"), ("KAPWR", "io"), ("KAGND", "io"), ("VPB", "io"),
         ("VNB", "io")]
HEADER_PINS = [("SLEEP", "in")] + RAILS
FOOTER_PINS = [("SLEEP_B", "in")] + RAILS
HEADER_DEVICE = {"S": "KAPWR", "D": "VPWR", "G": "SLEEP", "B": "VPB"}
FOOTER_DEVICE = {"S": "KAGND", "D": "VGND", "G": "SLEEP_B", "B": "VNB"}

# Finger width in um and fingers per slice, as drawn by layout/switch.py
HEADER_WIDTH, HEADER_FINGERS = 1.66, 6
FOOTER_WIDTH, FOOTER_FINGERS = 1.42, 4

CELL_TABLE = {
    "zpg_hdr_4": ("Header switch array of four slices",
                  "pfet_01v8_hvt fingers from KAPWR to VPWR, gated by SLEEP. The end cells add no device.",
                  HEADER_PINS, ("p", HEADER_WIDTH, 4 * HEADER_FINGERS, HEADER_DEVICE)),
    "zpg_hdr_slice": ("Header switch slice",
                      "Six pfet_01v8_hvt fingers from KAPWR to VPWR, gated by SLEEP.",
                      HEADER_PINS, ("p", HEADER_WIDTH, HEADER_FINGERS, HEADER_DEVICE)),
    "zpg_hdr_end": ("Header switch end cell",
                    "No device. It closes the diffusion and carries the SLEEP pin.",
                    HEADER_PINS, None),
    "zpg_ftr_4": ("Footer switch array of four slices",
                  "nfet_01v8 fingers from KAGND to VGND, gated by SLEEP_B. The end cells add no device.",
                  FOOTER_PINS, ("n", FOOTER_WIDTH, 4 * FOOTER_FINGERS, FOOTER_DEVICE)),
    "zpg_ftr_slice": ("Footer switch slice",
                      "Four nfet_01v8 fingers from KAGND to VGND, gated by SLEEP_B.",
                      FOOTER_PINS, ("n", FOOTER_WIDTH, FOOTER_FINGERS, FOOTER_DEVICE)),
    "zpg_ftr_end": ("Footer switch end cell",
                    "No device. It closes the diffusion and carries the SLEEP_B pin.",
                    FOOTER_PINS, None),
}


def device_lines(kind, width, count, connections):
    """Wires from each transistor pin and the transistor itself."""
    symbol = "pfet_01v8_hvt" if kind == "p" else "nfet_01v8"
    lines, ends = [], {}
    for terminal, net in connections.items():
        x, y = PINS[kind][terminal]
        dx, dy = WIRES[kind][terminal]
        lines.append(f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}")
        ends[net] = (x + dx, y + dy, terminal)
    lines.append(
        f"C {{sky130_fd_pr/{symbol}.sym}} 0 0 0 0 {{name=M1\nW={width}\nL=0.15\nnf=1\nmult={count}\n"
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
        f"model={symbol}\nspiceprefix=X\n}}")
    return lines, ends


def schematic(name, title, note, pins, device):
    """Text of one xschem schematic."""
    lines = ["v {xschem version=3.4.7 file_version=1.2", f"* {title}", "*", f"* {note}",
             "* Written by cells/switch_schematics.py; edit that script, not this file.",
             "* The sim_pinnumber attributes fix the .subckt port order:",
             "* " + " ".join(pin for pin, _ in pins), "}",
             "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name}: {title.lower()}}} -200 -200 0 0 0.4 0.4 {{}}"]
    ends = {}
    if device:
        kind = device[0]
        body, ends = device_lines(*device)
        lines += body

    # Pins at the wire ends, and the unconnected rails in a column
    free = 160
    for index, (pin, direction) in enumerate(pins, 1):
        symbol = "ipin" if direction == "in" else "iopin"
        if pin in ends:
            x, y, terminal = ends[pin]
            rotation = ROTATION[terminal]
            if isinstance(rotation, dict):
                rotation = rotation[kind]
        else:
            lines.append(f"N 160 {free} 240 {free} {{lab={pin}}}")
            x, y, rotation = 240, free, "0 0"
            free += 40
        lines.append(f"C {{devices/{symbol}.sym}} {x} {y} {rotation} "
                     f"{{name=p{index} lab={pin} sim_pinnumber={index}}}")
    return "\n".join(lines) + "\n"


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else CELLS
    for name, (title, note, pins, device) in CELL_TABLE.items():
        path = root / name / f"{name}.sch"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(schematic(name, title, note, pins, device))
        print(f"switch schematics: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
