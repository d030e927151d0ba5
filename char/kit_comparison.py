# Kit comparison report

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from char.liberty_reader import LibertyError, read_library

ROOT = Path(__file__).resolve().parent.parent
REPORT = Path("reports") / "kit_comparison.md"
OURS = "zpg_inv_1"
KIT = "sky130_fd_sc_hd__inv_1"
KIT_FILES = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
INPUT_SLEW = 0.05
LOAD_INPUTS = 4


@dataclass(frozen=True)
class Figure:
    label: str
    ours: float
    kit: float

    @property
    def ratio(self):
        return ratio(self.ours, self.kit)


def kit_path(corner):
    """The kit's Liberty file for a corner, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    if corner not in KIT_FILES:
        raise LibertyError(f"no kit Liberty file for corner {corner}; known: {', '.join(KIT_FILES)}")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_FILES[corner]


def our_path(corner):
    return ROOT / "lib" / f"zpg12_{corner}.lib"


def load_of_inputs(cell):
    """Load of four of the cell's own inputs."""
    return LOAD_INPUTS * cell.capacitance


def ratio(ours, kit):
    """Ours over the kit's, or None when the kit's value is zero."""
    return None if kit == 0 else ours / kit


def figures(ours, kit, slew=INPUT_SLEW):
    """Rows of the comparison, each with our value and the kit's."""
    ours_load, kit_load = load_of_inputs(ours), load_of_inputs(kit)
    pins = ours.input_pin if ours.input_pin == kit.input_pin else f"{ours.input_pin} / {kit.input_pin}"
    rows = [Figure("area (um2)", ours.area, kit.area),
            Figure(f"input capacitance, pin {pins} (pF)", ours.capacitance, kit.capacitance),
            Figure("load, four own inputs (pF)", ours_load, kit_load)]

    # Interpolate at the stated point
    labels = {"cell_rise": "delay, cell_rise (ns)", "cell_fall": "delay, cell_fall (ns)",
              "rise_transition": "transition, rise_transition (ns)",
              "fall_transition": "transition, fall_transition (ns)",
              "rise_power": "internal energy, rise_power (pJ)",
              "fall_power": "internal energy, fall_power (pJ)"}
    point = {kind: (ours.tables[kind].at(slew, ours_load), kit.tables[kind].at(slew, kit_load))
             for kind in labels}
    rows += [Figure(labels[kind], *point[kind]) for kind in labels]
    rows.append(Figure("internal energy, rise_power + fall_power (pJ)",
                       point["rise_power"][0] + point["fall_power"][0],
                       point["rise_power"][1] + point["fall_power"][1]))

    # Pair the leakage states
    if set(ours.state_leakage) != set(kit.state_leakage):
        raise LibertyError(f"{ours.name} has leakage states {', '.join(ours.state_leakage)}; "
                           f"{kit.name} has {', '.join(kit.state_leakage)}")
    rows.append(Figure("leakage, cell_leakage_power (nW)", ours.leakage, kit.leakage))
    rows += [Figure(f"leakage, leakage_power when `{state}` (nW)", value, kit.state_leakage[state])
             for state, value in ours.state_leakage.items()]
    return rows


def source_commit(root=ROOT):
    """Short commit of the tree, or "uncommitted tree" when lib/ has changes."""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "lib/"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise LibertyError(f"cannot ask git which commit the report comes from: {error}") from None
    return "uncommitted tree" if status.strip() else f"commit {head}"


def formatted(value):
    return f"{value:.5g}"


def corner_section(corner, ours, kit, commit):
    """One corner's sources and table."""
    lines = [f"## {corner}", "",
             f"zpg_inv_1 figures come from lib/{ours.path.name} (library {ours.name}), written by the "
             f"characteriser run whose generator line reads \"{ours.comment}\"; this report was "
             f"generated from {commit}.",
             f"{KIT} figures come from the kit's {kit.path.name} (library {kit.name}).", "",
             f"| figure | {ours.cell.name} | {kit.cell.name} | ratio (ours / kit) |",
             "|---|---|---|---|"]
    for row in figures(ours.cell, kit.cell):
        share = row.ratio
        shown = "undefined (kit value is 0)" if share is None else f"{share:.3g}"
        lines.append(f"| {row.label} | {formatted(row.ours)} | {formatted(row.kit)} | {shown} |")
    return lines + [""]


def report(sections):
    """Whole report from (corner, our library, kit library, commit) entries."""
    lines = [f"# Kit comparison: {OURS} and {KIT}", "",
             "Generated by char/kit_comparison.py from the Liberty files; do not edit. "
             "To write it again, run `PYTHONPATH=. python3 -m char.kit_comparison`.", "",
             f"The kit has no zpg12-height cells, so this compares one inverter each: {OURS} "
             f"with the kit's {KIT}.", "",
             "The kit has no power switch cell, so the header and footer arrays (zpg_hdr_4 and "
             "zpg_ftr_4) have no counterpart here; their datasheets in doc/cells/ give their own "
             "figures.", "",
             f"You read delay, transition and energy at one point: input slew {INPUT_SLEW:g} ns "
             f"({INPUT_SLEW * 1000:g} ps) and a load of four of the cell's own inputs ({LOAD_INPUTS} times the "
             "capacitance of its own input pin, each cell its own), by bilinear interpolation in "
             "the NLDM tables (index_1 input slew, index_2 load, no extrapolation). "
             "Ratio is ours over the kit's.", "",
             "Energies are internal energies in pJ, the libraries' units (capacitive_load_unit pF "
             "times voltage_unit V squared), from the rise_power and fall_power tables of "
             "internal_power. The switching energy of the load (C V squared for a rise and a fall) "
             "is not in their sum in either library. Per edge, our tables carry no load term, while "
             "the kit's rise_power grows with load and its fall_power falls by about as much: "
             "compare the rise_power + fall_power row, in which the kit's shares cancel, rather "
             "than single edges.", "",
             "Leakage is in nW, the libraries' leakage_power_unit: cell_leakage_power and the "
             "leakage_power of each input state.", ""]
    for corner, ours, kit, commit in sections:
        lines += corner_section(corner, ours, kit, commit)
    return "\n".join(lines)


def main():
    # Read both libraries at each corner
    try:
        commit = source_commit()
        sections = [(corner, read_library(our_path(corner), OURS),
                     read_library(kit_path(corner), KIT), commit) for corner in KIT_FILES]
        for _, ours, _, _ in sections:
            if not ours.comment.startswith("Generated by"):
                raise LibertyError(f"{ours.path.name}: no 'Generated by' line names its generator")
        text = report(sections)
    except LibertyError as error:
        sys.exit(f"kit_comparison: {error}")

    # Write the report
    path = ROOT / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {REPORT}\n")
    print(text, end="")


if __name__ == "__main__":
    main()
