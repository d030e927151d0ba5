import sys
from pathlib import Path
def sch(name, title, note, pins, device=None):
    lines = ["v {xschem version=3.4.7 file_version=1.2", f"* {title}", "*", f"* {note}",
             "* The sim_pinnumber attributes fix the .subckt port order:", "* " + " ".join(p for p, _ in pins), "}",
             "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name}: {title.lower()}}} -200 -200 0 0 0.4 0.4 {{}}"]
    placed = {}
    if device:
        model, W, mult, conn = device
        sym = "pfet_01v8_hvt" if model.startswith("p") else "nfet_01v8"
        offs = {"p": {"S": (20, -30), "D": (20, 30)}, "n": {"D": (20, -30), "S": (20, 30)}}[model[0]]
        offs.update({"G": (-20, 0), "B": (20, 0)})
        ends = {"S": (0, -50) if model[0] == "p" else (0, 50), "D": (0, 50) if model[0] == "p" else (0, -50),
                "G": (-60, 0), "B": (60, 0)}
        for term, net in conn.items():
            x, y = offs[term]; dx, dy = ends[term]
            lines.append(f"N {x} {y} {x+dx} {y+dy} {{lab={net}}}")
            placed[net] = (x + dx, y + dy, term)
        lines.append(f"C {{sky130_fd_pr/{sym}.sym}} 0 0 0 0 {{name=M1\nW={W}\nL=0.15\nnf=1\nmult={mult}\n"
                     "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                     "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                     "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                     f"model={sym}\nspiceprefix=X\n}}")
    free_y = 160
    for index, (pin, kind) in enumerate(pins, 1):
        symbol = "ipin" if kind == "in" else "iopin"
        if pin in placed:
            x, y, term = placed[pin]
            rot = {"G": "0 0", "S": "3 0" if y < 0 else "1 0", "D": "1 0" if y > 0 else "3 0", "B": "0 0"}[term]
            lines.append(f"C {{devices/{symbol}.sym}} {x} {y} {rot} {{name=p{index} lab={pin} sim_pinnumber={index}}}")
        else:
            lines.append(f"N 160 {free_y} 240 {free_y} {{lab={pin}}}")
            lines.append(f"C {{devices/{symbol}.sym}} 240 {free_y} 0 0 {{name=p{index} lab={pin} sim_pinnumber={index}}}")
            free_y += 40
    return "\n".join(lines) + "\n"

rails = [("VPWR", "io"), ("VGND", "io"), ("KAPWR", "io"), ("KAGND", "io"), ("VPB", "io"), ("VNB", "io")]
hp = [("SLEEP", "in")] + rails
fp = [("SLEEP_B", "in")] + rails
cells = {
 "zpg_hdr_4": ("Header switch array of four slices", "pfet_01v8_hvt fingers from KAPWR to VPWR, gated by SLEEP; end cells add no device.", hp,
               ("p", 1.5, 24, {"S": "KAPWR", "D": "VPWR", "G": "SLEEP", "B": "VPB"})),
 "zpg_hdr_slice": ("Header switch slice", "Six pfet_01v8_hvt fingers from KAPWR to VPWR, gated by SLEEP.", hp,
               ("p", 1.5, 6, {"S": "KAPWR", "D": "VPWR", "G": "SLEEP", "B": "VPB"})),
 "zpg_hdr_end": ("Header switch end cell", "No devices: it closes the diffusion and carries the SLEEP pin.", hp, None),
 "zpg_ftr_4": ("Footer switch array of four slices", "nfet_01v8 fingers from KAGND to VGND, gated by SLEEP_B; end cells add no device.", fp,
               ("n", 1.1, 16, {"S": "KAGND", "D": "VGND", "G": "SLEEP_B", "B": "VNB"})),
 "zpg_ftr_slice": ("Footer switch slice", "Four nfet_01v8 fingers from KAGND to VGND, gated by SLEEP_B.", fp,
               ("n", 1.1, 4, {"S": "KAGND", "D": "VGND", "G": "SLEEP_B", "B": "VNB"})),
 "zpg_ftr_end": ("Footer switch end cell", "No devices: it closes the diffusion and carries the SLEEP_B pin.", fp, None),
}
for name, (title, note, pins, device) in cells.items():
    folder = Path("cells") / name; folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sch").write_text(sch(name, title, note, pins, device))
