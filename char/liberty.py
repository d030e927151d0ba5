# Liberty writer

import numpy

from char import cells as library
from char.sequential import PUSH_OUT

# Push-out of clock-to-Q that sets setup and hold, in percent
PUSH_OUT_PCT = PUSH_OUT * 100

HEADER_ATTRIBUTES = [
    ("delay_model", '"table_lookup"'),
    ("time_unit", '"1ns"'),
    ("voltage_unit", '"1V"'),
    ("current_unit", '"1mA"'),
    ("pulling_resistance_unit", '"1kohm"'),
    ("leakage_power_unit", '"1nW"'),
    ("input_threshold_pct_rise", "50"),
    ("input_threshold_pct_fall", "50"),
    ("output_threshold_pct_rise", "50"),
    ("output_threshold_pct_fall", "50"),
    ("slew_lower_threshold_pct_rise", "20"),
    ("slew_lower_threshold_pct_fall", "20"),
    ("slew_upper_threshold_pct_rise", "80"),
    ("slew_upper_threshold_pct_fall", "80"),
    ("slew_derate_from_library", "1"),
    ("default_max_transition", "1.5"),
    ("default_cell_leakage_power", "0"),
    ("default_fanout_load", "1"),
    ("default_inout_pin_cap", "0"),
    ("default_input_pin_cap", "0"),
    ("default_output_pin_cap", "0"),
    ("default_leakage_power_density", "0"),
]


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def values_block(matrix, indent):
    pad = " " * indent
    rows = [f"{pad}  {row(line)}" for line in numpy.asarray(matrix)]
    return f"{pad}values ( \\\n" + ", \\\n".join(rows) + " );"


def lut(kind, template, slews, loads, matrix, indent):
    pad = " " * indent
    return "\n".join([f"{pad}{kind} (\"{template}\") {{",
                      f"{pad}  index_1 ({row(slews)});",
                      f"{pad}  index_2 ({row(loads)});",
                      values_block(matrix, indent + 2),
                      f"{pad}}}"])


def pg_pin(name, vdd):
    kind = library.POWER_TYPES[name]
    lines = [f"    pg_pin (\"{name}\") {{", f"      pg_type : \"{kind}\";",
             f"      voltage_name : \"{name}\";"]
    if kind in ("nwell", "pwell"):
        lines.append("      physical_connection : \"device_layer\";")
    if name == "VPWR":
        lines.append("      related_bias_pin : \"VPB\";")
    if name == "VGND":
        lines.append("      related_bias_pin : \"VNB\";")
    lines.append("    }")
    return lines


def cell_text(cell, area, result, vdd):
    """Liberty group of one cell; `result` is None for a cell with no logic."""
    if cell.flip_flop and result:
        return flip_flop_text(cell, area, result, vdd)
    lines = cell_head(cell, area, result[1] if result else {}, vdd)
    power, ground = cell.input_supplies

    # Inputs
    if result:
        tables, leak, capacitance = result
        if not cell.inputs and len(leak) != 1:
            raise ValueError(f"{cell.name}: a cell without inputs needs the leakage of its one "
                             f"state, got {len(leak)}")
        for pin in cell.inputs:
            lines += input_pin(cell, pin, capacitance[pin])

        # Outputs; a tie cell's have no arcs and so no table to bound their load
        for output in cell.outputs:
            arcs = [(pin, tables[(pin, output.name)]) for pin in cell.inputs
                    if (pin, output.name) in tables]
            if cell.inputs and not arcs:
                raise ValueError(f"{cell.name}: output {output.name} has no arcs")
            lines += [f"    pin (\"{output.name}\") {{", "      direction : \"output\";",
                      f"      function : \"{output.liberty}\";"]
            if arcs:
                lines.append(f"      max_capacitance : {number(max(arcs[0][1].loads))};")
            lines += [f"      related_power_pin : \"{power}\";",
                      f"      related_ground_pin : \"{ground}\";",
                      f"      power_down_function : \"(!{power} + {ground})\";"]
            for pin, arc in arcs:
                lines += ["      timing () {", f"        related_pin : \"{pin}\";",
                          f"        timing_sense : \"{library.sense_of(cell, pin, output.name)}\";",
                          "        timing_type : \"combinational\";", *timing_tables(arc, 8),
                          "      }"]
                lines += ["      internal_power () {", f"        related_pin : \"{pin}\";",
                          *energy_tables(arc, 8), "      }"]
            lines.append("    }")
    lines.append("  }")
    return lines


def cell_head(cell, area, leak, vdd):
    """Area, footprint, attributes, leakage and pg pins, as every cell group opens."""
    lines = [f"  cell (\"{cell.name}\") {{", f"    area : {number(area)};"]
    if cell.footprint:
        lines.append(f"    cell_footprint : \"{cell.footprint}\";")
    for key, value in cell.attributes.items():
        lines.append(f"    {key} : {value};")
    if leak:
        lines.append(f"    cell_leakage_power : {number(sum(leak.values()) / len(leak))};")
        # Name each state; a cell without inputs has one, and cell_leakage_power is all of it
        for condition, value in leak.items():
            if not condition:
                continue
            lines += ["    leakage_power () {", f"      value : {number(value)};",
                      f"      when : \"{condition}\";", "    }"]
    for name in cell.pg_pins:
        lines += pg_pin(name, vdd)
    return lines


def input_pin(cell, pin, capacitance, extra=()):
    """An input pin with its capacitance, rails and any further lines."""
    rise, fall = capacitance
    power, ground = cell.supplies(pin)
    return [f"    pin (\"{pin}\") {{", "      direction : \"input\";",
            f"      capacitance : {number((rise + fall) / 2)};",
            f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};",
            "      max_transition : 1.5;",
            f"      related_power_pin : \"{power}\";",
            f"      related_ground_pin : \"{ground}\";", *extra, "    }"]


def constraint(kind, template, index, matrix, indent):
    """A constraint table over one or two slew indices."""
    pad = " " * indent
    lines = [f"{pad}{kind} (\"{template}\") {{"]
    for position, values in enumerate(index, 1):
        lines.append(f"{pad}  index_{position} ({row(values)});")
    matrix = numpy.asarray(matrix)
    if matrix.ndim == 1:
        lines.append(f"{pad}  values ({row(matrix)});")
    else:
        lines.append(values_block(matrix, indent + 2))
    return lines + [f"{pad}}}"]


def timing_tables(arc, indent):
    template = f"table_{len(arc.slews)}x{len(arc.loads)}"
    return [lut(kind, template, arc.slews, arc.loads, getattr(arc, kind), indent)
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]


def energy_tables(arc, indent):
    template = f"energy_{len(arc.slews)}x{len(arc.loads)}"
    return [lut("rise_power", template, arc.slews, arc.loads, arc.rise_energy, indent),
            lut("fall_power", template, arc.slews, arc.loads, arc.fall_energy, indent)]


def flip_flop_text(cell, area, result, vdd):
    """Liberty group of a flip-flop whose output a forcing pin can override."""
    flop = cell.flip_flop
    output = cell.outputs[0]
    slews = list(result.constraint_slews)
    grid = f"constraint_{len(slews)}x{len(slews)}"
    lines = cell_head(cell, area, result.leakage, vdd)
    lines += [f"    ff (\"{flop.state[0]}\", \"{flop.state[1]}\") {{",
              f"      next_state : \"{flop.next_state}\";",
              f"      clocked_on : \"{flop.clock}\";", "    }"]

    # Write the data pin with its setup, hold and energy
    checks = []
    for kind, tables in (("setup_rising", result.setup), ("hold_rising", result.hold)):
        checks += ["      timing () {", f"        related_pin : \"{flop.clock}\";",
                   f"        timing_type : \"{kind}\";",
                   f"        violation_delay_degrade_pct : {number(PUSH_OUT_PCT)};"]
        for edge in ("rise", "fall"):
            checks += constraint(f"{edge}_constraint", grid, (slews, slews), tables[edge], 8)
        checks.append("      }")
    checks += pin_power(result.power, flop.data)
    lines += input_pin(cell, flop.data, result.capacitance[flop.data], checks)

    # Write the clock pin with its pulse widths and energy
    pulse = ["      clock : true;", "      timing () {", f"        related_pin : \"{flop.clock}\";",
             "        timing_type : \"min_pulse_width\";"]
    for edge in ("rise", "fall"):
        pulse += constraint(f"{edge}_constraint", f"pulse_{len(slews)}", (slews,),
                            result.pulse[edge], 8)
    pulse.append("      }")
    pulse += pin_power(result.power, flop.clock)
    lines += input_pin(cell, flop.clock, result.capacitance[flop.clock], pulse)
    lines += input_pin(cell, flop.forcing, result.capacitance[flop.forcing])

    # Write the output with its clock and forcing arcs
    power, ground = cell.supplies(output.name)
    lines += [f"    pin (\"{output.name}\") {{", "      direction : \"output\";",
              f"      function : \"{output.liberty}\";",
              f"      max_capacitance : {number(max(result.clock.loads))};",
              f"      related_power_pin : \"{power}\";",
              f"      related_ground_pin : \"{ground}\";",
              f"      power_down_function : \"(!{power} + {ground})\";"]
    for pin, arc, sense, kind in ((flop.clock, result.clock, "non_unate", "rising_edge"),
                                  (flop.forcing, result.forcing,
                                   "positive_unate" if flop.forced else "negative_unate",
                                   "combinational")):
        lines += ["      timing () {", f"        related_pin : \"{pin}\";",
                  f"        timing_sense : \"{sense}\";", f"        timing_type : \"{kind}\";",
                  *timing_tables(arc, 8), "      }"]
        lines += ["      internal_power () {", f"        related_pin : \"{pin}\";",
                  *energy_tables(arc, 8), "      }"]
    lines += ["    }", "  }"]
    return lines


def pin_power(power, pin):
    """Internal energy groups of an input pin, one for each condition.

    `power` maps (pin, condition) to the pin's energies over its own slew.
    """
    lines = []
    for (name, condition), energy in power.items():
        if name != pin:
            continue
        lines += ["      internal_power () {", f"        when : \"{condition}\";"]
        for direction, values in (("rise", energy.rise), ("fall", energy.fall)):
            lines += constraint(f"{direction}_power", f"energy_{len(energy.slews)}",
                                (energy.slews,), values, 8)
        lines.append("      }")
    return lines


def energy_templates(sizes):
    lines = []
    for size in sorted(sizes):
        lines += [f"  power_lut_template (\"energy_{size}\") {{",
                  "    variable_1 : input_transition_time;", "  }"]
    return lines


def constraint_templates(sizes):
    lines = []
    for size in sorted(sizes):
        lines += [f"  lu_table_template (\"constraint_{size}x{size}\") {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;", "  }",
                  f"  lu_table_template (\"pulse_{size}\") {{",
                  "    variable_1 : related_pin_transition;", "  }"]
    return lines


def templates(shapes):
    lines = []
    for rows, columns in sorted(shapes):
        lines += [f"  lu_table_template (\"table_{rows}x{columns}\") {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", "  }",
                  f"  power_lut_template (\"energy_{rows}x{columns}\") {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;", "  }"]
    return lines


def library_text(name, corner, entries, generator):
    """Whole Liberty library; `entries` is a list of (cell, area, result or None)."""
    condition = f"{corner.name}_{int(round(corner.temp))}C_{str(corner.vdd).replace('.', 'v')}"
    lines = [f"/* Generated by {generator}; do not edit. */",
             f"/* Setup and hold are the offsets at which clock-to-Q exceeds its long-setup or "
             f"long-hold value by {number(PUSH_OUT_PCT)}% (violation_delay_degrade_pct). */",
             f"library (\"{name}\") {{",
             "  technology (cmos);",
             "  define (violation_delay_degrade_pct, timing, float);"]
    lines += [f"  {key} : {value};" for key, value in HEADER_ATTRIBUTES]
    lines += ["  capacitive_load_unit (1, pf);",
              "  nom_process : 1;", f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};",
              f"  operating_conditions (\"{condition}\") {{",
              "    process : 1;", f"    temperature : {number(corner.temp)};",
              f"    voltage : {number(corner.vdd)};", "  }",
              f"  default_operating_conditions : \"{condition}\";"]
    for pin in ("VPWR", "KAPWR", "VPB"):
        lines.append(f"  voltage_map (\"{pin}\", {number(corner.vdd)});")
    for pin in ("VGND", "KAGND", "VNB"):
        lines.append(f"  voltage_map (\"{pin}\", 0);")

    # Map the virtual rails only where a cell has them
    used = {pin for cell, _, _ in entries for pin in cell.pg_pins}
    for pin, volts in (("VDDV", corner.vdd), ("VSSV", 0)):
        if pin in used:
            lines.append(f"  voltage_map (\"{pin}\", {number(volts)});")
    shapes, sizes, energies = set(), set(), set()
    for cell, _, result in entries:
        if result and cell.flip_flop:
            shapes |= {(len(arc.slews), len(arc.loads)) for arc in (result.clock, result.forcing)}
            sizes.add(len(result.constraint_slews))
            energies |= {len(energy.slews) for energy in result.power.values()}
        elif result:
            for arc in result[0].values():
                shapes.add((len(arc.slews), len(arc.loads)))
    lines += templates(shapes)
    lines += energy_templates(energies)
    lines += constraint_templates(sizes)
    for cell, area, result in entries:
        lines += cell_text(cell, area, result, corner.vdd)
    lines.append("}")
    return "\n".join(lines) + "\n"
