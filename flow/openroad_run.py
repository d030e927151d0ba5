# Block place and route in OpenROAD

import json
import sys
from pathlib import Path

import odb
from openroad import Design, Tech

from flow import floorplan as floorplans
from flow import power
from flow.lef import read_library, read_vias

NET_TYPES = {"VDD": "POWER", "VDDV": "POWER", "VSS": "GROUND", "VSSV": "GROUND"}
VIAS = ("M1M2_PR", "M2M3_PR", "M3M4_PR", "M4M5_PR")


def say(text):
    print(f"flow: {text}", flush=True)


class FlowError(RuntimeError):
    """An OpenROAD command failed."""


def tcl(design, command):
    """Run one OpenROAD command; a Tcl error ends the run.

    evalTclString returns a failed command's message instead of raising it,
    so each command runs inside catch and its outcome is read back.
    """
    result = design.evalTclString("if {[catch {%s} flow_message]} "
                                  "{set flow_result \"FLOW-ERROR $flow_message\"} "
                                  "else {set flow_result FLOW-OK}" % command)
    if result != "FLOW-OK":
        raise FlowError(f"{command}: {result.removeprefix('FLOW-ERROR ')}")


def load(plan):
    """Technology, cells and netlist, linked."""
    tech = Tech()
    tech.readLef(plan["tech_lef"])
    for path in plan["cell_lefs"]:
        tech.readLef(path)
    for path in plan["liberty"]:
        tech.readLiberty(path)
    design = Design(tech)
    design.readVerilog(plan["netlist"])
    design.link(plan["top"])
    return tech, design


def power_nets(block):
    nets = {}
    for name, kind in NET_TYPES.items():
        net = block.findNet(name) or odb.dbNet.create(block, name)
        net.setSpecial()
        net.setSigType(kind)
        nets[name] = net
    return nets


def write_network(block, network, nets):
    """Special wires of a network, one swire a net."""
    tech = block.getDb().getTech()
    wires = {}
    for name, net in nets.items():
        found = list(net.getSWires())
        wires[name] = found[0] if found else odb.dbSWire.create(net, "ROUTED")
    for shape in network.shapes:
        layer = tech.findLayer(shape.layer)
        # Grow a box by one grid step where it is an odd number of units across,
        # because odb refuses a special box that is odd both ways
        x1 = shape.x1 + power.GRID if (shape.x1 - shape.x0) % 2 else shape.x1
        y1 = shape.y1 + power.GRID if (shape.y1 - shape.y0) % 2 else shape.y1
        made = odb.dbSBox.create(wires[shape.net], layer, shape.x0, shape.y0, x1, y1, "STRIPE")
        if made is None:
            raise power.PowerError(f"odb refused the {shape.layer} box of {shape.net} "
                                   f"{(shape.x0, shape.y0, x1, y1)} ({shape.role})")
    for via in network.vias:
        made = odb.dbSBox.create(wires[via.net], tech.findVia(via.name), via.x, via.y, "STRIPE")
        if made is None:
            raise power.PowerError(f"odb refused the via {via.name} of {via.net} at "
                                   f"({via.x}, {via.y})")


# Always-on buffers that the flow puts between each sleep port and everything it drives
SLEEP_ROOTS = {"SLEEP": "sleep_root", "SLEEP_B": "sleep_b_root"}
SLEEP_ROOT_MASTER = "zpg_bufao_4"


def tree_net(port):
    return f"{port}_tree"


def buffer_sleep(block):
    """An always-on buffer on each sleep port, driving all that the port drove."""
    db = block.getDb()
    master = db.findMaster(SLEEP_ROOT_MASTER)
    for port, name in SLEEP_ROOTS.items():
        net = block.findNet(port)
        if net is None or block.findBTerm(port) is None:
            raise power.PowerError(f"the netlist has no input port {port}")
        tree = odb.dbNet.create(block, tree_net(port))
        loads = list(net.getITerms())
        buffer = odb.dbInst.create(block, master, name)
        for iterm in loads:
            iterm.disconnect()
            iterm.connect(tree)
        buffer.findITerm("A").connect(net)
        buffer.findITerm("X").connect(tree)


def place_fixed(block, floorplan, nets):
    """Taps, fill and switch arrays of the fixed columns, locked in place."""
    db = block.getDb()
    sleep = {"zpg_hdr_4": "SLEEP", "zpg_ftr_4": "SLEEP_B"}
    for name, master, x, row in floorplan.fixed:
        inst = odb.dbInst.create(block, db.findMaster(master), name)
        inst.setOrient(row.orient)
        inst.setLocation(x, row.y0)
        inst.setPlacementStatus("LOCKED")
        if master in sleep:
            pin = sleep[master]
            net = block.findNet(tree_net(pin))
            if net is None:
                raise power.PowerError(f"no net {tree_net(pin)} for the switch arrays")
            inst.findITerm(pin).connect(net)


def row_of(floorplan, y):
    for row in floorplan.rows:
        if row.y0 == y:
            return row
    raise power.PowerError(f"no row starts at y {y / 1000:g} um")


def connect_supplies(block, floorplan, nets):
    """Each instance's supply pins onto the nets of its row."""
    for inst in block.getInsts():
        row = row_of(floorplan, inst.getLocation()[1])
        for iterm in inst.getITerms():
            pin = iterm.getMTerm().getName()
            if pin in row.nets:
                net = row.nets[pin]
            elif pin in ("VDDV", "VSSV"):
                net = pin
            elif pin == "VPB":
                net = "VDD"
            elif pin == "VNB":
                net = "VSS"
            else:
                continue
            iterm.connect(nets[net])
            iterm.setSpecial()


def placed(block, names=None):
    """Placed instances as the power module sees them."""
    found = []
    for inst in block.getInsts():
        if names is not None and inst.getName() not in names:
            continue
        x, y = inst.getLocation()
        pins = {iterm.getMTerm().getName(): iterm.getNet().getName()
                for iterm in inst.getITerms() if iterm.getNet()}
        found.append(power.Placed(inst.getName(), inst.getMaster().getName(), x, y,
                                  inst.getOrient(), pins))
    return found


# Places tried for a flip-flop whose stubs are blocked where it stands
MOVES = 200


FLIPS = {"R0": ("R0", "MY"), "MX": ("MX", "R180")}


def free_places(block, inst, floorplan, kind):
    """Places in rows of the flip-flop's type where it fits, as (x, y, orientation), nearest first."""
    x, y = inst.getLocation()
    width = inst.getMaster().getWidth()
    spans = {}
    for other in block.getInsts():
        if other.getName() == inst.getName():
            continue
        box = other.getBBox()
        spans.setdefault(box.yMin(), []).append((box.xMin(), box.xMax()))
    core = floorplan.core
    found = []
    for row in floorplan.rows:
        if row.kind != kind:
            continue
        taken = spans.get(row.y0, [])
        for left in range(core[0], core[2] - width + 1, power.SITE):
            if all(left + width <= low or left >= high for low, high in taken):
                for orient in FLIPS[row.orient]:
                    found.append((left, row.y0, orient))
    found.sort(key=lambda place: (abs(place[0] - x) + abs(place[1] - y), place))
    return found[:MOVES]


def settle_stubs(block, floorplan, macros, definitions, first, groups):
    """Stubs of every flip-flop; one whose stubs are blocked moves along its row.

    A flip-flop is moved only to a free place where its own met2 keeps clear
    of the stubs already drawn and where both its stubs can be drawn.
    """
    fixed = [("power", shape.net, (shape.x0, shape.y0, shape.x1, shape.y1))
             for shape in first.shapes if shape.layer == "met2"]
    fixed += [("power", via.net, box) for via in first.vias
              for layer, box in power.via_shapes(via, definitions) if layer == "met2"]
    network, moved = power.Network(), []
    flops = sorted((inst for inst in block.getInsts()
                    if inst.getMaster().getName().startswith("zpg_dff_")),
                   key=lambda inst: inst.getName())
    for inst in flops:
        name = inst.getName()
        everything = placed(block)
        item = [entry for entry in everything if entry.name == name][0]
        others = power.cell_shapes([entry for entry in everything if entry.name != name],
                                   macros, "met2")
        drawn = power.stub_obstacles(network, definitions)
        found, reason = power.stubs_of(item, macros[item.master], floorplan.rows,
                                       others + fixed + drawn, definitions)
        if found is None:
            for left, bottom, orient in free_places(block, inst, floorplan, groups[name]):
                trial = power.Placed(name, item.master, left, bottom, orient, item.nets)
                own = power.cell_shapes([trial], macros, "met2")
                if any(power.overlaps((box[0] - power.SPACING["met2"],
                                       box[1] - power.SPACING["met2"],
                                       box[2] + power.SPACING["met2"],
                                       box[3] + power.SPACING["met2"]), stub[2])
                       for _, _, box in own for stub in drawn):
                    continue
                found, _ = power.stubs_of(trial, macros[item.master], floorplan.rows,
                                          others + fixed + drawn, definitions)
                if found is not None:
                    inst.setOrient(orient)
                    inst.setLocation(left, bottom)
                    moved.append(f"{name} by ({(left - item.x) / 1000:g}, "
                                 f"{(bottom - item.y) / 1000:g}) um to {orient}")
                    break
            else:
                raise power.PowerError(f"{reason}; none of {MOVES} free places in rows of its "
                                       f"type clears it")
        network.add(found)
    return network, moved


def fences(block, floorplan, groups):
    """An odb region of all rows of each type, and a group of its instances."""
    regions = {}
    for kind in ("H", "F"):
        region = odb.dbRegion.create(block, f"{kind}_rows")
        region.setRegionType("INCLUSIVE")
        for row in floorplan.rows:
            if row.kind == kind:
                odb.dbBox.create(region, row.x0, row.y0, row.x1, row.y0 + power.ROW_HEIGHT)
        regions[kind] = odb.dbGroup.create(region, f"{kind}_cells")
    for name, kind in groups.items():
        inst = block.findInst(name)
        if inst is None:
            raise power.PowerError(f"no instance {name} to fence")
        regions[kind].addInst(inst)


def summary(block, floorplan):
    """What the block's own checks read: rows, placed cells, special wiring, wirelength."""
    data = {"rows": [{"index": row.index, "kind": row.kind, "orient": row.orient, "x0": row.x0,
                      "y0": row.y0, "x1": row.x1} for row in floorplan.rows],
            "instances": [{"name": item.name, "master": item.master, "x": item.x, "y": item.y,
                           "orient": item.orient, "nets": item.nets} for item in placed(block)],
            "ports": sorted(bterm.getName() for bterm in block.getBTerms()
                            if bterm.getIoType() == "INPUT"),
            "shapes": [], "vias": [], "via_shapes": {}, "wirelength_um": 0.0}
    for net in block.getNets():
        for swire in net.getSWires():
            for box in swire.getWires():
                if box.isVia():
                    x, y = box.getViaXY()
                    via = box.getTechVia()
                    data["vias"].append([via.getName(), net.getName(), x, y])
                    data["via_shapes"][via.getName()] = [
                        [part.getTechLayer().getName(), part.xMin(), part.yMin(), part.xMax(),
                         part.yMax()] for part in via.getBoxes()]
                else:
                    data["shapes"].append([box.getTechLayer().getName(), net.getName(),
                                           box.xMin(), box.yMin(), box.xMax(), box.yMax()])
        wire = net.getWire()
        if wire is not None and not net.isSpecial():
            data["wirelength_um"] += wire.getLength() / 1000
    return data


def main(path):
    plan = json.loads(Path(path).read_text())
    out = Path(plan["out"])
    out.mkdir(parents=True, exist_ok=True)
    macros = read_library(plan["cell_lefs"])
    definitions = read_vias(plan["tech_lef"], VIAS)

    # Floorplan on site zpg12
    tech, design = load(plan)
    block = design.getBlock()
    floorplan = floorplans.plan(plan["rows"], plan["width_sites"])
    die, core = floorplan.die, floorplan.core
    tcl(design, "initialize_floorplan -site zpg12 -die_area {%g %g %g %g} -core_area {%g %g %g %g}"
        % tuple(value / 1000 for value in die + core))
    rows = sorted(block.getRows(), key=lambda row: row.getOrigin()[1])
    if len(rows) != len(floorplan.rows):
        raise power.PowerError(f"OpenROAD made {len(rows)} rows; the plan has {len(floorplan.rows)}")
    for made, planned in zip(rows, floorplan.rows):
        if made.getOrigin()[1] != planned.y0 or made.getOrient() != planned.orient:
            raise power.PowerError(f"row {planned.index}: OpenROAD put it at "
                                   f"{made.getOrigin()} {made.getOrient()}")
    tcl(design, "make_tracks")
    say(f"floorplan of {len(rows)} rows, {plan['width_sites']} sites wide")

    # Buffer the sleep ports, lock the columns and arrays, then draw the first power pass
    buffer_sleep(block)
    nets = power_nets(block)
    place_fixed(block, floorplan, nets)

    # Keep later repair off the sleep nets, once the arrays are on them
    tcl(design, "set_dont_touch [get_nets {%s}]"
        % " ".join(f"{port} {tree_net(port)}" for port in SLEEP_ROOTS))
    first = power.Network()
    first.add(power.row_lines(floorplan.rows))
    for kind, x in floorplan.columns:
        first.add(power.column_network(kind, x, floorplan.rows, "met4"))
        first.shapes += power.column_straps(kind, x, core[1], core[3])
    straps, strap_xs = power.switch_straps(floorplan.switch_x,
                                           floorplans.SWITCH_SITES * power.SITE, core[1], core[3])
    first.shapes += straps
    arrays = [(master, x, row) for name, master, x, row in floorplan.fixed
              if master in floorplans.SWITCH_MASTERS.values()]
    first.add(power.switch_network(arrays, floorplan.rows, macros, strap_xs))
    met4 = [shape for shape in first.shapes if shape.layer == "met4"]
    first.shapes += power.stack_pads(first.vias)
    met5 = power.met5_straps(("VDD", "VSS", "VDDV", "VSSV"), core[0] - power.MET5_OVERHANG,
                             core[2] + power.MET5_OVERHANG, core[1], core[3])
    first.shapes += met5
    first.vias += power.crossings(met4, met5)
    first.shapes += power.bridges(first, definitions)
    write_network(block, first, nets)
    say(f"first power pass: {len(first.shapes)} shapes, {len(first.vias)} vias")

    # Place the pins, then the cells inside the fences of their row type
    tcl(design, "place_pins -hor_layers met3 -ver_layers met2")
    fences(block, floorplan, plan["groups"])
    tcl(design, "global_placement -density %g -skip_io" % plan["density"])
    tcl(design, "detailed_placement")
    tcl(design, "check_placement -verbose")
    connect_supplies(block, floorplan, nets)
    say("placed")

    # Draw the flip-flops' stubs, the second power pass
    second, moved = settle_stubs(block, floorplan, macros, definitions, first, plan["groups"])
    write_network(block, second, nets)
    tcl(design, "check_placement -verbose")
    say(f"second power pass: {len(second.shapes)} stubs; flip-flops moved for a stub: "
        f"{', '.join(moved) or 'none'}")

    # Route and fill
    tcl(design, "set_routing_layers -signal met1-met4")
    tcl(design, "global_route")
    tcl(design, "detailed_route -output_drc %s -verbose 0" % (out / "route_drc.rpt"))
    tcl(design, "filler_placement %s" % floorplans.FILL)
    connect_supplies(block, floorplan, nets)
    say("routed and filled")

    # Write the database, DEF and what the own checks read
    (out / "layout.json").write_text(json.dumps(summary(block, floorplan)))
    design.writeDb(str(out / "block.odb"))
    tcl(design, "write_def %s" % (out / "block.def"))
    tcl(design, "write_verilog %s" % (out / "block.v"))
    say(f"wrote {out / 'block.odb'}")


if __name__ == "__main__":
    main(sys.argv[1])
