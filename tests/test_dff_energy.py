# Flip-flop energy a cycle against a second simulation

import re
from pathlib import Path

import pytest

from char import config, liberty_figures, liberty_reader, ngspice

ROOT = Path(__file__).resolve().parent.parent
CELL = "zpg_dff_d0q0_1"
LIBERTY = ROOT / "lib" / "zpg12_tt.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
POWER_PINS = ("VPWR", "KAPWR", "VDDV", "VPB")
GROUND_PINS = ("VGND", "KAGND", "VSSV", "VNB")
SPICE_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

# Liberty and simulation must agree within this share of the simulated energy
TOLERANCE = 0.10

# 50 ps from 20 to 80% on a straight ramp, and four D inputs of load
SLEW_NS = 0.05
RAMP_NS = SLEW_NS / 0.6
LOAD_INPUTS = 4

# D's level in each 10 ns cycle; D's 50% point is 1 ns into a cycle, CLK's
# rise 3.5 ns and its fall 8.5 ns. The first cycle stores 0; three cycles hold
# D low and three high, and six move Q, three up and three down.
PERIOD_NS = 10.0
DATA_AT_NS = 1.0
CLOCK_RISE_AT_NS = 3.5
CLOCK_FALL_AT_NS = 8.5
LEVELS = (0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 1, 0)
OPTIONS = "method=gear reltol=1e-5 trtol=0.3"
MAX_STEP_NS = 0.05


def agrees(liberty, simulated, tolerance=TOLERANCE):
    """Whether a Liberty energy lies within `tolerance` of the simulated one."""
    return abs(liberty - simulated) <= tolerance * abs(simulated)


def cycle_kinds(levels=LEVELS):
    """Each measured cycle's kind: held_low, held_high, q_rise or q_fall."""
    kinds = []
    for count in range(1, len(levels)):
        old, new = levels[count - 1], levels[count]
        if old == new:
            kinds.append("held_high" if new else "held_low")
        else:
            kinds.append("q_rise" if new else "q_fall")
    return kinds


def ramp(points, middle, level, vdd):
    points += [(middle - RAMP_NS / 2, points[-1][1]), (middle + RAMP_NS / 2, level * vdd)]


def waves(vdd):
    """PWL points of D and CLK over every cycle."""
    data, clock = [(0.0, 0.0)], [(0.0, 0.0)]
    for count, level in enumerate(LEVELS):
        start = count * PERIOD_NS
        if level * vdd != data[-1][1]:
            ramp(data, start + DATA_AT_NS, level, vdd)
        ramp(clock, start + CLOCK_RISE_AT_NS, 1, vdd)
        ramp(clock, start + CLOCK_FALL_AT_NS, 0, vdd)
    return data, clock


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6f}n {level:g}" for moment, level in points) + ")"


def deck(corner, load):
    """The flip-flop alone: every supply on one source, and ngspice's integral of each cycle."""
    ports = config.subckt_ports(NETLIST, CELL)
    nodes = []
    for port in ports:
        if port in ("D", "CLK", "Q"):
            nodes.append(port.lower())
        elif port in POWER_PINS:
            nodes.append("supply")
        elif port in GROUND_PINS or port == "SLEEP":
            nodes.append("0")
        else:
            raise ValueError(f"{CELL}: unexpected port {port}")
    data, clock = waves(corner.vdd)
    stop = len(LEVELS) * PERIOD_NS
    lines = [f"* {CELL} energy a cycle at {corner.name}",
             f".lib \"{config.model_library()}\" {corner.process}",
             f".include \"{NETLIST}\"",
             f".options {config.spice_options()}",
             f".options {OPTIONS}",
             f".temp {corner.temp}",
             f"X0 {' '.join(nodes)} {CELL}",
             f"Vsupply supply 0 {corner.vdd}",
             f"Vd d 0 {pwl(data)}",
             f"Vclk clk 0 {pwl(clock)}",
             f"Cload q 0 {load}p",
             ".control", "save i(vsupply) v(q)",
             f"tran 1p {stop:g}n 0 {MAX_STEP_NS}n",
             "meas tran idle find i(vsupply) at=0",
             "echo LEAKAGE $&idle"]

    # Integrate the supply current over each cycle after the first
    for count in range(1, len(LEVELS)):
        start, end = count * PERIOD_NS, (count + 1) * PERIOD_NS
        lines += [f"meas tran charge_{count} integ i(vsupply) from={start:g}n to={end:g}n",
                  f"meas tran level_{count} find v(q) at={end - 0.01:g}n",
                  f"echo CYCLE {count} $&charge_{count} $&level_{count}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LEAKAGE_LINE = re.compile(r"^LEAKAGE (\S+)\s*$")
CYCLE_LINE = re.compile(r"^CYCLE (\d+) (\S+) (\S+)\s*$")


def read_cycles(log, vdd):
    """Energy in pJ of each cycle less leakage, from ngspice's printed lines, checked for Q."""
    leakage, charges = None, {}
    for line in log.splitlines():
        pattern = LEAKAGE_LINE if line.startswith("LEAKAGE") else CYCLE_LINE
        if not line.startswith(("LEAKAGE", "CYCLE")):
            continue
        match = pattern.match(line)
        try:
            values = [float(value) for value in match.groups()] if match else None
        except ValueError:
            values = None
        if values is None:
            raise ValueError(f"unreadable line {line!r}")
        if pattern is LEAKAGE_LINE:
            leakage = -values[0] * vdd
        else:
            charges[int(values[0])] = (values[1], values[2])
    if leakage is None or sorted(charges) != list(range(1, len(LEVELS))):
        raise ValueError(f"ngspice printed leakage {leakage} and cycles {sorted(charges)}")

    # Check Q and take the leakage out of each cycle
    found = {}
    for count, kind in zip(range(1, len(LEVELS)), cycle_kinds()):
        charge, level = charges[count]
        expected = LEVELS[count] * vdd
        if abs(level - expected) > 0.1 * vdd:
            raise ValueError(f"cycle {count}: Q sits at {level:.3g} V, expected {expected:g} V")
        energy = -charge * vdd - leakage * PERIOD_NS * 1e-9
        found.setdefault(kind, []).append(energy * 1e12)
    return leakage, found


def mean(values):
    return sum(values) / len(values)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Simulated and Liberty energies a cycle in pJ at tt, with D held and D toggling."""
    corner = config.corner("tt")
    _, _, group, _ = liberty_reader.cell_group(LIBERTY, CELL)
    data = [pin for pin in group.children("pin") if pin.name == "D"]
    assert len(data) == 1, f"{LIBERTY.name}: {len(data)} D pins"
    load = LOAD_INPUTS * liberty_reader.number(data[0].attributes["capacitance"], "D capacitance")
    print(f"test_dff_energy: simulating {CELL} at tt, load {load:.5g} pF ...")
    _, log = ngspice.session(deck(corner, load), tmp_path_factory.mktemp("dff_energy"), (),
                             SPICE_INIT)
    leakage, cycles = read_cycles(log, corner.vdd)
    simulated = {"held": (mean(cycles["held_low"]) + mean(cycles["held_high"])) / 2,
                 "toggling": (mean(cycles["q_rise"]) + mean(cycles["q_fall"])) / 2}
    energy = liberty_figures.cycle_energy(LIBERTY, CELL, SLEW_NS, load, {"SLEEP": False})
    liberty = {"held": energy.held, "toggling": energy.toggling}
    print(f"test_dff_energy: leakage {leakage * 1e9:.4g} nW; cycles (pJ) "
          + ", ".join(f"{kind} {' '.join(f'{value:.5g}' for value in values)}"
                      for kind, values in cycles.items()))
    for kind in simulated:
        print(f"test_dff_energy: D {kind}: simulated {simulated[kind]:.5g} pJ, "
              f"Liberty {liberty[kind]:.5g} pJ")
    return simulated, liberty, cycles


@pytest.mark.parametrize("kind", ["held", "toggling"])
def test_liberty_energy_a_cycle_agrees_with_simulation(measured, kind):
    simulated, liberty, _ = measured
    assert agrees(liberty[kind], simulated[kind]), (
        f"D {kind}: Liberty gives {liberty[kind]:.5g} pJ, the simulation {simulated[kind]:.5g} pJ")


def test_cycles_of_a_kind_repeat(measured):
    # Check that every cycle settles: cycles of one kind agree to 1%
    _, _, cycles = measured
    for kind, values in cycles.items():
        assert max(values) - min(values) <= 0.01 * mean(values), (kind, values)


@pytest.mark.parametrize("kind", ["held", "toggling"])
def test_a_liberty_figure_off_by_two_fails(measured, kind):
    # Stand a Liberty figure equal to the simulation in for a right one
    simulated = measured[0][kind]
    assert agrees(simulated, simulated)
    assert not agrees(2 * simulated, simulated)
    assert not agrees(simulated / 2, simulated)


@pytest.mark.parametrize("scale, passed", [(1 + TOLERANCE - 1e-6, True),
                                           (1 + TOLERANCE + 1e-6, False),
                                           (1 - TOLERANCE + 1e-6, True),
                                           (1 - TOLERANCE - 1e-6, False)],
                         ids=["above-just-inside", "above-just-past", "below-just-inside",
                              "below-just-past"])
def test_tolerance_edges(scale, passed):
    assert agrees(0.05 * scale, 0.05) is passed


def test_cycle_kinds_cover_both_levels_and_both_edges():
    kinds = cycle_kinds()
    assert kinds.count("held_low") == kinds.count("held_high") == 3
    assert kinds.count("q_rise") == kinds.count("q_fall") == 3


def test_garbled_cycle_line_fails():
    log = "LEAKAGE -1e-11\nCYCLE 1 -2.5e-14 0.0x\n"
    with pytest.raises(ValueError, match="unreadable line"):
        read_cycles(log, 1.8)


def test_missing_cycle_fails():
    log = "LEAKAGE -1e-11\nCYCLE 1 -2.5e-14 0\n"
    with pytest.raises(ValueError, match="ngspice printed leakage"):
        read_cycles(log, 1.8)
