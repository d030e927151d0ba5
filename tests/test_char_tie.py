# Tie cell characterisation tests

from pathlib import Path

import numpy
import pytest

from char import cells, combinational, config, liberty, ngspice, verilog
from char.combinational import TIE_RESOLUTION_NW, Tables
from char.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "char"
TT = config.Corner(name="tt", process="tt", vdd=1.8, temp=25.0, lib="lib/zpg12_tt.lib")
TIE = cells.cell("zpg_conb_1")
PORTS = ["HI", "LO", "VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"]


def group(text, name):
    """The text of one cell group of a Liberty library."""
    start = text.index(f"cell (\"{name}\")")
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise AssertionError(f"cell {name} is not closed")


def pin_group(text, name):
    start = text.index(f"pin (\"{name}\")")
    return text[start:text.index("}", start) + 1]


# Liberty group
def test_tie_group_holds_area_leakage_pg_pins_and_constant_outputs():
    text = liberty.library_text("zpg12_tt", TT, [(TIE, 5.6304, ({}, {"": 0.0}, {}))],
                                "tests/test_char_tie.py")
    cell = group(text, "zpg_conb_1")
    print(cell)
    assert "area : 5.6304;" in cell
    assert "cell_leakage_power : 0;" in cell
    for name in TIE.pg_pins:
        assert f"pg_pin (\"{name}\")" in cell
    for name, function in (("HI", "1"), ("LO", "0")):
        pin = pin_group(cell, name)
        assert "direction : \"output\";" in pin
        assert f"function : \"{function}\";" in pin
        assert "related_power_pin : \"KAPWR\";" in pin
        assert "related_ground_pin : \"KAGND\";" in pin
    for absent in ("timing", "internal_power", "leakage_power (", "when", "max_capacitance",
                   "direction : \"input\""):
        assert absent not in cell


def test_tie_group_without_leakage_fails():
    with pytest.raises(ValueError, match="zpg_conb_1: a cell without inputs needs the leakage "
                                         "of its one state, got 0"):
        liberty.library_text("zpg12_tt", TT, [(TIE, 5.6304, ({}, {}, {}))], "test")


def test_tie_group_with_two_leakage_states_fails():
    with pytest.raises(ValueError, match="got 2"):
        liberty.library_text("zpg12_tt", TT, [(TIE, 5.6304, ({}, {"": 0.0, "A": 1.0}, {}))],
                             "test")


def test_output_without_arcs_of_a_cell_with_inputs_fails():
    leak = {"!A": 0.001, "A": 0.001}
    with pytest.raises(ValueError, match="zpg_inv_1: output Y has no arcs"):
        liberty.library_text("zpg12_tt", TT, [(cells.cell("zpg_inv_1"), 1.38, ({}, leak,
                                                                              {"A": (1, 1)}))],
                             "test")


def test_inverter_group_keeps_its_load_limit_and_state_names():
    grid = numpy.ones((2, 2))
    arc = Tables([0.01, 0.1], [0.001, 0.01], grid, grid, grid, grid, grid, grid)
    leak = {"!A": 0.002, "A": 0.003}
    text = liberty.library_text("zpg12_tt", TT, [(cells.cell("zpg_inv_1"), 1.38,
                                                  ({("A", "Y"): arc}, leak, {"A": (0.002, 0.002)}))],
                                "test")
    cell = group(text, "zpg_inv_1")
    assert "max_capacitance : 0.01;" in pin_group(cell, "Y")
    assert "when : \"!A\";" in cell and "when : \"A\";" in cell


# Leakage of the one state
@pytest.mark.parametrize("share", [0.99, -0.99])
def test_leakage_inside_the_resolution_reads_zero(share):
    assert combinational.tie_leakage({"": share * TIE_RESOLUTION_NW}, "tie") == {"": 0.0}


def test_leakage_just_past_the_resolution_is_kept():
    value = 1.01 * TIE_RESOLUTION_NW
    assert combinational.tie_leakage({"": value}, "tie") == {"": value}


def test_negative_leakage_just_past_the_resolution_fails():
    with pytest.raises(ValueError, match="tie: the supplies take back"):
        combinational.tie_leakage({"": -1.01 * TIE_RESOLUTION_NW}, "tie")


@pytest.mark.parametrize("leak", [{}, {"": 0.0, "A": 0.0}])
def test_leakage_of_other_than_one_state_fails(leak):
    with pytest.raises(ValueError, match=f"tie: a tie cell has one state, got {len(leak)}"):
        combinational.tie_leakage(leak, "tie")


def test_cell_with_inputs_is_no_tie():
    with pytest.raises(ValueError, match="zpg_inv_1: a tie cell has outputs and no inputs"):
        combinational.characterise_tie(cells.cell("zpg_inv_1"), TT, "none", [], "", "none",
                                       "none")


def test_tie_deck_has_one_instance_and_no_transient():
    text, statics = combinational.tie_deck(TIE, TT, "tie.spice", PORTS, "gmin=1e-15",
                                           "models.lib")
    print(text)
    assert statics == [{}]
    assert "Xs0 open_s0_HI open_s0_LO sup_s0 0 sup_s0 0 sup_s0 0 zpg_conb_1" in text
    assert "\nop\n" in text and "tran" not in text


# ngspice runs of resistor ties with an empty model library
def run_tie(tmp_path, netlist):
    print(f"characterising {netlist} ...")
    return combinational.characterise(TIE, TT, (CASES / netlist).resolve(), PORTS, "gmin=1e-15",
                                      (CASES / "tie_models.lib").resolve(), tmp_path)


def test_resistor_tie_leaks_nothing(tmp_path):
    tables, leak, capacitance = run_tie(tmp_path, "tie_resistors.spice")
    print(f"leakage {leak}")
    assert tables == {} and capacitance == {} and leak == {"": 0.0}


def test_leaky_tie_gives_its_leakage(tmp_path):
    _, leak, _ = run_tie(tmp_path, "tie_leaky.spice")
    print(f"leakage {leak}")
    assert leak[""] == pytest.approx(1.8 ** 2 / 1e9 * 1e9, rel=1e-6)


def test_tie_whose_supply_takes_current_back_fails(tmp_path):
    with pytest.raises(ValueError, match="zpg_conb_1: the supplies take back 1.8 nW"):
        run_tie(tmp_path, "tie_backwards.spice")


def test_tie_without_its_subcircuit_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_tie(tmp_path, "netlist_without_subckt.spice")


# The drawn tie cell with the kit's models, as signoff extract writes it
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_drawn_tie_holds_its_levels_and_leaks_only_rounding(tmp_path, name):
    corner = config.corner(name)
    netlist = config.extracted_netlist("zpg_conb_1").resolve()
    text, statics = combinational.tie_deck(TIE, corner, netlist,
                                           config.subckt_ports(netlist, "zpg_conb_1"),
                                           config.spice_options(), config.model_library())
    print(f"simulating the drawn zpg_conb_1 at {name} ...")
    op = ngspice.run(text, tmp_path, raws=("op.raw",))["op.raw"]
    raw = combinational.leakage(op, statics, corner.vdd)[""]
    high = float(ngspice.voltage(op, "open_s0_hi")[0])
    low = float(ngspice.voltage(op, "open_s0_lo")[0])
    print(f"leakage {raw:.3g} nW, HI {high:.6f} V, LO {low:.3g} V")
    assert abs(raw) < TIE_RESOLUTION_NW / 100
    assert high == pytest.approx(corner.vdd, abs=1e-6) and abs(low) < 1e-6


# Verilog model
def test_tie_model_from_liberty_has_constant_outputs_and_no_delays(tmp_path):
    path = tmp_path / "tie.lib"
    path.write_text(liberty.library_text("zpg12_tt", TT, [(TIE, 5.6304, ({}, {"": 0.0}, {}))],
                                         "test"))
    text = verilog.model(TIE, path)
    print(text)
    assert text.startswith("// zpg_conb_1 model, generated by char/verilog.py; do not edit")
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
    assert "specify" not in text and "input" not in text
