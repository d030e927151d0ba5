# Magic layout writer

import os
import re
import subprocess
from contextlib import contextmanager
from pathlib import Path

from layout import template

MAGIC_UNITS_PER_UM = 200


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root)


def magicrc():
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"Magic start-up file for sky130A not found: {path}")
    return path


def um(value):
    """Format a length in um on the manufacturing grid for a Magic command."""
    return f"{template.snap(value):.3f}um"


class Cell:
    """One row cell, collected as Magic Tcl and written by Magic."""

    def __init__(self, name, width, lef_class="CORE", symmetry="X Y"):
        template.width_in_sites(width)
        self.name = name
        self.width = template.snap(width)
        self.height = template.HEIGHT
        self.lef_class = lef_class
        self.symmetry = symmetry
        self.commands = []
        self.hints = {}
        self.ports = []
        self.origin = 0.0
        self.span = None

    # Placement of a part drawn in its own coordinates
    @contextmanager
    def placed(self, x, width, mirror=False):
        """Draw a part of `width` at `x`, mirrored about its own middle if asked."""
        saved = (self.origin, self.span)
        self.origin, self.span = x, (width if mirror else None)
        try:
            yield self
        finally:
            self.origin, self.span = saved

    def box(self, x1, y1, x2, y2):
        if self.span is None:
            return self.origin + x1, y1, self.origin + x2, y2
        return self.origin + self.span - x2, y1, self.origin + self.span - x1, y2

    # Drawing
    def paint(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        x1, y1, x2, y2 = self.box(x1, y1, x2, y2)
        self.commands.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.commands.append(f"paint {layer}")

    def hint(self, mask, x1, y1, x2, y2):
        """Add a mask hint (NSDM, PSDM, HVTP), which Magic writes to GDS as drawn."""
        box = [template.snap(v) for v in self.box(x1, y1, x2, y2)]
        self.hints.setdefault(mask, []).append(box)

    def port(self, name, layer, x1, y1, x2, y2, use="signal", direction="inout", shape=None):
        """Label a port; ports are numbered in the order they are added."""
        if name not in self.ports:
            self.ports.append(name)
        index = self.ports.index(name) + 1
        x1, y1, x2, y2 = self.box(x1, y1, x2, y2)
        self.commands.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.commands.append(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")
        self.commands.append("port make")
        self.commands.append(f"port {name} index {index}")
        self.commands.append(f"port {name} class {direction}")
        self.commands.append(f"port {name} use {use}")
        if shape:
            self.commands.append(f"port {name} shape {shape}")

    def label(self, name, layer, x1, y1, x2, y2):
        """Name a net with a label that is not a port."""
        x1, y1, x2, y2 = self.box(x1, y1, x2, y2)
        self.commands.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.commands.append(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")

    # Output
    def save_script(self, mag_path):
        lines = [f"# {self.name}: drawn by its layout script",
                 "snap internal",
                 f"cellname rename (UNNAMED) {self.name}"]
        lines += self.commands
        lines += [f"box values 0um 0um {um(self.width)} {um(self.height)}",
                  "property FIXED_BBOX [box values]",
                  f"property LEFclass {{{self.lef_class}}}",
                  "property LEFsite zpg12",
                  f"property LEFsymmetry {{{self.symmetry}}}",
                  f"save {mag_path}",
                  "quit -noprompt"]
        return "\n".join(lines) + "\n"

    def write_script(self, mag_path, gds_path, lef_path):
        return "\n".join([
            f"# {self.name}: GDS and LEF",
            f"load {mag_path}",
            f"gds write {gds_path}",
            f"lef write {lef_path}",
            "quit -noprompt",
        ]) + "\n"

    def add_hints_to_mag(self, mag_path):
        """Write the mask hints into the saved .mag, scaled to its units."""
        text = Path(mag_path).read_text()
        scale = 1
        match = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
        if match:
            scale = int(match.group(2)) // int(match.group(1))
        per_um = 100 * scale
        lines = []
        for mask, boxes in sorted(self.hints.items()):
            values = " ".join(str(round(v * per_um)) for box in boxes for v in box)
            lines.append(f"string MASKHINTS_{mask} {values}")
        if not lines:
            return
        if "<< properties >>" not in text:
            raise RuntimeError(f"{mag_path}: no properties section to add mask hints to")
        text = text.replace("<< properties >>\n", "<< properties >>\n" + "\n".join(lines) + "\n", 1)
        Path(mag_path).write_text(text)

    def build(self, build_dir):
        """Draw the cell with Magic into build_dir and write its GDS and LEF."""
        build_dir = Path(build_dir).resolve()
        paths = {kind: build_dir / kind for kind in ("tcl", "mag", "gds", "lef")}
        for folder in paths.values():
            folder.mkdir(parents=True, exist_ok=True)
        mag = paths["mag"] / f"{self.name}.mag"
        gds = paths["gds"] / f"{self.name}.gds"
        lef = paths["lef"] / f"{self.name}.lef"

        # Paint and save the cell
        draw_tcl = paths["tcl"] / f"{self.name}_draw.tcl"
        draw_tcl.write_text(self.save_script(mag.with_suffix("")))
        run_magic(draw_tcl, paths["mag"])
        if not mag.is_file():
            raise RuntimeError(f"Magic did not save {mag}")
        self.add_hints_to_mag(mag)

        # Write GDS and LEF
        write_tcl = paths["tcl"] / f"{self.name}_write.tcl"
        write_tcl.write_text(self.write_script(mag.with_suffix(""), gds, lef.with_suffix("")))
        run_magic(write_tcl, paths["mag"])
        for path in (gds, lef):
            if not path.is_file():
                raise RuntimeError(f"Magic did not write {path}")


def run_magic(script, workdir):
    """Run Magic in batch on a Tcl script; return its output or raise on failure."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    log = result.stdout + result.stderr
    (Path(workdir) / (Path(script).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"Magic failed on {script} (exit {result.returncode}):\n{log[-2000:]}")
    return log
