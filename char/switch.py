# Switch gate characterisation

from char import combinational, measure, ngspice
from char import cells as library

SLEW_NS = combinational.BASE_SLEWS[3]
FIRST_EDGE_NS = 0.2
WINDOW_NS = 5.0


def deck(cell, corner, netlist, ports, options, models):
    """One instance whose gate pin ramps up and down, every supply at its level."""
    pin = cell.inputs[0]
    ramp = measure.ramp_duration(SLEW_NS)
    rise = FIRST_EDGE_NS
    fall = rise + WINDOW_NS
    nodes = []
    for port in ports:
        if port == pin:
            nodes.append("gate")
        elif port in library.POWER_PINS:
            nodes.append("supply")
        elif port in library.GROUND_PINS:
            nodes.append("0")
        else:
            raise ValueError(f"{cell.name}: port {port} is neither its gate pin nor a supply")
    lines = [f"* {cell.name} gate characterisation at {corner.name}",
             f".lib \"{models}\" {corner.process}",
             f".include \"{netlist}\"",
             f".options {options}",
             f".options {combinational.ACCURACY_OPTIONS}",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}",
             f"X1 {' '.join(nodes)} {cell.name}",
             "Vsupply supply 0 {vdd}",
             f"Vgate gate 0 PWL(0 0 {rise}n 0 {rise + ramp:.6f}n {{vdd}} {fall}n {{vdd}} "
             f"{fall + ramp:.6f}n 0)",
             ".control",
             "set filetype=binary",
             "op",
             "write op.raw",
             f"tran 1p {fall + WINDOW_NS}n 0 {combinational.MAX_STEP_NS}n",
             "write tran.raw v(gate) i(vgate)",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", rise, fall


def characterise(cell, corner, netlist, ports, options, models, folder):
    """Gate pin capacitance of a switch, as charge over swing on each edge, in pF."""
    text, rise, fall = deck(cell, corner, netlist, ports, options, models)
    tran = ngspice.run(text, folder)["tran.raw"]
    time = tran["time"] * 1e9
    current = ngspice.current(tran, "vgate")
    charges = []
    for start in (rise, fall):
        charge = measure.integral(time, current, start, start + WINDOW_NS) * 1e-9
        charges.append(abs(charge) / corner.vdd * 1e12)
    return {}, {}, {cell.inputs[0]: tuple(charges)}
