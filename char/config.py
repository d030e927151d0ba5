# Characterisation set-up from the sign-off configuration

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zpg.limits.toml"
CONFIG = ROOT / "signoff" / "zpg.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"configuration not found: {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corners(path=LIMITS):
    """The corner table of the locked specification, by name."""
    table = read_toml(path).get("corner")
    if not table:
        raise ValueError(f"{path}: no [[corner]] table")
    result = {}
    for entry in table:
        try:
            lib = entry["lib"][0]
            result[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                           float(entry["temp"]), lib)
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner entry {entry} is incomplete: {error}") from error
    return result


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise KeyError(f"corner {name!r} is not in {path}; it has {', '.join(sorted(table))}")
    return table[name]


def spice_options(path=CONFIG):
    """The ngspice options line of [spice], which signoff applies to its own runs."""
    options = read_toml(path).get("spice", {}).get("options")
    if not options:
        raise ValueError(f"{path}: [spice] has no options")
    return options


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit models not found: {path}")
    return path


def extracted_netlist(cell, folder=ROOT / "build" / "extracted"):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist {path}; run 'signoff extract signoff/zpg.toml {cell}' first")
    return path


def subckt_ports(netlist, cell):
    """Port names of `.subckt cell` in a netlist, in order."""
    words = None
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if words is not None:
            if parts and parts[0] == "+":
                words += parts[1:]
                continue
            if parts and parts[0].startswith("+"):
                words += [parts[0][1:]] + parts[1:]
                continue
            break
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            words = parts[2:]
    words = [word for word in (words or []) if "=" not in word]
    if not words:
        raise ValueError(f"{netlist}: no .subckt {cell} with ports")
    return words
