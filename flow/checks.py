# Block's own checks: rows, power vias, net pieces, flip-flop stubs

import json
from dataclasses import dataclass, field
from pathlib import Path

from flow import power, sleeptree

SUMMARY_KEYS = ("rows", "instances", "ports", "shapes", "vias", "via_shapes", "wirelength_um")
METALS = power.METALS
SWITCH_ROWS = {"zpg_hdr_4": "H", "zpg_ftr_4": "F"}
FLOP_PREFIX = "zpg_dff_"

# Failures shown for each check before the count of the rest
SHOWN = 5


class CheckError(ValueError):
    """The layout summary is missing or garbled."""


@dataclass
class Outcome:
    counts: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    def record(self, name, checked, failed):
        self.counts[name] = (checked, len(failed))
        self.failures += failed[:SHOWN]
        if len(failed) > SHOWN:
            self.failures.append(f"{name}: {len(failed) - SHOWN} more")

    def lines(self):
        return [f"check {name}: {checked - failed} of {checked} pass"
                for name, (checked, failed) in self.counts.items()] + \
               [f"check failure: {failure}" for failure in self.failures]


def read_summary(path):
    """The layout summary that the OpenROAD run wrote, with every key present."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout summary {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not JSON: {error}") from None
    return validated(data, str(path))


NETS = ("VDD", "VSS", "VDDV", "VSSV")
ORIENTS = ("R0", "MX", "MY", "R180")


def validated(data, where="summary"):
    """The summary itself, after every entry that a check reads has been read once."""
    if not isinstance(data, dict):
        raise CheckError(f"{where}: not an object")
    missing = [key for key in SUMMARY_KEYS if key not in data]
    if missing:
        raise CheckError(f"{where}: no {', '.join(missing)}")
    if not data["rows"]:
        raise CheckError(f"{where}: no rows")
    try:
        for row in data["rows"]:
            if row["kind"] not in ("H", "F"):
                raise CheckError(f"{where}: row {row['index']} is of kind {row['kind']!r}")
            power.Row(int(row["index"]), row["kind"], row["orient"], int(row["x0"]),
                      int(row["y0"]), int(row["x1"])).line("VPWR")
        for entry in data["instances"]:
            int(entry["x"]), int(entry["y"]), str(entry["name"]), str(entry["master"])
            if entry["orient"] not in ORIENTS:
                raise CheckError(f"{where}: {entry['name']} has orientation {entry['orient']!r}")
            if not isinstance(entry.get("nets", {}), dict):
                raise CheckError(f"{where}: {entry['name']} has nets that are not a map")
        if not isinstance(data["via_shapes"], dict):
            raise CheckError(f"{where}: via_shapes is not a map")
        for name, parts in data["via_shapes"].items():
            for layer, x0, y0, x1, y1 in parts:
                int(x0), int(y0), int(x1), int(y1), str(layer)
        for layer, net, x0, y0, x1, y1 in data["shapes"]:
            int(x0), int(y0), int(x1), int(y1)
        for name, net, x, y in data["vias"]:
            if name not in data["via_shapes"]:
                raise CheckError(f"{where}: via {name} has no shapes")
            int(x), int(y)
        float(data["wirelength_um"])
    except (KeyError, TypeError, ValueError, power.PowerError) as error:
        raise CheckError(f"{where}: garbled entry: {error}") from None
    drawn = {net for _, net, *_ in data["shapes"]}
    absent = [net for net in NETS if net not in drawn]
    if absent:
        raise CheckError(f"{where}: no wiring of {', '.join(absent)}")
    if not data["vias"] or not data["instances"]:
        raise CheckError(f"{where}: no {'vias' if not data['vias'] else 'instances'}")
    return data


def rows_of(data):
    return [power.Row(row["index"], row["kind"], row["orient"], row["x0"], row["y0"], row["x1"])
            for row in data["rows"]]


def instances_of(data):
    return [power.Placed(entry["name"], entry["master"], entry["x"], entry["y"], entry["orient"],
                         entry.get("nets", {})) for entry in data["instances"]]


def definitions_of(data):
    return {name: [tuple(part) for part in parts] for name, parts in data["via_shapes"].items()}


# Cells in rows of their type
def check_rows(data, groups):
    """Every gate in a row of its type, every switch array in its own row type."""
    rows = {row.y0: row for row in rows_of(data)}
    failed, checked = [], 0
    for item in instances_of(data):
        want = groups.get(item.name) or SWITCH_ROWS.get(item.master)
        row = rows.get(item.y)
        if want is not None or row is None:
            checked += 1
        if row is None:
            failed.append(f"{item.name} sits at y {item.y / 1000:g} um, where no row starts")
            continue
        if want is None:
            continue
        if row.kind != want:
            failed.append(f"{item.name} ({item.master}) wants an {want} row; row {row.index} "
                          f"is {row.kind}")
    missing = sorted(set(groups) - {item.name for item in instances_of(data)})
    failed += [f"{name} is not placed" for name in missing]
    return checked + len(missing), failed


# Vias onto their own net
def metal_boxes(data, macros):
    """Every metal box of the special wiring and of the cells, as (layer, net or None, owner, box).

    A cell's obstruction has no net.
    """
    found = [(layer, net, "wiring", (x0, y0, x1, y1)) for layer, net, x0, y0, x1, y1 in data["shapes"]]
    for item in instances_of(data):
        macro = macros[item.master]
        for layer in METALS:
            for pin, box in macro.shapes(layer):
                net = item.nets.get(pin) if pin else None
                found.append((layer, net, item.name, power.place_box(box, item, macro)))
    return found


def check_vias(data, macros):
    """No via touches metal of another net, or a cell's obstruction."""
    definitions = definitions_of(data)
    boxes = metal_boxes(data, macros)
    by_layer = {}
    for layer, net, owner, box in boxes:
        by_layer.setdefault(layer, []).append((net, owner, box))
    for name, net, x, y in data["vias"]:
        for layer, box in power.via_shapes(power.Via(name, net, x, y), definitions):
            by_layer.setdefault(layer, []).append((net, f"via {name}", box))
    failed = []
    for name, net, x, y in data["vias"]:
        via = power.Via(name, net, x, y)
        for layer, box in power.via_shapes(via, definitions):
            for other, owner, found in by_layer.get(layer, []):
                if other != net and power.overlaps(box, found):
                    failed.append(f"{name} of {net} at ({x / 1000:g}, {y / 1000:g}) um touches "
                                  f"{layer} of {other or 'an obstruction'} in {owner}")
    return len(data["vias"]), failed


# Every piece of a net joined
def check_pieces(data):
    """Each net's special wiring, with its vias, is one connected piece."""
    definitions = definitions_of(data)
    items = [(layer, net, (x0, y0, x1, y1), f"{layer} ({x0 / 1000:g}, {y0 / 1000:g})")
             for layer, net, x0, y0, x1, y1 in data["shapes"]]
    for name, net, x, y in data["vias"]:
        for layer, box in power.via_shapes(power.Via(name, net, x, y), definitions):
            items.append((layer, net, box, f"{name} ({x / 1000:g}, {y / 1000:g})"))
    parent = list(range(len(items)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    # Join the items of one net that share a layer and touch, via by via
    by_key = {}
    for k, (layer, net, box, _) in enumerate(items):
        by_key.setdefault((layer, net), []).append(k)
    for members in by_key.values():
        members.sort(key=lambda k: items[k][2][0])
        for i, a in enumerate(members):
            for b in members[i + 1:]:
                if items[b][2][0] > items[a][2][2]:
                    break
                if power.overlaps(items[a][2], items[b][2]):
                    parent[root(a)] = root(b)
    vias = {}
    offset = len(data["shapes"])
    for name, net, x, y in data["vias"]:
        count = len(power.via_shapes(power.Via(name, net, x, y), definitions))
        members = list(range(offset, offset + count))
        for a, b in zip(members, members[1:]):
            parent[root(a)] = root(b)
        offset += count
    pieces = {}
    for k, (layer, net, box, label) in enumerate(items):
        pieces.setdefault(net, {}).setdefault(root(k), label)
    failed = [f"net {net} is in {len(found)} pieces, one at {sorted(found.values())[0]}"
              for net, found in sorted(pieces.items()) if len(found) != 1]
    return len(pieces), failed


# Flip-flop stubs
def check_stubs(data, macros):
    """Each flip-flop supply pin has exactly one stub, and no stub comes closer than spacing to other met2.

    Other met2 is every other cell's met2, the flip-flop's own met2 of other
    pins, and the special wiring of other nets, other stubs included.
    """
    instances = instances_of(data)
    cells = power.cell_shapes(instances, macros, "met2")
    wiring = [(layer, net, (x0, y0, x1, y1)) for layer, net, x0, y0, x1, y1 in data["shapes"]
              if layer == "met2"]
    definitions = definitions_of(data)
    for name, net, x, y in data["vias"]:
        for layer, box in power.via_shapes(power.Via(name, net, x, y), definitions):
            if layer == "met2":
                wiring.append((layer, net, box))
    failed, checked = [], 0
    for item in instances:
        if not item.master.startswith(FLOP_PREFIX):
            continue
        macro = macros[item.master]
        for pin in power.STUB_PINS:
            checked += 1
            strip = power.pin_strip(item, macro, pin)
            stubs = [(x0, y0, x1, y1) for layer, net, x0, y0, x1, y1 in data["shapes"]
                     if layer == "met2" and net == pin and power.overlaps((x0, y0, x1, y1), strip)]
            if len(stubs) != 1:
                failed.append(f"{item.name} {pin} has {len(stubs)} stubs")
                continue
            grown = power.Shape("met2", pin, *stubs[0]).grown(power.SPACING["met2"] - 1)
            for owner, other, box in cells:
                if owner == item.name and other == pin:
                    continue
                if power.overlaps(grown, box):
                    failed.append(f"{item.name} {pin} stub comes within spacing of "
                                  f"{owner} {other or 'OBS'}")
            for layer, net, box in wiring:
                if net != pin and power.overlaps(grown, box):
                    failed.append(f"{item.name} {pin} stub comes within spacing of "
                                  f"{net} wiring at ({box[0] / 1000:g}, {box[1] / 1000:g}) um")
    return checked, failed


# Sleep trees
def check_sleep_trees(data):
    """Every switch gate and flip-flop SLEEP pin reached from its port through always-on buffers alone."""
    instances = [(item.name, item.master, item.nets) for item in instances_of(data)]
    checked = sum(len(sleeptree.sleep_pins(master)) for _, master, _ in instances)
    return checked, sleeptree.problems(instances, data["ports"])


def run_all(data, macros, groups):
    outcome = Outcome()
    outcome.record("sleep trees", *check_sleep_trees(data))
    outcome.record("rows", *check_rows(data, groups))
    outcome.record("vias", *check_vias(data, macros))
    outcome.record("pieces", *check_pieces(data))
    outcome.record("stubs", *check_stubs(data, macros))
    return outcome
