# Flip-flop pre-layout check
#
# Simulates the exported schematic netlist of zpg_dff_d0q0_1 with ngspice at
# each corner of the specification and prints function, write margin,
# clock-to-Q delay, setup time and retention through a collapsed sleep.
# It is an own test input, not part of CI. Run it from the project's root:
#
#   python3 tests/cases/dff/prelayout_check.py [--corner tt] [--size MN11=0.42/1]
#
# --size changes one device's width and length (um) in a copy of the netlist,
# to try a resizing before the schematic is changed.

import argparse
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from char import config, ngspice  # noqa: E402

CELL = "zpg_dff_d0q0_1"
NETLIST = ROOT / "cells" / CELL / f"{CELL}.spice"
PROBE = f"{CELL}_probe"

# Stimulus, load and judging band
CLOCK_SLEW_PS = 50
LOAD_FF = 5
BAND = 0.1
HOLD_US = 10
PULL_OHMS = 1000
STORED_NS = 2.5
RAIL_OFF_NS = 3.5
SETUP_BOUNDS_NS = (0.5, -0.2)
CHECKS = ["function", "write", "timing", "retention"]

# Sleep levels of the judged nets, True for high
SLEEP_LEVELS = {"ckb": True, "ck": False, "db": True, "m1": True, "m2": False, "Q": False}


class ModelRejected(RuntimeError):
    """The kit's parameter check rejected a device, so ngspice aborted."""


def ramp_ns(slew_ps):
    """Full ramp of a 20 to 80% slew, as the characteriser draws it."""
    return slew_ps / 0.6 / 1000


def gate(text, device):
    """The gate net of one device in a netlist."""
    match = re.search(rf"^X{device} \S+ (\S+) ", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"error: device X{device} not found in the netlist")
    return match.group(1)


def netlist_text(source, sizes):
    """The netlist with resized devices, and a probe copy whose extra ports are the slave
    input stage's input (MP8's gate), s1 and s2."""
    text = source.read_text()
    for device, (width, length) in sizes.items():
        pattern = re.compile(rf"^(X{device} .*?) L=\S+ W=\S+", re.MULTILINE)
        text, count = pattern.subn(rf"\1 L={length} W={width}", text)
        if count != 1:
            raise SystemExit(f"error: device X{device} not found in {source}")
    body = re.search(rf"^\.subckt {CELL} .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    probe = body.replace(f".subckt {CELL} ", f".subckt {PROBE} ", 1)
    probe = probe.replace("\n", f" {gate(text, 'MP8')} s1 s2\n", 1)
    return text + "\n" + probe + "\n"


def header(corner, netlist, title):
    """Deck lines that load the corner's models and the netlist."""
    return [f"* {title} at {corner.name}",
            f".lib \"{config.model_library()}\" {corner.process}",
            f".include \"{netlist}\"",
            f".options {config.spice_options()}",
            f".temp {corner.temp}",
            f".param vdd={corner.vdd}",
            "Vvdd vdd 0 {vdd}"]


def instance(name, d, clk, sleep, q, vddv="vdd", vssv="0", extra="", cell=CELL):
    """One flip-flop; VPWR, KAPWR and VPB on vdd, VGND, KAGND and VNB on ground."""
    return f"X{name} {d} {clk} {sleep} {q} vdd 0 vdd 0 {vddv} {vssv} vdd 0 {extra} {cell}".replace("  ", " ")


def pwl(name, node, points):
    """A PWL source from (ns, level) pairs; a level is a fraction of vdd."""
    if points[0][0] > 0:
        points = [(0.0, points[0][1])] + list(points)
    text = " ".join(f"{t:.6f}n {{{level}*vdd}}" for t, level in points)
    return f"V{name} {node} 0 PWL({text})"


def steps(edges):
    """PWL points of a signal that moves to each (ns, level) with the clock's ramp."""
    ramp = ramp_ns(CLOCK_SLEW_PS)
    points = [(0.0, edges[0][1])]
    for time, level in edges[1:]:
        points += [(time, points[-1][1]), (time + ramp, level)]
    return points


def clock_points(rises, width=2.0):
    """PWL points of a clock with a pulse at each rise time (ns)."""
    ramp = ramp_ns(CLOCK_SLEW_PS)
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + ramp, 1), (rise + width, 1), (rise + width + ramp, 0)]
    return points


def run(lines, folder, raws=()):
    """Run a deck; return its raw files and the values it printed as name = value."""
    try:
        result = ngspice.run("\n".join(lines) + "\n", folder, raws=raws)
    except ngspice.SimulationError:
        # Name a model that the kit's parameter check rejects, which aborts the run
        log = (Path(folder) / "ngspice.log").read_text()
        rejected = re.search(r"parameter checking for\s+model (\S+) of device instance (\S+)", log)
        if rejected:
            raise ModelRejected(f"the kit's models reject {rejected.group(2)} ({rejected.group(1)}); "
                                f"see {folder}/ngspice.log") from None
        raise
    # Refuse a run with a failed measurement
    log = (Path(folder) / "ngspice.log").read_text()
    for marker in ("Fatal", "aborted", "failed"):
        if marker in log:
            raise SystemExit(f"error: ngspice reported '{marker}' in {folder}/ngspice.log")
    # Collect the printed values
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            pass
    return result, values


def function(corner, netlist, folder):
    """Capture 0 and 1 on rising edges, and Q low while SLEEP is high."""
    rises = [2, 6, 10, 14, 18, 22, 26]
    # Set D for each edge: 0, 1, 1, 0, 1, then 0 while SLEEP is high, then 1
    d = steps([(0, 0), (3, 1), (12, 0), (16, 1), (21, 0), (24, 1)])
    sleep = steps([(0, 0), (20.5, 1), (23.5, 0)])
    checks = [(5, 0), (9, 1), (13, 1), (17, 0), (20.4, 1), (21.5, 0), (23.3, 0), (25, 0), (29, 1)]
    # Draw the stimulus and sample Q
    lines = header(corner, netlist, "function")
    lines += [pwl("clk", "clk", clock_points(rises)), pwl("d", "d", d), pwl("sleep", "sleep", sleep),
              instance("1", "d", "clk", "sleep", "q"), f"Cq q 0 {LOAD_FF}f",
              ".control", "tran 1p 30n 0 10p"]
    lines += [f"meas tran q_{k} find v(q) at={t}n" for k, (t, _) in enumerate(checks)]
    lines += ["quit", ".endc", ".end"]
    _, values = run(lines, folder)

    # Compare Q with each expected level
    failures = []
    for k, (time, level) in enumerate(checks):
        seen = values[f"q_{k}"]
        if abs(seen - level * corner.vdd) > BAND * corner.vdd:
            failures.append(f"Q = {seen:.3f} V at {time} ns, expected {level}")
    return failures


def write_margin(corner, netlist, folder):
    """Slave input stage against the keeper, with the stage's input and s2 driven and CLK high."""
    lines = header(corner, netlist, "write margin")
    lines.append("Vlow low 0 0")

    # Write 1 and write 0 into s1 against the opposite s2
    for direction, stage_input, s2 in (("high", "low", "vdd"), ("low", "vdd", "low")):
        # Leave s1 free, to see where the fight settles
        lines.append(instance(f"free_{direction}", "low", "vdd", "low", f"q_free_{direction}",
                              extra=f"{stage_input} s1_free_{direction} {s2}", cell=PROBE))
        # Drive s1 at the trip point: stage and keeper, then keeper alone
        for clock in ("vdd", "low"):
            tag = f"{direction}_{'on' if clock == 'vdd' else 'off'}"
            lines += [instance(tag, "low", clock, "low", f"q_{tag}",
                               extra=f"{stage_input} s1_{tag} {s2}", cell=PROBE),
                      f"Vs1_{tag} s1_{tag} 0 0"]
    # Sweep the forward inverter for its trip point, then solve at it
    lines += [instance("trip", "low", "low", "low", "q_trip", extra="input_trip s1_trip s2_trip", cell=PROBE),
              "Vs1_trip s1_trip 0 0",
              ".control",
              f"dc vs1_trip 0 {corner.vdd} 1m",
              "meas dc trip when v(s2_trip)=v(s1_trip)"]
    for tag in ("high_on", "high_off", "low_on", "low_off"):
        lines.append(f"alter vs1_{tag} dc = $&trip")
    lines += ["op",
              "let s1_free_high = v(s1_free_high)",
              "let s1_free_low = v(s1_free_low)",
              # Take the current each side sends into s1, positive toward the written level
              "let stage_high = i(vs1_high_on) - i(vs1_high_off)",
              "let keeper_high = -i(vs1_high_off)",
              "let stage_low = i(vs1_low_off) - i(vs1_low_on)",
              "let keeper_low = i(vs1_low_off)",
              "print s1_free_high s1_free_low stage_high keeper_high stage_low keeper_low",
              "quit", ".endc", ".end"]
    _, values = run(lines, folder)
    return values


def clock_to_q(corner, netlist, folder):
    """CLK 50% to Q 50% for a rising and a falling Q."""
    # Store 0 at 1 ns, then capture 1 at 4 ns and 0 at 7 ns
    rises = [1, 4, 7]
    d = steps([(0, 0), (2.5, 1), (5.5, 0)])
    half, low, high = corner.vdd / 2, 0.2 * corner.vdd, 0.8 * corner.vdd
    # Measure from each CLK rise after the store
    lines = header(corner, netlist, "clock to Q")
    lines += [pwl("clk", "clk", clock_points(rises, width=1.5)), pwl("d", "d", d), "Vsleep sleep 0 0",
              instance("1", "d", "clk", "sleep", "q"), f"Cq q 0 {LOAD_FF}f",
              ".control", "tran 1p 9.5n 0 5p",
              f"meas tran rise trig v(clk) val={half} td=3.5n rise=1 targ v(q) val={half} td=3.5n rise=1",
              f"meas tran fall trig v(clk) val={half} td=6.5n rise=1 targ v(q) val={half} td=6.5n fall=1",
              f"meas tran q_slew_rise trig v(q) val={low} td=3.5n rise=1 targ v(q) val={high} td=3.5n rise=1",
              f"meas tran q_slew_fall trig v(q) val={high} td=6.5n fall=1 targ v(q) val={low} td=6.5n fall=1",
              "quit", ".endc", ".end"]
    _, values = run(lines, folder)
    return values


def setup_time(corner, netlist, folder, rounds=12):
    """Binary search on D's 50% before CLK's 50% for capturing 1 and capturing 0."""
    ramp = ramp_ns(CLOCK_SLEW_PS)
    lines = header(corner, netlist, "setup time")
    # Store the opposite value at 1 ns, then move D toward the edge at 4 ns
    lines += [pwl("clk", "clk", clock_points([1, 4], width=1.5)), "Vsleep sleep 0 0",
              f"Vd1 d1 0 PULSE(0 {{vdd}} 3n {ramp}n {ramp}n 10n 20n)",
              f"Vd0 d0 0 PULSE({{vdd}} 0 3n {ramp}n {ramp}n 10n 20n)",
              instance("one", "d1", "clk", "sleep", "q1"), "Cq1 q1 0 5f",
              instance("zero", "d0", "clk", "sleep", "q0"), "Cq0 q0 0 5f",
              ".control"]
    # Bisect between a D edge that comes early enough and one that comes too late
    edge = 4 + ramp / 2
    lines += ["let early = 0", "let late = 0", "let round = 0", "let middle = 0", "let start = 0"]
    early, late = SETUP_BOUNDS_NS
    for tag, low, high in (("one", 0, corner.vdd), ("zero", corner.vdd, 0)):
        source = "vd1" if tag == "one" else "vd0"
        check = "q1" if tag == "one" else "q0"
        expected_high = tag == "one"
        # Keep the search's vectors in the const plot, which destroy leaves alone
        lines += [f"let early = {early}e-9", f"let late = {late}e-9", "let round = 0",
                  f"while round < {rounds}",
                  "  let middle = (early + late) / 2",
                  f"  let start = {edge}e-9 - middle - {ramp / 2}e-9",
                  f"  alter @{source}[pulse] = [ {low} {high} $&start {ramp}n {ramp}n 10n 20n ]",
                  "  tran 1p 6.5n 0 5p",
                  f"  meas tran level find v({check}) at=6.4n",
                  f"  if level {'>' if expected_high else '<'} {corner.vdd / 2}",
                  "    let early = middle",
                  "  else",
                  "    let late = middle",
                  "  end",
                  "  destroy all",
                  "  let round = round + 1",
                  "end",
                  f"let setup_{tag} = early",
                  f"print setup_{tag}"]
    lines += ["quit", ".endc", ".end"]
    _, values = run(lines, folder)
    return values


def retention(corner, netlist, folder):
    """Store 0 and 1, collapse VDDV and VSSV through 1 kohm for 10 us, and wake."""
    rail_off = RAIL_OFF_NS
    restore = rail_off + HOLD_US * 1000
    wake = restore + 1
    stop = wake + 3
    # Store with one clock pulse, then sleep with CLK and D low
    lines = header(corner, netlist, "retention")
    lines += [pwl("clk", "clk", clock_points([1], width=1)),
              "Vd0 d0 0 0",
              pwl("d1", "d1", steps([(0, 1), (STORED_NS, 0)])),
              pwl("sleep", "sleep", steps([(0, 0), (3, 1), (wake, 0)])),
              # Switch the rails: on while awake, the 1 kohm pulls in between
              pwl("awake", "awake", steps([(0, 1), (rail_off, 0), (restore, 1)])),
              pwl("collapse", "collapse", steps([(0, 0), (rail_off, 1), (restore, 0)])),
              f".model ideal sw vt={corner.vdd / 2} vh=0 ron=1m roff=1e15",
              # Integrate with Gear, since trapezoidal steps ring on the held rails
              ".options method=gear"]
    # Give each stored value its own rails
    for value in ("0", "1"):
        lines += [instance(value, f"d{value}", "clk", "sleep", f"q{value}",
                           vddv=f"vddv{value}", vssv=f"vssv{value}"),
                  f"Cq{value} q{value} 0 {LOAD_FF}f",
                  f"Sheader{value} vdd vddv{value} awake 0 ideal",
                  f"Sfooter{value} vssv{value} 0 awake 0 ideal",
                  f"Spull_vddv{value} vddv{value} pull_vddv{value} collapse 0 ideal",
                  f"Rpull_vddv{value} pull_vddv{value} 0 {PULL_OHMS}",
                  f"Spull_vssv{value} vssv{value} pull_vssv{value} collapse 0 ideal",
                  f"Rpull_vssv{value} pull_vssv{value} vdd {PULL_OHMS}"]
    # Save the judged nets
    nets = list(SLEEP_LEVELS) + ["s1", "s2"]
    saved = ["time", "v(sleep)", "v(clk)"]
    for value in ("0", "1"):
        saved += [f"v(q{value})", f"v(vddv{value})", f"v(vssv{value})"]
        saved += [f"v(x{value}.{net})" for net in nets if net != "Q"]
    lines += [".control", f"save {' '.join(saved[1:])}",
              f"tran 1p {stop}n 0 20n",
              f"write tran.raw {' '.join(saved[1:])}",
              "quit", ".endc", ".end"]
    raws, _ = run(lines, folder, raws=("tran.raw",))

    # Judge each net against its sleep level
    tran = raws["tran.raw"]
    time = tran["time"] * 1e9
    vdd = corner.vdd
    window = (time >= rail_off) & (time <= wake)
    results = {}
    for value in ("0", "1"):
        stored = value == "1"
        # Take the net that drives the output NOR as the stored value's complement
        inverted = gate(netlist.read_text(), "MP13")
        levels = dict(SLEEP_LEVELS, s1=stored == (inverted != "s1"), s2=stored == (inverted != "s2"))
        deviations = {}
        for net, high in levels.items():
            wave = ngspice.voltage(tran, f"q{value}" if net == "Q" else f"x{value}.{net}")
            deviations[net] = float(numpy.abs(wave[window] - (vdd if high else 0)).max())
        # Judge the latch through the whole run after the store, on either side of its rail
        after = time >= STORED_NS
        latch = {}
        for net in ("s1", "s2"):
            high = levels[net]
            distance = numpy.abs(ngspice.voltage(tran, f"x{value}.{net}") - (vdd if high else 0))
            worst = int(numpy.argmax(numpy.where(after, distance, -1)))
            latch[net] = (float(distance[worst]), float(time[worst]))
        # Read Q after wake-up and the rails at the end of the hold
        final = float(ngspice.voltage(tran, f"q{value}")[-1])
        held = numpy.argmin(numpy.abs(time - (restore - 1)))
        rails = (float(ngspice.voltage(tran, f"vddv{value}")[held]),
                 float(ngspice.voltage(tran, f"vssv{value}")[held]))
        results[value] = {"deviations": deviations, "latch": latch, "q_after": final, "rails": rails}
    return results



def parse_sizes(items):
    """Device sizes from NAME=W/L arguments."""
    sizes = {}
    for item in items:
        match = re.fullmatch(r"(M[NP]\d+)=([\d.]+)/([\d.]+)", item)
        if not match:
            raise SystemExit(f"error: --size wants NAME=W/L in um, as MN11=0.42/1; got {item}")
        sizes[match.group(1)] = (match.group(2), match.group(3))
    return sizes


def report_write(corner, netlist, folder):
    """Print the write margin; return True when the write fails."""
    margin = write_margin(corner, netlist, folder / "write_margin")
    trip = margin["trip"]
    high_margin = margin["s1_free_high"] - trip
    low_margin = trip - margin["s1_free_low"]
    print(f"write: forward inverter trip {trip:.3f} V; s1 settles at "
          f"{margin['s1_free_high']:.3f} V writing 1 (margin {high_margin:+.3f} V), "
          f"{margin['s1_free_low']:.3f} V writing 0 (margin {low_margin:+.3f} V)")
    # Compare currents at the trip point; with a keeper clocked off while CLK is high, read only s1
    print(f"write: at the trip point, stage (CLK high) over keeper (CLK low), writing 1 "
          f"{margin['stage_high'] * 1e6:.1f} / {margin['keeper_high'] * 1e6:.1f} uA = "
          f"{margin['stage_high'] / margin['keeper_high']:.2f}, writing 0 "
          f"{margin['stage_low'] * 1e6:.1f} / {margin['keeper_low'] * 1e6:.1f} uA = "
          f"{margin['stage_low'] / margin['keeper_low']:.2f}; "
          + ("pass" if high_margin > 0 and low_margin > 0 else "FAIL"))
    return high_margin <= 0 or low_margin <= 0


def report_timing(corner, netlist, folder):
    """Print clock to Q and setup; return True when Q does not switch."""
    # Measure the clock-to-Q delay
    try:
        timing = clock_to_q(corner, netlist, folder / "clock_to_q")
    except ngspice.SimulationError:
        print("clock to Q: FAIL; Q does not switch")
        return True
    print(f"clock to Q ({CLOCK_SLEW_PS} ps clock slew, {LOAD_FF} fF): rise "
          f"{timing['rise'] * 1e12:.1f} ps, fall {timing['fall'] * 1e12:.1f} ps; Q slew rise "
          f"{timing['q_slew_rise'] * 1e12:.1f} ps, fall {timing['q_slew_fall'] * 1e12:.1f} ps")

    # Search the setup time
    setup = setup_time(corner, netlist, folder / "setup")
    print(f"setup (D 50% to CLK 50%, capture or not): D rising "
          f"{setup['setup_one'] * 1e12:.1f} ps, D falling {setup['setup_zero'] * 1e12:.1f} ps")

    # Flag a search that ended on its early bound
    stuck = [tag for tag in ("one", "zero") if setup[f"setup_{tag}"] >= SETUP_BOUNDS_NS[0] * 1e-9 * 0.999]
    if stuck:
        print(f"setup: FAIL; the search for {', '.join(stuck)} ended on its bound of {SETUP_BOUNDS_NS[0]} ns")
    return bool(stuck)


def report_retention(corner, netlist, folder):
    """Print the retention figures; return True when a state is lost."""
    vdd = corner.vdd
    failed = False
    kept = retention(corner, netlist, folder / "retention")
    for value, result in kept.items():
        deviations = ", ".join(f"{net} {volts * 1000:.1f}" for net, volts in result["deviations"].items())
        lost = [net for net, (volts, _) in result["latch"].items() if volts > BAND * vdd]
        restored = abs(result["q_after"] - (vdd if value == "1" else 0)) <= BAND * vdd
        print(f"retention of {value}: rails at the end of the hold VDDV {result['rails'][0] * 1000:.3f} mV, "
              f"VSSV {result['rails'][1]:.4f} V")
        print(f"retention of {value}: worst deviation in sleep (mV, {RAIL_OFF_NS} ns to SLEEP's fall) "
              f"{deviations}")
        print(f"retention of {value}: s1/s2 worst after the store "
              + ", ".join(f"{net} {volts * 1000:.1f} mV at {when:.3f} ns"
                          for net, (volts, when) in result["latch"].items())
              + f"; Q after wake-up {result['q_after']:.3f} V; "
              + ("pass" if not lost and restored else "FAIL"))
        failed |= bool(lost) or not restored
    return failed


def main():
    """Run the checks at each corner; return 1 when one fails."""
    parser = argparse.ArgumentParser(description="Pre-layout check of zpg_dff_d0q0_1 with ngspice")
    parser.add_argument("--corner", action="append", help="corner name; default tt and ss")
    parser.add_argument("--size", action="append", default=[], help="resize a device, as MN11=0.42/1")
    parser.add_argument("--check", action="append", choices=CHECKS,
                        help="run only this check; default all")
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="netlist to check instead of the exported schematic")
    parser.add_argument("--build", default=str(ROOT / "build" / "dff_check"))
    args = parser.parse_args()

    # Write the resized netlist copy
    sizes = parse_sizes(args.size)
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / "netlist.spice"
    netlist.write_text(netlist_text(Path(args.netlist), sizes))
    if sizes:
        print("resized: " + ", ".join(f"{name} W={w} L={l}" for name, (w, l) in sizes.items()))

    # Check each corner
    checks = args.check or CHECKS
    failed = False
    for name in args.corner or ["tt", "ss"]:
        corner = config.corner(name)
        folder = build / name
        vdd = corner.vdd
        print(f"== {name}: {corner.process}, {vdd} V, {corner.temp} C")

        # Run the chosen checks; a rejected model ends the corner
        try:
            if "function" in checks:
                failures = function(corner, netlist, folder / "function")
                print("function: " + ("pass" if not failures else "FAIL; " + "; ".join(failures)))
                failed |= bool(failures)
            if "write" in checks:
                failed |= report_write(corner, netlist, folder)
            if "timing" in checks:
                failed |= report_timing(corner, netlist, folder)
            if "retention" in checks:
                failed |= report_retention(corner, netlist, folder)
        except ModelRejected as error:
            print(f"FAIL: {error}")
            failed = True
    print("pre-layout check: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
