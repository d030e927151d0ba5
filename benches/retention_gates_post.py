# Gate retention bench post script

import os
import re
import sys
from pathlib import Path

from retention_post import (RetentionError, judge_nets, net_lines, read_waveforms, supply,
                            worst_line, worst_net)

# Name the columns that every run writes ahead of its nets
SHARED = ["time", "sleep", "vddv", "vssv"]

# Read a net's levels: one level, or its awake and asleep levels
LEVELS = {"0": (0, 0), "1": (1, 1), "0/1": (0, 1), "1/0": (1, 0)}

# Take net names as wrdata writes them
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Name each run and its nets' levels on the command line
USAGE = ("usage: python3 benches/retention_gates_post.py RUN:NET=LEVEL[,NET=LEVEL ...] ...\n"
         "  reads $SIGNOFF_DIR/RUN.txt, with the columns time sleep vddv vssv and then the\n"
         "  run's nets in the order given; LEVEL is 0 or 1 for a net that holds it awake and\n"
         "  asleep, or 0/1 or 1/0 for one that is at the first level awake and the second asleep")


def nets_of(text):
    """{net: (awake, asleep)} from NET=LEVEL,... in the order given, or None if malformed."""
    nets = {}
    for entry in text.split(","):
        net, equals, level = entry.partition("=")
        if not equals or not NET_NAME.fullmatch(net) or net in SHARED or net in nets or \
                level not in LEVELS:
            return None
        nets[net] = LEVELS[level]
    return nets


def runs_of(arguments):
    """(run, nets) pairs from RUN:NET=LEVEL,... arguments, or None if one is malformed."""
    runs = []
    for argument in arguments:
        name, colon, text = argument.partition(":")
        nets = nets_of(text) if colon else None
        if not NET_NAME.fullmatch(name) or nets is None or name in dict(runs):
            return None
        runs.append((name, nets))
    return runs


def report(runs, folder, vdd):
    """Judge every run; return the detail lines and the lost nets of each run."""
    lines, judged, lost = [], [], {}
    for name, nets in runs:
        # Read the run's columns and judge its nets
        path = folder / f"{name}.txt"
        waveforms = read_waveforms(path, SHARED + list(nets))
        results = judge_nets(waveforms, vdd, nets, path)
        judged.append((name, results))

        # Count and describe the run
        count = sum(1 for result in results if result["reasons"])
        lost[name] = count
        lines.append(f"{name}: {count} of {len(results)} nets lost")
        lines.extend(net_lines(results, max([6] + [len(net) for net in nets])))
    lines.append(worst_line(worst_net(judged), vdd))
    return lines, lost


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
        print(f"retention_gates_post: {error}", file=sys.stderr)
        return 1

    # Print the detail, then the figures
    print("\n".join(lines))
    for name, count in lost.items():
        print(f"lost_nets_{name} = {count}")
    print(f"lost_nets = {sum(lost.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
