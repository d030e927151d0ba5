# Block flow: sleep levels, rows, and place and route in OpenROAD

import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from flow import checks, floorplan, gds, netlist, power, rows, sleep, sleeptree
from flow.lef import DBU, LefError, read_library

ROOT = Path(__file__).resolve().parent.parent
SITE_UM = floorplan.SITE / DBU
ROW_UM = floorplan.ROW_HEIGHT / DBU
CELL_LEFS = ["lef/zpg12_site.lef"] + sorted(f"lef/{path.name}" for path in (ROOT / "lef").glob("zpg_*.lef"))
LIBERTY = ["lib/zpg12_tt.lib"]
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KEYS = {"netlist", "top", "pattern", "utilisation", "density", "maximum_width_um", "sleep"}

# Width iterations: the fixed columns follow the width, and the width the columns
WIDTH_ROUNDS = 10


class BlockError(RuntimeError):
    """The block cannot be built as configured."""


def say(text):
    print(f"block: {text}", flush=True)


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no block configuration {path}")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    unknown = sorted(set(config) - KEYS)
    missing = sorted(KEYS - set(config))
    if unknown or missing:
        raise BlockError(f"{path}: unknown keys {unknown or 'none'}; missing keys {missing or 'none'}")
    return config


def cell_areas(macros):
    return {name: macro.width * macro.height / DBU / DBU for name, macro in macros.items()}


# Always-on buffers that the OpenROAD run puts on SLEEP and SLEEP_B
ROOT_BUFFERS = ("sleep_root", "sleep_b_root")
ROOT_MASTER = "zpg_bufao_4"


def assign_flops(state, areas, kinds, added=None):
    """A row type for each cell of either type, so that H and F rows fill alike.

    Each such cell, flip-flops and always-on cells and the `added` cells that
    the OpenROAD run inserts (name to master), largest first and then by name,
    goes to the type whose rows it leaves the less full.
    """
    added = added or {}
    load = {kind: 0.0 for kind in ("H", "F")}
    for name, kind in state.rows.items():
        if kind in load:
            load[kind] += areas[state.cells[name]]
    rows_of = {kind: kinds.count(kind) for kind in load}
    chosen = {}
    masters = {name: state.cells[name] for name, kind in state.rows.items() if kind == "either"}
    masters.update(added)
    either = sorted(masters, key=lambda name: (-areas[masters[name]], name))
    for name in either:
        area = areas[masters[name]]
        kind = min(load, key=lambda kind: ((load[kind] + area) / rows_of[kind], kind))
        load[kind] += area
        chosen[name] = kind
    return chosen


def core_width(config, areas, kinds):
    """Row plan and width in sites, with the fixed columns that this width needs."""
    fixed_sites = floorplan.SWITCH_SITES + 2 * floorplan.power.COLUMN_SITES
    for _ in range(WIDTH_ROUNDS):
        plan = rows.size(config["pattern"], areas, config["utilisation"], fixed_sites * SITE_UM,
                         SITE_UM, config["maximum_width_um"])
        layout = floorplan.plan(list(plan.rows), plan.sites)
        if layout.fixed_sites <= fixed_sites:
            return plan, layout
        fixed_sites = layout.fixed_sites
    raise BlockError(f"the core width did not settle in {WIDTH_ROUNDS} rounds")


def run_openroad(plan_path, folder):
    """OpenROAD on the plan, its output in the run folder's log; a failure names the log."""
    log = folder / "openroad.log"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-python", "-no_splash", "-exit",
                                 str(ROOT / "flow" / "openroad_run.py"), str(plan_path)],
                                cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("flow: "):
            say(line.removeprefix("flow: "))
    if result.returncode != 0 or "flow: wrote" not in text:
        raise BlockError(f"OpenROAD failed (exit {result.returncode}); see {log}:\n"
                         + "\n".join(text.splitlines()[-15:]))


def build(config_path, out):
    started = time.monotonic()
    config = read_config(config_path)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlockError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    times = {}

    # Find each net's level in sleep and each gate's row type
    step = time.monotonic()
    circuit = netlist.read(ROOT / config["netlist"])
    found = sleeptree.problems([(item.name, item.cell, item.pins) for item in circuit.instances],
                               circuit.inputs)
    if found:
        raise BlockError(f"{config['netlist']}: a sleep pin is reached through a cell other "
                         f"than an always-on buffer: {'; '.join(found)}")
    state = sleep.sleep_state(circuit, config["sleep"])
    macros = read_library([ROOT / path for path in CELL_LEFS])
    areas = cell_areas(macros)
    kinds = rows.pattern_rows(config["pattern"])
    roots = {name: ROOT_MASTER for name in ROOT_BUFFERS}
    flops = assign_flops(state, areas, kinds, roots)
    groups = {name: kind for name, kind in state.rows.items() if kind in ("H", "F")}
    groups.update(flops)
    masters = dict(state.cells, **roots)
    typed = {kind: sum(areas[masters[name]] for name, group in groups.items() if group == kind)
             for kind in ("H", "F")}
    say(f"{len(groups)} cells: H {state.count('H')} gates, F {state.count('F')} gates, "
        f"cells of either type {sum(1 for kind in flops.values() if kind == 'H')} in H rows and "
        f"{sum(1 for kind in flops.values() if kind == 'F')} in F rows")

    # Size the rows for the pattern
    plan, layout = core_width(config, {"H": typed["H"], "F": typed["F"], "either": 0.0}, kinds)
    say(f"rows {''.join(plan.rows)}, {plan.sites} sites ({plan.width:g} um) wide, "
        f"{len(layout.columns)} power columns")
    times["rows"] = time.monotonic() - step

    # Place and route in OpenROAD
    step = time.monotonic()
    lefs = [str(ROOT / path) for path in CELL_LEFS]
    plan_path = out / "plan.json"
    plan_path.write_text(json.dumps({
        "tech_lef": str(Path(pdk) / TECH_LEF), "cell_lefs": lefs,
        "liberty": [str(ROOT / path) for path in LIBERTY],
        "netlist": str(ROOT / config["netlist"]), "top": config["top"], "out": str(out),
        "rows": list(plan.rows), "width_sites": plan.sites, "density": config["density"],
        "groups": groups}, indent=1))
    run_openroad(plan_path, out)
    times["place and route"] = time.monotonic() - step

    # Merge the cells' GDS
    step = time.monotonic()
    cells = gds.merge(out / "block.def", [Path(pdk) / TECH_LEF] + lefs,
                      sorted((ROOT / "build" / "gds").glob("zpg_*.gds")), config["top"],
                      out / "block.gds")
    say(f"wrote {out / 'block.gds'} with {', '.join(cells)}")
    times["gds"] = time.monotonic() - step

    # Check the rows, nets and stubs
    step = time.monotonic()
    summary = checks.read_summary(out / "layout.json")
    found = checks.run_all(summary, macros, groups)
    for line in found.lines():
        say(line)
    times["checks"] = time.monotonic() - step
    times["whole"] = time.monotonic() - started
    (out / "times.json").write_text(json.dumps(times, indent=1))
    for name, seconds in times.items():
        say(f"{name}: {seconds:.1f} s")
    if not found.passed:
        raise BlockError(f"the block's own checks failed: {'; '.join(found.failures)}")
    return plan, layout, summary, times


def main():
    parser = argparse.ArgumentParser(description="Place and route a block of the library")
    parser.add_argument("config")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        build(args.config, args.out)
    except (BlockError, netlist.NetlistError, sleep.SleepError, rows.RowError, LefError,
            power.PowerError, floorplan.FloorplanError, gds.GdsError, checks.CheckError,
            RuntimeError) as error:
        sys.exit(f"block: {error}")


if __name__ == "__main__":
    main()
