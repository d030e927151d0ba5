# ngspice batch runs

import os
import subprocess
from pathlib import Path

from char.raw import read_raw


class SimulationError(RuntimeError):
    """ngspice failed or left no usable output."""


def run(deck, folder, raws=("op.raw", "tran.raw")):
    """Run one deck in its own folder on one thread; return {raw name: vectors}."""
    return session(deck, folder, raws)[0]


def session(deck, folder, raws=("op.raw", "tran.raw"), init=()):
    """As run, with more start-up lines; return the vectors and ngspice's printed output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in raws:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    lines = ("set num_threads=1", *init)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in lines))

    # Keep ngspice on one thread and away from the user's start-up file
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, errors="replace",
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}:\n{log[-3000:]}")
    # Treat a line that ngspice dropped as a failure, because it still exits 0
    for marker in ("Error", "error:", "Fatal", "aborted", "singular matrix", "Timestep too small",
                   "ignored", "not a valid"):
        if marker in log:
            raise SimulationError(f"ngspice reported '{marker}' in {folder}:\n{log[-3000:]}")
    try:
        return {name: read_raw(folder / name) for name in raws}, log
    except (OSError, ValueError) as error:
        raise SimulationError(f"ngspice left no usable output in {folder}: {error}") from error


def current(vectors, source):
    """Branch current of a voltage source, under either name ngspice gives it."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in vectors:
            return vectors[name]
    raise SimulationError(f"no current of source {source} in the simulation output")


def voltage(vectors, node):
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise SimulationError(f"no voltage of node {node} in the simulation output")
