# SLEEP and SLEEP_B trees

from char import cells as library

# Ports that the power controller drives, and the only cells allowed between them and a gate
SLEEP_PORTS = ("SLEEP", "SLEEP_B")
ALWAYS_ON_BUFFERS = ("zpg_bufao_1", "zpg_bufao_4")

# Pins that a sleep signal must reach only through always-on buffers
SWITCH_GATES = {"zpg_hdr_4": "SLEEP", "zpg_ftr_4": "SLEEP_B"}


def sleep_pins(cell_name):
    """The pins of a cell that take SLEEP or SLEEP_B."""
    if cell_name in SWITCH_GATES:
        return [SWITCH_GATES[cell_name]]
    cell = library.CELLS.get(cell_name)
    if cell is not None and cell.flip_flop is not None:
        return [cell.flip_flop.forcing]
    return []


def drivers_of(instances, ports):
    """Driver of each net: (instance, cell) for a cell output, (None, port) for an input port."""
    found = {port: (None, port) for port in ports}
    for name, cell_name, pins in instances:
        cell = library.CELLS.get(cell_name)
        if cell is None:
            continue
        for output in cell.outputs:
            net = pins.get(output.name)
            if net is not None:
                found[net] = (name, cell_name)
    return found


def problems(instances, ports):
    """Each place where a cell other than an always-on buffer drives a sleep pin's net.

    `instances` holds (name, cell, pin-to-net map) and `ports` the block's
    input ports. A net that reaches a switch gate or a flip-flop's SLEEP pin
    must come from SLEEP or SLEEP_B through zpg_bufao cells alone.
    """
    drivers = drivers_of(instances, ports)
    inputs = {name: pins.get("A") for name, cell_name, pins in instances
              if cell_name in ALWAYS_ON_BUFFERS}
    found = []
    for name, cell_name, pins in instances:
        for pin in sleep_pins(cell_name):
            net = pins.get(pin)
            path = [f"{name}/{pin}"]
            seen = set()
            while True:
                if net is None or net in seen:
                    found.append(f"{' <- '.join(path)}: no driver")
                    break
                seen.add(net)
                driver, what = drivers.get(net, (None, None))
                if driver is None and what in SLEEP_PORTS:
                    break
                if driver is None:
                    found.append(f"{' <- '.join(path)} <- {net}: driven by "
                                 f"{'port ' + what if what else 'nothing'}, not SLEEP or SLEEP_B")
                    break
                if what not in ALWAYS_ON_BUFFERS:
                    found.append(f"{' <- '.join(path)} <- {net}: driven by {driver} ({what}), "
                                 f"which is not an always-on buffer")
                    break
                path.append(driver)
                net = inputs[driver]
    return found
