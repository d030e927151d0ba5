# Retention bench post script

import math
import os
import sys
from pathlib import Path

# Name the columns that the retention decks write, in order
COLUMNS = ["time", "d", "clk", "sleep", "q", "ckb", "ck", "db", "m1", "m2", "s1", "s2",
           "vddv", "vssv"]

# Print pins by their cell names
NAMES = {"d": "D", "clk": "CLK", "sleep": "SLEEP", "q": "Q"}

# Judge against 10% of VDD
BAND = 0.1

# Take SLEEP's edges to begin and end 1% of VDD from a rail
EDGE = 0.01

# Read the levels before sleep this long before SLEEP rises
BEFORE = 1e-9

# Start the sleep window after Q, which held 1, has fallen
SETTLE = 0.5e-9

# Judge wake-up this long after SLEEP falls
WAKE_SETTLE = 50e-9

# Name each run and the value it stores on the command line
USAGE = ("usage: python3 benches/retention_post.py RUN:VALUE [RUN:VALUE ...]\n"
         "  reads $SIGNOFF_DIR/RUN.txt, a run that stores VALUE (0 or 1)")


class RetentionError(Exception):
    """The waveforms cannot be judged."""


def read_waveforms(path, names=COLUMNS):
    """Columns of one wrdata file as a dict of lists; any line that does not parse fails.

    The header must name exactly `names`, in order, with time first.
    """
    if not path.is_file():
        raise RetentionError(f"{path}: missing (the deck did not write it)")
    lines = path.read_text().splitlines()
    if not lines:
        raise RetentionError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise RetentionError(f"{path}:1: header {' '.join(header)!r}, expected "
                             f"{' '.join(names)!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RetentionError(f"{path}:{number}: {len(fields)} fields, expected "
                                 f"{len(names)}: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RetentionError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RetentionError(f"{path}:{number}: a value is not finite in {line!r}")
        if columns["time"] and values[0] < columns["time"][-1]:
            raise RetentionError(f"{path}:{number}: time goes back to {values[0]:g}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise RetentionError(f"{path}: fewer than two samples")
    return columns


def crossing(time, values, level, rising, after=-math.inf):
    """First interpolated time at or after `after` at which values pass level, or None."""
    sign = 1 if rising else -1
    for index in range(1, len(time)):
        before = sign * (values[index - 1] - level)
        now = sign * (values[index] - level)
        if before < 0 <= now:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if moment >= after:
                return moment
    return None


def sleep_levels(stored):
    """Level of each judged net in sleep, as a fraction of VDD, for a stored value.

    The judged nets are the pins and the latch nodes; stack nodes are not judged.
    s2 holds the stored value and s1 its inverse.
    """
    return {"d": 0, "clk": 0, "sleep": 1, "q": 0, "ckb": 1, "ck": 0, "db": 1, "m1": 1,
            "m2": 0, "s1": 1 - stored, "s2": stored}


def level_of(volts, vdd):
    """0 or 1 for a voltage within the band of a rail, else None."""
    for level in (0, 1):
        if abs(volts - level * vdd) <= BAND * vdd:
            return level
    return None


def sleep_events(waveforms, vdd, path):
    """SLEEP's single sleep: when it leaves low, reaches high, leaves high and passes half VDD.

    Its edges begin and end where it is within EDGE of VDD of a rail.
    """
    time, sleep = waveforms["time"], waveforms["sleep"]
    if sleep[0] > EDGE * vdd:
        raise RetentionError(f"{path}: SLEEP starts at {sleep[0]:.3f} V, not low")
    begins = crossing(time, sleep, EDGE * vdd, True)
    if begins is None:
        raise RetentionError(f"{path}: SLEEP never rises")
    high = crossing(time, sleep, (1 - EDGE) * vdd, True, begins)
    if high is None:
        raise RetentionError(f"{path}: SLEEP never reaches {(1 - EDGE) * vdd:.3f} V "
                             f"(truncated?)")
    ends = crossing(time, sleep, (1 - EDGE) * vdd, False, high)
    if ends is None:
        raise RetentionError(f"{path}: SLEEP never falls (truncated?)")
    falls = crossing(time, sleep, 0.5 * vdd, False, ends)
    if falls is None:
        raise RetentionError(f"{path}: SLEEP never falls below half VDD (truncated?)")
    if crossing(time, sleep, 0.5 * vdd, True, falls) is not None:
        raise RetentionError(f"{path}: SLEEP rises a second time")
    if time[-1] < falls + WAKE_SETTLE:
        raise RetentionError(f"{path}: ends {(time[-1] - falls) * 1e9:.3f} ns after SLEEP falls, "
                             f"before wake-up is judged at {WAKE_SETTLE * 1e9:.0f} ns (truncated?)")
    return begins, high, ends


def judge_run(waveforms, vdd, stored, path):
    """Each judged net of a flip-flop run that stores `stored`, as judge_nets gives it.

    Every net is expected at its sleep level before sleep too, except SLEEP itself and Q.
    """
    awake = dict(sleep_levels(stored), sleep=0, q=stored)
    levels = {name: (awake[name], level) for name, level in sleep_levels(stored).items()}
    return judge_nets(waveforms, vdd, levels, path, NAMES)


def judge_nets(waveforms, vdd, levels, path, names=None):
    """Each judged net's sleep rail, worst deviation in sleep, levels before and after, and
    the reasons it counts as lost (none if kept).

    `levels` maps each judged column to its (awake, asleep) levels, 0 or 1, and `names`
    maps a column to the name that is printed for it. A net is lost if, in the sleep
    window (from SETTLE after SLEEP is high until SLEEP starts to fall), it leaves BAND of
    VDD of its sleep rail; if, BEFORE ahead of SLEEP's rise, it is not at its awake level;
    or if, at the last sample (at least WAKE_SETTLE after SLEEP falls), it is not back at
    that level.
    """
    names = names or {}
    begins, high, ends = sleep_events(waveforms, vdd, path)
    time = waveforms["time"]
    window = [index for index, moment in enumerate(time) if high + SETTLE <= moment < ends]
    if not window:
        raise RetentionError(f"{path}: no sample inside the sleep window")
    earlier = [index for index, moment in enumerate(time) if moment <= begins - BEFORE]
    if not earlier:
        raise RetentionError(f"{path}: no sample {BEFORE * 1e9:g} ns before SLEEP rises")
    before_index = earlier[-1]

    # Check that the holds collapsed the virtual rails
    last = window[-1]
    if waveforms["vddv"][last] > BAND * vdd or waveforms["vssv"][last] < (1 - BAND) * vdd:
        raise RetentionError(
            f"{path}: the rails were not collapsed at the end of sleep (VDDV "
            f"{waveforms['vddv'][last]:.4f} V, VSSV {waveforms['vssv'][last]:.4f} V), so the "
            f"bench did not reach its worst case")

    # Judge each net
    expected = {name: awake for name, (awake, _) in levels.items()}
    nets = []
    for name, (_, level) in levels.items():
        rail = level * vdd
        values = waveforms[name]
        worst_index = max(window, key=lambda index: abs(values[index] - rail))
        deviation = abs(values[worst_index] - rail)
        before = values[before_index]
        after = values[-1]
        reasons = []
        if deviation > BAND * vdd:
            reasons.append(f"left its rail by {deviation:.4f} V at "
                           f"{time[worst_index] * 1e6:.4f} us")
        if level_of(before, vdd) != expected[name]:
            reasons.append(f"at {before:.3f} V before sleep, not "
                           f"{expected[name] * vdd:.3f} V")
        elif abs(after - expected[name] * vdd) > BAND * vdd:
            reasons.append(f"came back at {after:.3f} V, was {before:.3f} V")
        nets.append({"net": names.get(name, name), "rail": rail, "deviation": deviation,
                     "at": time[worst_index], "before": before, "after": after,
                     "reasons": reasons})
    return nets


def worst_net(runs):
    """(run, net) with the largest deviation from its sleep rail; the first one on a tie."""
    worst = None
    for run, nets in runs:
        for net in nets:
            if worst is None or net["deviation"] > worst[1]["deviation"]:
                worst = (run, net)
    return worst


def supply():
    """VDD of the corner, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise RetentionError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise RetentionError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise RetentionError(f"SIGNOFF_VDD is not a positive voltage: {text!r}")
    return vdd


def runs_of(arguments):
    """(run, stored value) pairs from RUN:VALUE arguments, or None if one is malformed."""
    runs = []
    for argument in arguments:
        name, _, value = argument.partition(":")
        if not name or name.startswith("-") or value not in ("0", "1") or \
                name in dict(runs):
            return None
        runs.append((name, int(value)))
    return runs


def report(runs, folder, vdd):
    """Judge every run; return the detail lines and the lost nets of each run."""
    lines, judged, lost = [], [], {}
    for name, stored in runs:
        path = folder / f"{name}.txt"
        nets = judge_run(read_waveforms(path), vdd, stored, path)
        judged.append((name, nets))
        count = sum(1 for net in nets if net["reasons"])
        lost[name] = count
        lines.append(f"{name}: stores {stored}, {count} of {len(nets)} nets lost")
        lines.extend(net_lines(nets))
    lines.append(worst_line(worst_net(judged), vdd))
    return lines, lost


def net_lines(nets, width=6):
    """One detail line for each judged net, its name padded to width."""
    lines = []
    for net in nets:
        verdict = "; ".join(net["reasons"]) if net["reasons"] else "kept"
        lines.append(f"  {net['net']:<{width}} rail {net['rail']:.3f} V  "
                     f"worst {net['deviation']:.4f} V  before {net['before']:.3f} V  "
                     f"after {net['after']:.3f} V  {verdict}")
    return lines


def worst_line(worst, vdd):
    """The line that names the worst net of all runs."""
    run, net = worst
    return (f"worst net: {net['net']} in {run}, {net['deviation']:.4f} V from its rail "
            f"at {net['at'] * 1e6:.4f} us (band {BAND * vdd:.3f} V)")


def main(arguments):
    runs = runs_of(arguments)
    if not runs:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RetentionError("SIGNOFF_DIR is not set")
        lines, lost = report(runs, Path(folder), supply())
    except RetentionError as error:
        print(f"retention_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, count in lost.items():
        print(f"lost_nets_{name} = {count}")
    print(f"lost_nets = {sum(lost.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
