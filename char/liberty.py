# Liberty writer

import numpy

from char import cells as library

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
    lines = [f"  cell (\"{cell.name}\") {{", f"    area : {number(area)};"]
    if cell.footprint:
        lines.append(f"    cell_footprint : \"{cell.footprint}\";")
    for key, value in cell.attributes.items():
        lines.append(f"    {key} : {value};")
    leak = result[1] if result else {}
    if leak:
        lines.append(f"    cell_leakage_power : {number(sum(leak.values()) / len(leak))};")
        for condition, value in leak.items():
            lines += ["    leakage_power () {", f"      value : {number(value)};",
                      f"      when : \"{condition}\";", "    }"]
    pins = [name for name in cell.pg_pins]
    for name in pins:
        lines += pg_pin(name, vdd)
    power, ground = cell.input_supplies

    # Inputs
    if result:
        tables, _, capacitance = result
        for pin in cell.inputs:
            rise, fall = capacitance[pin]
            lines += [f"    pin (\"{pin}\") {{", "      direction : \"input\";",
                      f"      capacitance : {number((rise + fall) / 2)};",
                      f"      rise_capacitance : {number(rise)};",
                      f"      fall_capacitance : {number(fall)};",
                      "      max_transition : 1.5;",
                      f"      related_power_pin : \"{power}\";",
                      f"      related_ground_pin : \"{ground}\";", "    }"]

        # Outputs
        for output in cell.outputs:
            arcs = [(pin, tables[(pin, output.name)]) for pin in cell.inputs
                    if (pin, output.name) in tables]
            loads = arcs[0][1].loads
            lines += [f"    pin (\"{output.name}\") {{", "      direction : \"output\";",
                      f"      function : \"{output.liberty}\";",
                      f"      max_capacitance : {number(max(loads))};",
                      f"      related_power_pin : \"{power}\";",
                      f"      related_ground_pin : \"{ground}\";",
                      f"      power_down_function : \"(!{power} + {ground})\";"]
            for pin, arc in arcs:
                template = f"table_{len(arc.slews)}x{len(arc.loads)}"
                lines += ["      timing () {", f"        related_pin : \"{pin}\";",
                          f"        timing_sense : \"{library.sense_of(cell, pin, output.name)}\";",
                          "        timing_type : \"combinational\";"]
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines.append(lut(kind, template, arc.slews, arc.loads, getattr(arc, kind), 8))
                lines.append("      }")
                lines += ["      internal_power () {", f"        related_pin : \"{pin}\";",
                          lut("rise_power", f"energy_{len(arc.slews)}x{len(arc.loads)}",
                              arc.slews, arc.loads, arc.rise_energy, 8),
                          lut("fall_power", f"energy_{len(arc.slews)}x{len(arc.loads)}",
                              arc.slews, arc.loads, arc.fall_energy, 8),
                          "      }"]
            lines.append("    }")
    lines.append("  }")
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
             f"library (\"{name}\") {{",
             "  technology (cmos);"]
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
    shapes = set()
    for _, _, result in entries:
        if result:
            for arc in result[0].values():
                shapes.add((len(arc.slews), len(arc.loads)))
    lines += templates(shapes)
    for cell, area, result in entries:
        lines += cell_text(cell, area, result, corner.vdd)
    lines.append("}")
    return "\n".join(lines) + "\n"
