# Library characterisation

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import cells as library
from char import combinational, config, liberty, sequential, switch

GENERATOR = "char/characterise.py from the netlists of signoff extract"


def lef_area(cell, folder=config.ROOT / "lef"):
    """Cell area in um2 from the SIZE line of its LEF view."""
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise FileNotFoundError(f"no LEF view {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def run_one(name, corner_name, build):
    """Characterise one cell at one corner in its own folder."""
    started = time.monotonic()
    cell = library.cell(name)
    corner = config.corner(corner_name)
    if cell.physical:
        return name, corner_name, None, 0.0
    netlist = config.extracted_netlist(name, Path(build) / "extracted")
    ports = config.subckt_ports(netlist, name)
    folder = Path(build) / "char" / corner_name / name
    kind = switch if cell.switch else sequential if cell.flip_flop else combinational
    result = kind.characterise(cell, corner, netlist.resolve(), ports, config.spice_options(),
                               config.model_library(), folder)
    return name, corner_name, result, time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description="Characterise the library into Liberty files")
    parser.add_argument("--cells", nargs="+", default=list(library.CELLS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--build", default=str(config.ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # Check every input before the first simulation
    known = config.corners()
    for name in args.corners:
        if name not in known:
            sys.exit(f"char: corner {name} is not in the specification's corner table")
    for name in args.cells:
        cell = library.cell(name)
        if not cell.physical:
            config.extracted_netlist(name, Path(args.build) / "extracted")

    # Run every cell and corner as its own process
    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        # Start the flip-flops first, because they take longest
        order = sorted(args.cells, key=lambda name: library.cell(name).flip_flop is None)
        jobs = [pool.submit(run_one, name, corner, args.build)
                for name in order for corner in args.corners]
        for job in jobs:
            name, corner, result, seconds = job.result()
            results[(name, corner)] = result
            if result is not None:
                print(f"char: {name} at {corner}: {seconds:.1f} s", flush=True)

    # Write one Liberty file per corner
    out = Path(args.build) / "lib"
    out.mkdir(parents=True, exist_ok=True)
    for corner_name in args.corners:
        corner = known[corner_name]
        entries = [(library.cell(name), lef_area(name), results[(name, corner_name)])
                   for name in args.cells]
        path = out / f"zpg12_{corner_name}.lib"
        path.write_text(liberty.library_text(f"zpg12_{corner_name}", corner, entries, GENERATOR))
        print(f"char: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
