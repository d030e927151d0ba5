# Characteriser reference checks

import os
import re
import subprocess
from pathlib import Path

from char import config

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "zpg12_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "zpg_inv_1.spice"

VDD = 1.8

# Grid point where cell_rise is nearly twice cell_fall, in ns and pF
SLEW = 0.07
LOAD = 0.0088

DELAY_TOLERANCE = 0.03
LEAKAGE_FACTOR = 1.3


def models():
    return config.model_library()


def run_ngspice(deck, folder):
    """Run a deck in batch mode on one thread; return ngspice's printed output."""
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    return log


def figure(log, name):
    """A value that ngspice printed as `name = value`."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    assert match, f"ngspice printed no {name}:\n{log[-3000:]}"
    return float(match.group(1))


def cell_group(text, cell):
    """Text of one cell group of a Liberty file, found by brace depth."""
    start = text.index(f'cell ("{cell}")')
    depth = 0
    for at in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start:at + 1]
    raise AssertionError(f"cell {cell} is not closed")


def numbers(quoted):
    return [float(word) for word in quoted.replace('"', " ").replace(",", " ").split()]


def table(group, kind):
    """Index 1, index 2 and rows of the first table of a kind in a Liberty group."""
    match = re.search(rf"\b{kind} \(\"\w+\"\) \{{\s*index_1 \(([^)]*)\);\s*index_2 \(([^)]*)\);"
                      rf"\s*values \(([^)]*)\);", group)
    assert match, f"no {kind} table"
    index1, index2 = numbers(match.group(1)), numbers(match.group(2))
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match.group(3))]
    assert len(rows) == len(index1) and all(len(row) == len(index2) for row in rows)
    return index1, index2, rows


def grid_value(group, kind, slew, load):
    index1, index2, rows = table(group, kind)
    assert slew in index1 and load in index2, f"{slew} ns, {load} pF is not a {kind} grid point"
    return rows[index1.index(slew)][index2.index(load)]


def leakage_values(group):
    """Leakage power in nW of each input state of a Liberty cell."""
    pairs = re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]*)";', group)
    return {when: float(value) for value, when in pairs}


def within(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


def test_inverter_delays_match_an_independent_ngspice_measurement(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST}; run 'signoff extract signoff/zpg.toml zpg_inv_1'"
    group = cell_group(LIBERTY.read_text(), "zpg_inv_1")
    liberty_rise = grid_value(group, "cell_rise", SLEW, LOAD)
    liberty_fall = grid_value(group, "cell_fall", SLEW, LOAD)

    # Ramp the input up at 0.2 ns and down at 3 ns, each edge SLEW from 20 to 80%
    ramp = SLEW / 0.6
    deck = "\n".join([
        "* zpg_inv_1 delay at one grid point",
        f'.lib "{models()}" tt',
        f'.include "{NETLIST}"',
        ".options gmin=1e-15",
        ".temp 25",
        f"Vvpwr vpwr 0 {VDD}", f"Vkapwr kapwr 0 {VDD}", f"Vvpb vpb 0 {VDD}",
        "Vvgnd vgnd 0 0", "Vkagnd kagnd 0 0", "Vvnb vnb 0 0",
        f"Va a 0 PWL(0 0 0.2n 0 {0.2 + ramp:.9f}n {VDD} 3n {VDD} {3 + ramp:.9f}n 0)",
        "X1 a y vpwr vgnd kapwr kagnd vpb vnb zpg_inv_1",
        f"Cload y 0 {LOAD}p",
        ".tran 0.1p 6n 0 0.5p",
        f".meas tran cell_fall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f".meas tran cell_rise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        ".end"]) + "\n"
    log = run_ngspice(deck, tmp_path)
    simulated_rise = figure(log, "cell_rise") * 1e9
    simulated_fall = figure(log, "cell_fall") * 1e9
    report = (f"cell_rise {liberty_rise:.6g} ns in Liberty, {simulated_rise:.6g} ns simulated; "
              f"cell_fall {liberty_fall:.6g} ns in Liberty, {simulated_fall:.6g} ns simulated")

    # Compare each delay, then show that swapped tables would fail
    assert within(simulated_rise, liberty_rise, DELAY_TOLERANCE), report
    assert within(simulated_fall, liberty_fall, DELAY_TOLERANCE), report
    assert not within(simulated_rise, liberty_fall, DELAY_TOLERANCE), report
    assert not within(simulated_fall, liberty_rise, DELAY_TOLERANCE), report


def test_inverter_leakage_matches_device_off_current(tmp_path):
    # With A high, Y sits at 0 V and the pfet is off with VDD across it; the cell
    # draws the pfet's off current from VPWR and VPB, so its leakage power is
    # VDD times that current, plus the gate current of the on nfet (which these
    # models leave at zero). With A low, Y sits at VDD and the nfet is off, so
    # the leakage power is VDD times the nfet's off current. Part of each off
    # current is drain junction leakage to the body, which the drain source
    # also supplies.
    group = cell_group(LIBERTY.read_text(), "zpg_inv_1")
    liberty = leakage_values(group)
    assert set(liberty) == {"A", "!A"}, liberty

    # Bias a lone pfet and a lone nfet as the off devices of the inverter
    deck = "\n".join([
        "* off current of the inverter's devices",
        f'.lib "{models()}" tt',
        ".options gmin=1e-15",
        ".temp 25",
        "Vpdrain pdrain 0 0", f"Vpgate pgate 0 {VDD}", f"Vpsource psource 0 {VDD}",
        f"Vpbody pbody 0 {VDD}",
        "Xp pdrain pgate psource pbody sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15",
        f"Vndrain ndrain 0 {VDD}", "Vngate ngate 0 0", "Vnsource nsource 0 0", "Vnbody nbody 0 0",
        "Xn ndrain ngate nsource nbody sky130_fd_pr__nfet_01v8 W=0.65 L=0.15",
        ".control",
        "op",
        "print i(vpdrain) i(vndrain)",
        "quit",
        ".endc",
        ".end"]) + "\n"
    log = run_ngspice(deck, tmp_path)

    # Take the current out of the pfet drain and into the nfet drain
    pfet_off = figure(log, "i(vpdrain)")
    nfet_off = -figure(log, "i(vndrain)")
    assert pfet_off > 0 and nfet_off > 0, (pfet_off, nfet_off)
    hand = {"A": VDD * pfet_off * 1e9, "!A": VDD * nfet_off * 1e9}
    report = (f"pfet off {pfet_off:.4g} A, nfet off {nfet_off:.4g} A; leakage of A "
              f"{liberty['A']:.4g} nW in Liberty, {hand['A']:.4g} nW from the off device; of !A "
              f"{liberty['!A']:.4g} nW in Liberty, {hand['!A']:.4g} nW from the off device")

    # Compare each state, then show that swapped states would fail
    for state in ("A", "!A"):
        assert 1 / LEAKAGE_FACTOR <= liberty[state] / hand[state] <= LEAKAGE_FACTOR, report
    assert not 1 / LEAKAGE_FACTOR <= liberty["A"] / hand["!A"] <= LEAKAGE_FACTOR, report
    assert not 1 / LEAKAGE_FACTOR <= liberty["!A"] / hand["A"] <= LEAKAGE_FACTOR, report
