# Verilog model writer

import argparse
from pathlib import Path

from char import cells as library
from char import kit_comparison as comparison
from char import liberty_reader

ROOT = Path(__file__).resolve().parent.parent
DELAY_CORNER = "tt"


def delays(cell, liberty):
    """Rise and fall delay in ns of each arc, read from the Liberty file.

    Each delay is taken at the kit comparison's point: 50 ps input slew and a
    load of four of the arc's input pin.
    """
    _, _, group, known = liberty_reader.cell_group(liberty, cell.name)
    where = f"{Path(liberty).name} cell {cell.name}"
    found = {}
    for output in cell.outputs:
        pin = pin_group(group, output.name, where)
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            source = pin_group(group, related, where)
            load = comparison.LOAD_INPUTS * liberty_reader.number(
                liberty_reader.attribute(source, "capacitance", where), where)
            found[(related, output.name)] = tuple(
                liberty_reader.table(only(timing.children(name), name, where), where,
                                     known).at(comparison.INPUT_SLEW, load)
                for name in ("cell_rise", "cell_fall"))
    missing = [(pin, output.name) for output in cell.outputs for pin in cell.inputs
               if (pin, output.name) not in found and library.reaches(cell, pin, output.name)]
    if missing:
        raise liberty_reader.LibertyError(f"{where}: no timing arc for "
                                          f"{', '.join(f'{a} to {b}' for a, b in missing)}")
    return found


def only(groups, what, where):
    if len(groups) != 1:
        raise liberty_reader.LibertyError(f"{where}: {len(groups)} {what} where the model "
                                          "needs one")
    return groups[0]


def pin_group(group, name, where):
    return only([pin for pin in group.children("pin") if pin.name == name], f"pins {name}", where)


def timing_group(pin, related, kind, where):
    """The timing group of a pin for one related pin and timing type."""
    return only([timing for timing in pin.children("timing")
                 if timing.attributes.get("related_pin") == related
                 and timing.attributes.get("timing_type") == kind],
                f"{kind} timing groups from {related}", f"{where} pin {pin.name}")


def flip_flop_figures(cell, liberty):
    """Delays, setup, hold and pulse widths in ns of a flip-flop, read from the Liberty file.

    Delays are taken at the kit comparison's input slew and a load of four D
    inputs; setup and hold of each D edge with D and CLK at that slew; pulse
    widths at that CLK slew.
    """
    flop = cell.flip_flop
    _, _, group, known = liberty_reader.cell_group(liberty, cell.name)
    where = f"{Path(liberty).name} cell {cell.name}"
    slew = comparison.INPUT_SLEW
    data = pin_group(group, flop.data, where)
    load = comparison.LOAD_INPUTS * liberty_reader.number(
        liberty_reader.attribute(data, "capacitance", where), where)
    output = pin_group(group, cell.outputs[0].name, where)

    # Read the clock and forcing delays
    delays = {}
    for pin, kind in ((flop.clock, "rising_edge"), (flop.forcing, "combinational")):
        timing = timing_group(output, pin, kind, where)
        delays[pin] = tuple(liberty_reader.table(only(timing.children(name), name, where), where,
                                                 known).at(slew, load)
                            for name in ("cell_rise", "cell_fall"))

    # Read the constraints of each D edge and each pulse
    limits = {}
    for kind in ("setup_rising", "hold_rising"):
        timing = timing_group(data, flop.clock, kind, where)
        limits[kind] = {edge: liberty_reader.constraint(
            only(timing.children(f"{edge}_constraint"), f"{edge}_constraint", where), where,
            known).at(slew, slew) for edge in ("rise", "fall")}
    timing = timing_group(pin_group(group, flop.clock, where), flop.clock, "min_pulse_width", where)
    limits["min_pulse_width"] = {edge: liberty_reader.constraint(
        only(timing.children(f"{edge}_constraint"), f"{edge}_constraint", where), where,
        known).at(slew) for edge in ("rise", "fall")}
    return delays, limits


def flip_flop_specify(cell, liberty):
    """The specify block of a flip-flop, every figure from the Liberty file."""
    flop = cell.flip_flop
    output = cell.outputs[0].name
    delays, limits = flip_flop_figures(cell, liberty)
    clock_rise, clock_fall = delays[flop.clock]
    forcing_rise, forcing_fall = delays[flop.forcing]
    setup, hold, width = (limits[kind] for kind in ("setup_rising", "hold_rising",
                                                    "min_pulse_width"))
    return ["  specify",
            f"    (posedge {flop.clock} => ({output} +: {flop.data})) = "
            f"({clock_rise:.4f}, {clock_fall:.4f});",
            f"    ({flop.forcing} => {output}) = ({forcing_rise:.4f}, {forcing_fall:.4f});",
            f"    $setup(posedge {flop.data}, posedge {flop.clock}, {setup['rise']:.4f});",
            f"    $setup(negedge {flop.data}, posedge {flop.clock}, {setup['fall']:.4f});",
            f"    $hold(posedge {flop.clock}, posedge {flop.data}, {hold['rise']:.4f});",
            f"    $hold(posedge {flop.clock}, negedge {flop.data}, {hold['fall']:.4f});",
            f"    $width(posedge {flop.clock}, {width['rise']:.4f});",
            f"    $width(negedge {flop.clock}, {width['fall']:.4f});",
            "  endspecify"]


def model(cell, liberty=None):
    """Text of the cell's Verilog model."""
    # Name the Liberty file only where delays come from it; a tie cell has none
    source = f" from the {DELAY_CORNER} Liberty file" if liberty and cell.inputs else ""
    lines = [f"// {cell.name} model, generated by char/verilog.py{source}; do not edit",
             "",
             "`timescale 1ns / 1ps",
             "",
             f"module {cell.name} ("]
    signals = [f"    input  {name}" for name in cell.inputs]
    signals += [f"    output {output.name}" for output in cell.outputs]
    supplies = [f"    inout  {name}" for name in cell.pg_pins]
    if signals:
        lines.append(",\n".join(signals))
        lines += ["`ifdef USE_POWER_PINS", "    ,", ",\n".join(supplies), "`endif"]
    else:
        lines += ["`ifdef USE_POWER_PINS", ",\n".join(supplies), "`endif"]
    lines += [");", ""]

    # Store on the clock's rising edge
    if cell.flip_flop:
        state = cell.flip_flop.state[0].lower()
        lines += [f"  reg {state};", "",
                  f"  always @(posedge {cell.flip_flop.clock}) {state} <= "
                  f"{cell.flip_flop.next_state};"]
    for output in cell.outputs:
        lines.append(f"  assign {output.name} = {output.verilog};")
    if liberty and cell.flip_flop:
        lines += ["", *flip_flop_specify(cell, liberty)]
    elif liberty and cell.inputs and cell.outputs:
        lines += ["", "  specify"]
        for (pin, output), (rise, fall) in delays(cell, liberty).items():
            lines.append(f"    ({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    if cell.outputs:
        lines.append("")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write Verilog models with delays from Liberty")
    parser.add_argument("--cells", nargs="+", default=list(library.CELLS))
    parser.add_argument("--lib", default=str(ROOT / "lib" / f"zpg12_{DELAY_CORNER}.lib"))
    parser.add_argument("--out", default=str(ROOT / "cells"))
    args = parser.parse_args()
    for name in args.cells:
        cell = library.cell(name)
        liberty = None if cell.physical else Path(args.lib).resolve()
        path = Path(args.out) / name / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(model(cell, liberty))
        print(f"verilog: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
