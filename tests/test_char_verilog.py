# Verilog model tests for gates with several inputs

import numpy
import pytest

from char import cells, config, liberty, liberty_reader, verilog
from char.combinational import Tables

TT = config.Corner(name="tt", process="tt", vdd=1.8, temp=25.0, lib="lib/zpg12_tt.lib")
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.01, 0.05]


def plane(offset):
    """Delays that grow with slew and load, shifted by a known offset in ns."""
    grid = numpy.array([[offset + slew + 2 * load for load in LOADS] for slew in SLEWS])
    return Tables(SLEWS, LOADS, grid, grid + 0.01, 0.5 * grid, 0.4 * grid, 0 * grid, 0 * grid)


def write(folder, cell, offsets, capacitance):
    tables = {(pin, "Y"): plane(offset) for pin, offset in offsets.items()}
    leak = {cells.when(state): 0.001 for state in cells.states(cell.inputs)}
    text = liberty.library_text("zpg12_tt", TT, [(cell, 5.6304, (tables, leak, capacitance))],
                                "tests/test_char_verilog.py")
    path = folder / "nand.lib"
    path.write_text(text)
    return path


def expected(offset, capacitance):
    load = 4 * capacitance
    return offset + 0.05 + 2 * load


def test_each_arc_of_a_nand_takes_its_own_pin_and_load(tmp_path):
    cell = cells.cell("zpg_nand2_1")
    path = write(tmp_path, cell, {"A": 0.1, "B": 0.3}, {"A": (0.002, 0.002), "B": (0.004, 0.004)})
    found = verilog.delays(cell, path)
    print(f"nand delays: {found}")
    assert found[("A", "Y")][0] == pytest.approx(expected(0.1, 0.002), abs=1e-9)
    assert found[("B", "Y")][0] == pytest.approx(expected(0.3, 0.004), abs=1e-9)
    assert found[("A", "Y")][1] == pytest.approx(expected(0.1, 0.002) + 0.01, abs=1e-9)
    text = verilog.model(cell, path)
    assert "(A => Y) = (" in text and "(B => Y) = (" in text


def test_a_missing_arc_fails(tmp_path):
    cell = cells.cell("zpg_nor2_1")
    path = write(tmp_path, cell, {"A": 0.1}, {"A": (0.002, 0.002), "B": (0.002, 0.002)})
    with pytest.raises(liberty_reader.LibertyError, match="no timing arc for B to Y"):
        verilog.delays(cell, path)


def test_a_cell_without_inputs_has_no_specify_block():
    text = verilog.model(cells.cell("zpg_conb_1"))
    print(text)
    assert "specify" not in text and "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
