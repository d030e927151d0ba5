# Kit comparison tests

from pathlib import Path

import numpy
import pytest

from char import config, kit_bench, kit_comparison, liberty_figures
from char.kit_bench import BenchError, Gate, Pair
from char.kit_comparison import (Absent, ComparisonError, FlipFlopLiberty, Picked, Row,
                                 flip_flop_rows, greatest, inverter_rows, load_of_inputs, ratio)
from char.liberty_figures import CycleEnergy, Inverter, evaluate
from char.liberty_reader import LibertyError, read_library

CASES = Path(__file__).parent / "cases" / "kit_comparison"
CYCLE = CASES / "cycle.lib"
GATES_LIB = CASES / "gates.lib"
VDD = 1.8

NAND = Gate("zpg_nand2_1", "sky130_fd_sc_hd__nand2_1")
NOR = Gate("zpg_nor2_1", "sky130_fd_sc_hd__nor2_1")
BUFFER = Gate("zpg_buf_1", "sky130_fd_sc_hd__buf_1")
ALWAYS_ON = Gate("zpg_bufao_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_1")
TIE = Gate("zpg_conb_1", "sky130_fd_sc_hd__conb_1")
NOKIT = Gate("zpg_nand2_1", "nokit_nand2_1")

# Planes a + b * slew + c * load that the tables of linear.lib were written from
PLANES = {"cell_rise": (0.02, 0.5, 4.0), "cell_fall": (0.01, 0.25, 2.0),
          "rise_transition": (0.03, 0.1, 6.0), "fall_transition": (0.02, 0.1, 3.0),
          "rise_power": (0.005, 0.001, 0.01), "fall_power": (-0.001, 0.002, -0.01)}


def linear(cell="linear_inv_1"):
    return read_library(CASES / "linear.lib", cell).cell


def garbled(cell):
    return read_library(CASES / "garbled.lib", cell)


# Liberty tables
@pytest.mark.parametrize("kind", PLANES)
def test_bilinear_is_exact_on_linear_table(kind):
    first, slope, load_slope = PLANES[kind]
    for slew, load in ((0.05, 0.008), (0.01, 0.001), (1.0, 0.1), (0.3, 0.04)):
        value = linear().tables[kind].at(slew, load)
        assert value == pytest.approx(first + slope * slew + load_slope * load, rel=1e-12, abs=1e-15)


# Points just past each end of each index, with the index the failure names
PAST_END = [("slew-below-index_1", 0.01 * (1 - 1e-6), 0.01, "index_1 (input slew)"),
            ("slew-above-index_1", 1.0 * (1 + 1e-6), 0.01, "index_1 (input slew)"),
            ("load-below-index_2", 0.1, 0.001 * (1 - 1e-6), "index_2 (load)"),
            ("load-above-index_2", 0.1, 0.1 * (1 + 1e-6), "index_2 (load)")]


@pytest.mark.parametrize("slew, load, index", [case[1:] for case in PAST_END],
                         ids=[case[0] for case in PAST_END])
def test_point_past_index_end_fails(slew, load, index):
    with pytest.raises(LibertyError, match=r"lies outside " + index.replace("(", r"\(").replace(")", r"\)")):
        linear().tables["cell_rise"].at(slew, load)


def test_point_on_index_ends_passes():
    table = linear().tables["cell_rise"]
    assert table.at(0.01, 0.001) == pytest.approx(0.029)
    assert table.at(1.0, 0.1) == pytest.approx(0.92)


# Cells of garbled.lib, each broken in one way, with text the failure must hold
GARBLED = [("wrong_rows", "values has 2 rows, index_1 has 3 points"),
           ("wrong_columns", "values row 2 has 2 values, index_2 has 3 points"),
           ("not_a_number", "'0.1x' is not a number"),
           ("not_finite", "'nan' is not a finite number"),
           ("missing_table", "has no cell_fall table"),
           ("swapped_axes", "the comparison needs input slew, then load"),
           ("no_leakage", "no cell_leakage_power")]


@pytest.mark.parametrize("cell, text", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_cell_fails(cell, text):
    with pytest.raises(LibertyError, match=text.replace("(", r"\(")):
        garbled(cell)


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="linear.lib: no cell nokit_inv_1"):
        linear("nokit_inv_1")


def test_missing_file_fails():
    with pytest.raises(LibertyError, match="no Liberty file .*nokit.lib"):
        read_library(CASES / "nokit.lib", "linear_inv_1")


def test_truncated_file_fails():
    with pytest.raises(LibertyError, match="not closed before the end of the file"):
        read_library(CASES / "truncated.lib", "linear_inv_1")


def test_other_time_unit_fails():
    with pytest.raises(LibertyError, match="time_unit is 1ps; the comparison needs 1ns"):
        read_library(CASES / "picoseconds.lib", "linear_inv_1")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LibertyError, match="PDK_ROOT is not set"):
        kit_comparison.kit_path("tt")


def test_corner_without_kit_file_fails():
    with pytest.raises(LibertyError, match="no kit Liberty file for corner nokit"):
        kit_comparison.kit_path("nokit")


def test_cell_name_is_not_taken_for_a_longer_one():
    # Read linear_inv_1, which follows linear_inv_12 in the file
    cell = linear()
    assert (cell.name, cell.area, cell.capacitance) == ("linear_inv_1", 2.5, 0.002)
    assert cell.state_leakage == {"A": 0.004, "!A": 0.002}
    assert cell.leakage == 0.003


def test_load_of_inputs_is_four_own_inputs():
    assert load_of_inputs(linear()) == pytest.approx(4 * 0.002)
    assert load_of_inputs(linear("linear_inv_12")) == pytest.approx(4 * 0.004)


# When conditions
STATE = {"A": True, "B": False, "C": True}
WHEN = [("A", True), ("!A", False), ("B", False), ("!!B", False), ("A & B", False),
        ("A&C", True), ("A | B", True), ("B | B", False), ("B | A & C", True),
        ("(B | A) & !C", False), ("!(A & B)", True), ("  A  &  ( B | C )  ", True),
        ("B & A | C", True), ("B & (A | C)", False)]


@pytest.mark.parametrize("text, value", WHEN, ids=[case[0] for case in WHEN])
def test_when_evaluates(text, value):
    assert evaluate(text, STATE) is value


UNPARSABLE = [("A &", "ends where a pin"), ("& A", "'&' where a pin belongs"),
              ("A B", "'B' after a whole condition"), ("(A", "unclosed"),
              ("A)", "'\\)' after a whole condition"), ("A ^ B", "cannot read"),
              ("A + B", "cannot read"), ("", "is empty"), ("A'", "cannot read"),
              ("A & D", "names pin D")]


@pytest.mark.parametrize("text, message", UNPARSABLE,
                         ids=[case[0] or "empty" for case in UNPARSABLE])
def test_unparsable_when_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        evaluate(text, STATE)


# Liberty leakage by state
def test_leakage_is_the_one_state_that_holds():
    flop = liberty_figures.read_flip_flop(CYCLE, "cycle_dff_1")
    states = {"low": {"CLK": False, "D": False, "Q": False, "SLEEP": False},
              "clock high": {"CLK": True, "D": False, "Q": True, "SLEEP": False},
              "asleep": {"CLK": False, "D": False, "Q": False, "SLEEP": True}}
    assert liberty_figures.flip_flop_leakage(flop, states) == {
        "low": 0.011, "clock high": 0.013, "asleep": 0.02}


@pytest.mark.parametrize("cell, state, count", [
    ("two_leakage_dff_1", {"CLK": False, "D": False, "Q": False, "SLEEP": False}, 2),
    ("cycle_dff_1", {"CLK": False, "D": True, "Q": False, "SLEEP": False}, 0)],
    ids=["two-hold", "none-holds"])
def test_leakage_state_that_is_not_one_group_fails(cell, state, count):
    flop = liberty_figures.read_flip_flop(CYCLE, cell)
    with pytest.raises(LibertyError, match=f"{count} leakage_power groups hold"):
        liberty_figures.flip_flop_leakage(flop, {"state": state})


# Liberty energy a cycle, against hand values
#
# cycle_dff_1 at 50 ps and 0.006 pF, VDD 2.0 V, SLEEP low: D's `!CLK` group
# gives 0.002 (rise) and 0.005 (fall); CLK's `!D & !SLEEP & !Q` 0.011 and
# 0.021, `D & !SLEEP & Q` 0.031 and 0.041, and the group without `when`
# 0.0005 and 0.0007 on every edge; Q's arc from CLK 0.057 (rise) and 0.027
# (fall); the load's C V squared 0.024.
#   held low:  0.011 + 0.0005 + 0.021 + 0.0007 = 0.0332
#   held high: 0.031 + 0.0005 + 0.041 + 0.0007 = 0.0732
#   Q rise:    0.002 + 0.0005 + 0.057 + (0.041 + 0.0007) + 0.024 = 0.1252
#   Q fall:    0.005 + 0.0005 + 0.027 + (0.021 + 0.0007) = 0.0542
HAND = {"held_low": 0.0332, "held_high": 0.0732, "q_rise": 0.1252, "q_fall": 0.0542}


def test_cycle_energy_matches_the_hand_values():
    energy = liberty_figures.cycle_energy(CYCLE, "cycle_dff_1", 0.05, 0.006, {"SLEEP": False})
    assert energy.cycles == pytest.approx(HAND, abs=1e-12)
    assert energy.held == pytest.approx((0.0332 + 0.0732) / 2, abs=1e-12)
    assert energy.toggling == pytest.approx((0.1252 + 0.0542) / 2, abs=1e-12)


def test_cycle_energy_without_pin_power_counts_q_and_the_load():
    # No D or CLK groups: held reads 0, toggling (0.057 + 0.024 + 0.027) / 2
    energy = liberty_figures.cycle_energy(CYCLE, "bare_dff_1", 0.05, 0.006, {"SLEEP": False})
    assert energy.held == 0.0
    assert energy.toggling == pytest.approx(0.054, abs=1e-12)


@pytest.mark.parametrize("cell, held, message", [
    ("cycle_dff_1", {}, "names pin SLEEP"),
    ("garbled_when_dff_1", {"SLEEP": False}, "'&' where a pin belongs"),
    ("unknown_pin_dff_1", {"SLEEP": False}, "names pin SCAN"),
    ("short_values_dff_1", {"SLEEP": False}, "values has 1 points, index_1 has 2"),
    ("swapped_template_dff_1", {"SLEEP": False}, "needs input_transition_time alone"),
    ("nokit_dff_1", {"SLEEP": False}, "no cell nokit_dff_1")],
    ids=["held-pin-missing", "garbled-when", "unknown-pin", "short-values", "swapped-template",
         "missing-cell"])
def test_cycle_energy_of_a_broken_cell_fails(cell, held, message):
    with pytest.raises(LibertyError, match=message):
        liberty_figures.cycle_energy(CYCLE, cell, 0.05, 0.006, held)


@pytest.mark.parametrize("slew, load, message", [
    (0.09 * (1 + 1e-6), 0.006, "lies outside index_1"),
    (0.05, 0.011 * (1 + 1e-6), r"lies outside index_2 \(load\)")],
    ids=["slew-just-past", "load-just-past"])
def test_cycle_energy_past_a_table_fails(slew, load, message):
    with pytest.raises(LibertyError, match=message):
        liberty_figures.cycle_energy(CYCLE, "cycle_dff_1", slew, load, {"SLEEP": False})


def test_operating_voltage_is_the_default_conditions():
    assert liberty_figures.operating_voltage(CYCLE) == 2.0
    assert liberty_figures.operating_voltage(CASES / "linear.lib") == 1.5
    with pytest.raises(LibertyError, match="no default_operating_conditions"):
        liberty_figures.operating_voltage(CASES / "garbled.lib")


def test_inverter_liberty_figures_at_one_point():
    # Planes of linear.lib at 50 ps and 0.008 pF; VDD 1.5 V
    slew, load = 0.05, 0.008
    view = liberty_figures.inverter_figures(CASES / "linear.lib", "linear_inv_12", slew, load,
                                            kit_bench.INVERTER_STATES)

    def plane(kind):
        first, slope, load_slope = PLANES[kind]
        return first + slope * slew + load_slope * load

    assert view.delay_rise == pytest.approx(plane("cell_rise"))
    assert view.transition_fall == pytest.approx(plane("fall_transition"))
    internal = plane("rise_power") + plane("fall_power")
    assert view.internal == pytest.approx(internal)
    assert view.energy == pytest.approx(internal + load * 1.5 ** 2)
    assert view.leakage == {"A low": 0.03, "A high": 0.01}


# Rows and ratios
def test_ratio_is_ours_over_kit():
    assert ratio(3.0, 2.0) == pytest.approx(1.5)
    assert ratio(2.0, 3.0) == pytest.approx(2 / 3)
    assert ratio(1.0, 0.0) is None


@pytest.mark.parametrize("ours, kit", [(3.0, 2.0), (2.0, 3.0)], ids=["ours-above", "kit-above"])
def test_row_ratios_in_both_orders(ours, kit):
    row = Row("figure", (ours, kit), (kit, ours))
    assert row.simulated_ratio == pytest.approx(ours / kit)
    assert row.liberty_ratio == pytest.approx(kit / ours)
    assert row.agreement(0) == pytest.approx(kit / ours)
    assert row.agreement(1) == pytest.approx(ours / kit)


@pytest.mark.parametrize("states, state", [({"A": 2.0, "B": 1.0}, "A"),
                                           ({"A": 1.0, "B": 2.0}, "B")],
                         ids=["first-greatest", "second-greatest"])
def test_greatest_state_in_both_orders(states, state):
    assert greatest(states) == Picked(states[state], state)


def simulated_flip_flop(scale, leakage):
    figures = {"clock_to_q_rise": 0.5 * scale, "clock_to_q_fall": 0.4 * scale,
               "transition_rise": 0.2 * scale, "transition_fall": 0.1 * scale,
               "setup_rise": 0.07 * scale, "setup_fall": 0.12 * scale,
               "energy_held": 0.04 * scale, "energy_toggling": 0.09 * scale}
    return {**figures, "leakage": leakage}


def liberty_flip_flop(scale, leakage, pin_power=True):
    return FlipFlopLiberty({"cell_rise": 0.5 * scale, "cell_fall": 0.4 * scale,
                            "rise_transition": 0.2 * scale, "fall_transition": 0.1 * scale},
                           {"rise": 0.07 * scale, "fall": 0.12 * scale},
                           CycleEnergy(0.04 * scale if pin_power else 0.0, 0.09 * scale, {}),
                           leakage, pin_power, 10.0)


def row(rows, label):
    return next(entry for entry in rows if entry.label.startswith(label))


@pytest.mark.parametrize("ours_scale, kit_scale", [(2.0, 1.0), (1.0, 2.0)],
                         ids=["ours-above", "kit-above"])
def test_flip_flop_rows_in_both_orders(ours_scale, kit_scale):
    # Leakage states whose greatest differs between the cells and between the orders
    ours_leak = {"!CLK & !D & !Q": 0.01 * ours_scale, "CLK & D & Q": 0.03 * ours_scale}
    kit_leak = {"!CLK & !D & !Q": 0.04 * kit_scale, "CLK & D & Q": 0.02 * kit_scale}
    rows = flip_flop_rows((simulated_flip_flop(ours_scale, ours_leak),
                           simulated_flip_flop(kit_scale, kit_leak)),
                          (liberty_flip_flop(ours_scale, ours_leak),
                           liberty_flip_flop(kit_scale, kit_leak)))
    expected = ours_scale / kit_scale
    for entry in rows[:-2]:
        assert entry.simulated_ratio == pytest.approx(expected), entry.label
        assert entry.liberty_ratio == pytest.approx(expected), entry.label
    worst = row(rows, "leakage, greatest")
    assert worst.simulated == (Picked(0.03 * ours_scale, "CLK & D & Q"),
                               Picked(0.04 * kit_scale, "!CLK & !D & !Q"))
    assert worst.simulated_ratio == pytest.approx(0.03 * ours_scale / (0.04 * kit_scale))
    average = row(rows, "leakage, mean")
    assert average.simulated_ratio == pytest.approx(0.02 * ours_scale / (0.03 * kit_scale))


def test_flip_flop_rows_say_when_our_liberty_lacks_pin_power():
    leak = {"!CLK & !D & !Q": 0.01}
    rows = flip_flop_rows((simulated_flip_flop(1.0, leak), simulated_flip_flop(1.0, leak)),
                          (liberty_flip_flop(1.0, leak, pin_power=False),
                           liberty_flip_flop(1.0, leak)))
    held = row(rows, "energy a cycle, D held")
    assert held.liberty[0] == 0.0 and held.liberty_ratio == 0.0
    assert "no internal_power on CLK or D yet, so it reads 0" in held.note
    assert "counts only Q's arc" in row(rows, "energy a cycle, D toggling").note
    text = "\n".join(kit_comparison.pair_table(kit_bench.FLIP_FLOPS, rows))
    assert "so it reads 0 | 0.04 | 0.04 | 1 | 0 | 0.04 | 0 |" in text


def test_unpaired_leakage_states_fail():
    ours = simulated_flip_flop(1.0, {"!CLK & !D & !Q": 0.01})
    kit = simulated_flip_flop(1.0, {"CLK & D & Q": 0.01})
    with pytest.raises(ComparisonError, match="flip-flop leakage: one has states"):
        flip_flop_rows((ours, kit), (liberty_flip_flop(1.0, ours["leakage"]),
                                     liberty_flip_flop(1.0, kit["leakage"])))


@pytest.mark.parametrize("ours, kit", [(0.2, 0.1), (0.1, 0.2)], ids=["ours-above", "kit-above"])
def test_inverter_rows_and_table_in_both_orders(ours, kit):
    def simulated(value):
        return {"delay_rise": value, "delay_fall": value, "transition_rise": value,
                "transition_fall": value, "energy": value, "internal": value,
                "leakage": {"A low": value, "A high": 2 * value}}

    def liberty(value):
        return Inverter(value, value, value, value, value, value,
                        {"A low": value, "A high": 2 * value})

    rows = inverter_rows((simulated(ours), simulated(kit)), (liberty(ours), liberty(kit)))
    assert [entry.simulated_ratio for entry in rows] == pytest.approx([ours / kit] * len(rows))
    text = "\n".join(kit_comparison.pair_table(kit_bench.INVERTERS, rows))
    shown = f"{ours / kit:.3g}"
    assert f"| delay, output rise (ns) | {ours:g} | {kit:g} | {shown} | {ours:g} | {kit:g} | " \
           f"{shown} |" in text


def test_zero_kit_value_shows_undefined():
    text = "\n".join(kit_comparison.pair_table(kit_bench.INVERTERS,
                                               [Row("figure", (1.0, 0.0), (1.0, 0.0))]))
    assert text.count("undefined (kit value is 0)") == 2


@pytest.mark.parametrize("ours, kit", [((0.5, 2.0), (3.0, 0.25)), ((2.0, 0.5), (0.25, 3.0))],
                         ids=["first-row-least", "first-row-greatest"])
def test_agreement_range_in_both_orders(ours, kit):
    # Liberty over simulation of ours is ours[n], of the kit kit[n], for rows one and two
    rows = [Row(f"figure {n}", (1.0, 1.0), (ours[n], kit[n])) for n in (0, 1)]
    sections = ((kit_bench.INVERTERS, rows),)
    low, high = kit_comparison.agreement_range(sections, 0)
    assert (low[1], high[1]) == (0.5, 2.0)
    assert low[0].endswith(f"figure {ours.index(0.5)}")
    low, high = kit_comparison.agreement_range(sections, 1)
    assert (low[1], high[1]) == (0.25, 3.0)
    assert high[0].endswith(f"figure {kit.index(3.0)}")


# Bench inputs
def test_missing_netlist_names_the_command(tmp_path):
    with pytest.raises(BenchError, match="run 'signoff extract signoff/zpg.toml zpg_inv_1' first"):
        kit_bench.netlist("zpg_inv_1", tmp_path)
    with pytest.raises(BenchError, match="no netlist"):
        kit_comparison.check_netlists(tmp_path)


def test_missing_kit_cell_fails(tmp_path):
    nokit = Pair("inverter", "zpg_inv_1", "nokit_inv_1", "A")
    with pytest.raises(LibertyError, match="no cell nokit_inv_1"):
        kit_comparison.loads(kit_comparison.kit_path("tt"), (nokit,))
    with pytest.raises(BenchError, match="signoff extract signoff/zpg.toml nokit_inv_1"):
        kit_bench.netlist(nokit.kit)


def test_netlist_without_a_pin_fails(tmp_path):
    (tmp_path / "zpg_inv_1.spice").write_text(".subckt zpg_inv_1 A VPWR VGND\n.ends\n")
    instance = kit_bench.Instance("inv_ours", kit_bench.INVERTERS, "ours", "inverter")
    with pytest.raises(BenchError, match="netlist has no port Y"):
        kit_bench.instance_lines(instance, kit_bench.ports("zpg_inv_1", tmp_path), 0.01)


def test_netlist_with_an_unknown_port_fails():
    instance = kit_bench.Instance("inv_ours", kit_bench.INVERTERS, "ours", "inverter")
    with pytest.raises(BenchError, match="port SCAN is neither"):
        kit_bench.instance_lines(instance, ["A", "Y", "SCAN", "VPWR", "VGND"], 0.01)


def test_loads_are_four_kit_pins():
    loads = kit_comparison.loads(kit_comparison.kit_path("tt"))
    assert loads == pytest.approx({"inverter": 4 * 0.002302, "flip_flop": 4 * 0.001678})


# Deck
@pytest.fixture(scope="module")
def deck_text():
    corner = config.corner("tt")
    return kit_bench.deck(corner, {"inverter": 0.009, "flip_flop": 0.0067}, "models.spice",
                          "gmin=1e-15")


def test_deck_drives_both_cells_alike(deck_text):
    lines = deck_text.splitlines()
    for pin, name in (("a", "inv"), ("d", "dff_a"), ("clk", "dff_a"), ("d", "dff_b")):
        ours = next(line for line in lines if line.startswith(f"v{pin}_{name}_ours "))
        kit = next(line for line in lines if line.startswith(f"v{pin}_{name}_kit "))
        assert ours.split(None, 3)[3] == kit.split(None, 3)[3]
    for name, load in (("inv", "0.009p"), ("dff_a", "0.0067p"), ("dff_b", "0.0067p")):
        for side in kit_bench.SIDES:
            assert f"C{name}_{side} " in deck_text and f" 0 {load}" in deck_text


def test_deck_ties_sleep_low_and_every_supply_to_its_source(deck_text):
    call = next(line for line in deck_text.splitlines() if line.startswith("Xdff_a_ours "))
    # Ports: D CLK SLEEP Q VPWR VGND KAPWR KAGND VDDV VSSV VPB VNB
    assert call.split()[1:13] == ["d_dff_a_ours", "clk_dff_a_ours", "0", "q_dff_a_ours",
                                  "sup_dff_a_ours", "0", "sup_dff_a_ours", "0",
                                  "sup_dff_a_ours", "0", "sup_dff_a_ours", "0"]
    kit = next(line for line in deck_text.splitlines() if line.startswith("Xdff_a_kit "))
    # Ports: CLK D VGND VNB VPB VPWR Q
    assert kit.split()[1:8] == ["clk_dff_a_kit", "d_dff_a_kit", "0", "0", "sup_dff_a_kit",
                                "sup_dff_a_kit", "q_dff_a_kit"]


def test_deck_makes_every_lasting_vector_before_the_first_analysis(deck_text):
    lines = deck_text.splitlines()
    first = next(n for n, line in enumerate(lines) if line.startswith("tran "))
    for k in range(len(kit_bench.SEARCHES)):
        for name in ("low", "high", "offset", "start", "end", "judge"):
            made = [n for n, line in enumerate(lines) if line.startswith(f"let {name}_{k} = ")]
            assert made and made[0] < first, (name, k)


def test_deck_bisects_by_a_step_count(deck_text):
    assert f"repeat {kit_bench.SEARCH_STEPS}" in deck_text
    low, high = kit_bench.SEARCH_RANGE_NS
    assert (high - low) / 2 ** kit_bench.SEARCH_STEPS < 0.001


# Printed lines
def bisection(limit, rising, steps=kit_bench.SEARCH_STEPS, vdd=VDD):
    """Rows that ngspice prints for a flip-flop whose setup is `limit` ns."""
    low, high = kit_bench.SEARCH_RANGE_NS
    rows = []
    for _ in range(steps):
        offset = (low + high) / 2
        passed = offset >= limit
        rows.append((offset, (vdd if rising else 0.0) if passed else (0.0 if rising else vdd)))
        if passed:
            high = offset
        else:
            low = offset
    return rows


def step_log(rows_of_searches):
    return "\n".join(f"STEP {k} {offset * 1e-9:.6e} {level:.6g}"
                     for step in range(kit_bench.SEARCH_STEPS)
                     for k, rows in enumerate(rows_of_searches)
                     for offset, level in [rows[step]])


@pytest.mark.parametrize("limit, rising", [(0.0767, True), (0.1494, False), (-0.02, True)],
                         ids=["rise", "fall", "negative"])
def test_setup_is_the_least_passing_offset(limit, rising):
    rows = kit_bench.read_steps(step_log([bisection(limit, rising)] * 4))[0]
    found = kit_bench.setup_boundary(rows, rising, VDD)
    low, high = kit_bench.SEARCH_RANGE_NS
    assert limit <= found <= limit + (high - low) / 2 ** kit_bench.SEARCH_STEPS + 1e-9


@pytest.mark.parametrize("level, rising, passed", [
    (VDD / 2 + 1e-9, True, True), (VDD / 2 - 1e-9, True, False),
    (VDD / 2 - 1e-9, False, True), (VDD / 2 + 1e-9, False, False)],
    ids=["rise-just-inside", "rise-just-past", "fall-just-inside", "fall-just-past"])
def test_setup_judges_q_at_half_vdd(level, rising, passed):
    # Step 0 at 0.5 ns with the level under test; step 1 goes the other way
    pass_level, fail_level = (VDD, 0.0) if rising else (0.0, VDD)
    rows = [(0.5, level), (0.0 if passed else 1.0, fail_level if passed else pass_level)]
    found = kit_bench.setup_boundary(rows, rising, VDD)
    assert found == (0.5 if passed else 1.0)


def test_setup_that_never_fails_fails():
    with pytest.raises(BenchError, match="every offset passes"):
        kit_bench.setup_boundary(bisection(-1.0, True), True, VDD)


def test_setup_that_never_passes_fails():
    with pytest.raises(BenchError, match="no offset up to 1.5 ns passes"):
        kit_bench.setup_boundary(bisection(2.0, True), True, VDD)


def test_setup_step_off_the_bisection_fails():
    rows = bisection(0.08, True)
    rows[3] = (rows[3][0] + 0.01, rows[3][1])
    with pytest.raises(BenchError, match="step 3 tried"):
        kit_bench.setup_boundary(rows, True, VDD)


@pytest.mark.parametrize("line", ["STEP 0 5.0E-10 1.2x", "STEP 0 5.0E-10", "STEP x 5E-10 1.8",
                                  "STEP 0 5E-10 1.8 extra"],
                         ids=["bad-number", "missing-field", "bad-index", "extra-field"])
def test_garbled_step_line_fails(line):
    log = step_log([bisection(0.1, True)] * 4) + "\n" + line
    with pytest.raises(BenchError, match="unreadable line"):
        kit_bench.read_steps(log)


def test_truncated_steps_fail():
    log = "\n".join(step_log([bisection(0.1, True)] * 4).splitlines()[:-1])
    with pytest.raises(BenchError, match="printed 11 of 12 steps"):
        kit_bench.read_steps(log)


def test_step_of_an_unknown_search_fails():
    log = step_log([bisection(0.1, True)] * 4) + "\nSTEP 4 5E-10 1.8"
    with pytest.raises(BenchError, match="line of search 4; the run has 4 searches"):
        kit_bench.read_steps(log)


def test_references_read_and_fail_when_garbled_or_missing():
    log = "\n".join(f"REFERENCE {k} {(0.3 + k / 10) * 1e-9:.6E}" for k in range(4))
    assert kit_bench.read_references(log) == pytest.approx([0.3, 0.4, 0.5, 0.6])
    with pytest.raises(BenchError, match="one REFERENCE line per search"):
        kit_bench.read_references("\n".join(log.splitlines()[:3]))
    with pytest.raises(BenchError, match="unreadable line"):
        kit_bench.read_references(log + "\nREFERENCE 1 nan?")


# Waveform figures
@pytest.mark.parametrize("value, high, passed", [
    (0.9 * VDD + 1e-9, True, True), (0.9 * VDD - 1e-9, True, False),
    (0.1 * VDD - 1e-9, False, True), (0.1 * VDD + 1e-9, False, False)],
    ids=["high-just-inside", "high-just-past", "low-just-inside", "low-just-past"])
def test_level_check_at_its_band_edges(value, high, passed):
    if passed:
        kit_bench.check_level(value, high, VDD, "Q")
    else:
        with pytest.raises(BenchError, match="sits at"):
            kit_bench.check_level(value, high, VDD, "Q")


def test_supply_energy_by_hand():
    # 1 uA drawn for 10 ns at 1.8 V is 18 fJ; 100 nW over the 10 ns is 1 fJ
    time = numpy.array([0.0, 5.0, 10.0, 20.0])
    supply = numpy.array([-1e-6, -1e-6, -1e-6, -1e-6])
    assert kit_bench.supply_energy(time, supply, VDD, 0.0, 10.0, 100.0) == pytest.approx(0.017)


# Real inputs
def test_real_areas():
    assert kit_comparison.area(kit_comparison.kit_path("tt"), "sky130_fd_sc_hd__inv_1") == 3.7536
    assert kit_comparison.area(kit_comparison.our_path("tt"), "zpg_inv_1") == 5.6304


def test_kit_cell_rise_lies_among_its_neighbours():
    # Surrounding cell_rise values of sky130_fd_sc_hd__inv_1, copied from the kit's
    # tt_025C_1v80 Liberty file: slew 0.0230506 ns with loads 0.00356533 and 0.00952062 pF
    # gives 0.0439316 and 0.078324 ns; slew 0.0531329 ns gives 0.0566328 and 0.0903158 ns.
    kit = read_library(kit_comparison.kit_path("tt"), "sky130_fd_sc_hd__inv_1").cell
    load = load_of_inputs(kit)
    assert 0.00356533 <= load <= 0.00952062
    value = kit.tables["cell_rise"].at(kit_comparison.INPUT_SLEW, load)
    assert 0.0439316 <= value <= 0.0903158


def test_kit_flip_flop_figures_at_tt():
    # The kit's dfxtp_1 at tt: CLK rise_power 0.0174124 pJ at slew 0.0531329 ns and
    # 0.0176956 at 0.0230506, so 50 ps lies between them
    path = kit_comparison.kit_path("tt")
    flop = liberty_figures.read_flip_flop(path, "sky130_fd_sc_hd__dfxtp_1")
    assert (flop.clock, flop.data, flop.output, flop.voltage) == ("CLK", "D", "Q", 1.8)
    state = {"CLK": False, "D": False, "Q": False}
    clock_rise = liberty_figures.pin_energy(flop, "CLK", True, state, 0.05)
    assert 0.0174124 <= clock_rise <= 0.0176956
    assert liberty_figures.setup_push_out(flop) == 10.0


# A whole corner through ngspice
def test_tt_corner_end_to_end(tmp_path):
    corner = config.corner("tt")
    print("test_kit_comparison: simulating tt ...")
    entry = kit_comparison.run_corner(corner, tmp_path / "tt")
    text = kit_comparison.report([entry], kit_comparison.areas(), "a test tree")
    assert "## tt" in text and "### Liberty over simulation" in text
    print(f"test_kit_comparison: tt simulated in {entry.seconds:.0f} s")
    rows = {entry_row.label: entry_row for entry_row in entry.flip_flop_rows}

    # Check the figures against the physics the cells share
    inverter = {entry_row.label: entry_row for entry_row in entry.inverter_rows}
    assert inverter["delay, output rise (ns)"].simulated_ratio == pytest.approx(1.0, abs=0.05)
    for label in ("setup, D rise (ns)", "setup, D fall (ns)"):
        ours, kit = rows[label].simulated
        assert 0.0 < ours < 0.5 and 0.0 < kit < 0.5, label
    held = rows["energy a cycle, D held (pJ)"].simulated
    toggling = rows["energy a cycle, D toggling (pJ)"].simulated
    assert all(0 < a < b for a, b in zip(held, toggling))

    # Check each logic pair's load and figures
    for section in entry.gates:
        print(f"test_kit_comparison: checking {section.gate.ours}")
        rows = {entry_row.label: entry_row for entry_row in section.rows}
        if not section.gate.inputs:
            ours, kit = rows["HI level, open (V)"].simulated
            assert ours > 0.9 * corner.vdd and kit > 0.9 * corner.vdd
            continue
        for capacitance, load in zip(section.capacitance, section.loads):
            assert load == pytest.approx(4 * max(capacitance.values()), rel=1e-4)
            assert all(0.0005 < value < 0.01 for value in capacitance.values())
        worst = ", worst input" if len(section.gate.inputs) > 1 else ""
        for edge in ("rise", "fall"):
            ours, kit = (kit_comparison.value_of(value)
                         for value in rows[f"delay, output {edge}{worst} (ns)"].simulated)
            assert 0.0 < ours < 1.0 and 0.0 < kit < 1.0, (section.gate.ours, edge)
    assert "## Targets" in text


# Logic pairs: rows
def arc(rise, fall, energy):
    return {"delay_rise": rise, "delay_fall": fall, "transition_rise": rise / 2,
            "transition_fall": fall / 2, "energy": energy, "internal": energy / 4}


def gate_figures(arcs, capacitance, states, load=0.01):
    return {"pins": arcs, "capacitance": capacitance, "load": load,
            "leakage": {label: 0.001 * (count + 1) for count, label in enumerate(states)}}


# Slower input and slower edge of our cell; the kit's are the other ones
WORST = [("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")]


@pytest.mark.parametrize("slower, edge", WORST, ids=[f"{pin}-{edge}" for pin, edge in WORST])
def test_gate_rows_pick_the_worst_input_and_edge_in_both_orders(slower, edge):
    faster = "B" if slower == "A" else "A"
    other = "fall" if edge == "rise" else "rise"

    def arcs(slow_pin, fast_pin, slow_edge, scale):
        times = {slow_edge: 0.3 * scale, "fall" if slow_edge == "rise" else "rise": 0.2 * scale}
        return {slow_pin: arc(times["rise"], times["fall"], 0.05 * scale),
                fast_pin: arc(times["rise"] / 2, times["fall"] / 2, 0.04 * scale)}

    states = kit_bench.gate_states(NAND)
    ours = gate_figures(arcs(slower, faster, edge, 1.0), {slower: 0.003, faster: 0.002}, states)
    kit = gate_figures(arcs(faster, slower, other, 2.0), {slower: 0.001, faster: 0.004}, states)
    rows = {row.label: row for row in kit_comparison.gate_rows(NAND, (ours, kit), (None, None))}
    rise = rows["delay, output rise, worst input (ns)"].simulated
    assert (rise[0].state, rise[1].state) == (slower, faster)
    assert rise[0].value == pytest.approx(0.3 if edge == "rise" else 0.2)
    assert rise[1].value == pytest.approx(0.6 if other == "rise" else 0.4)
    worst = rows["delay, worst edge (ns)"].simulated
    assert worst == (Picked(0.3, f"output {edge} from {slower}"),
                     Picked(0.6, f"output {other} from {faster}"))
    assert rows["delay, worst edge (ns)"].simulated_ratio == pytest.approx(0.5)
    energy = rows["energy, a rise and a fall with the load's C V², worst input (pJ)"].simulated
    assert energy == (Picked(0.05, slower), Picked(0.1, faster))
    capacitance = rows["input capacitance, greatest (pF)"].simulated
    assert capacitance == (Picked(0.003, slower), Picked(0.004, faster))
    assert rows[f"delay, output rise from {slower} (ns)"].simulated[0] == pytest.approx(
        0.3 if edge == "rise" else 0.2)
    assert rows["delay, output rise, worst input (ns)"].liberty == (kit_comparison.NO_GROUP,) * 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_input_rows_pick_the_worst_edge_in_both_orders(edge):
    times = {"rise": 0.1, "fall": 0.1, edge: 0.2}
    states = kit_bench.gate_states(BUFFER)
    ours = gate_figures({"A": arc(times["rise"], times["fall"], 0.05)}, {"A": 0.002}, states)
    kit = gate_figures({"A": arc(times["fall"], times["rise"], 0.05)}, {"A": 0.002}, states)
    rows = {row.label: row for row in kit_comparison.gate_rows(BUFFER, (ours, kit),
                                                               (None, None))}
    other = "fall" if edge == "rise" else "rise"
    assert rows["delay, worst edge (ns)"].simulated == (Picked(0.2, f"output {edge}"),
                                                        Picked(0.2, f"output {other}"))
    assert "delay, output rise, worst input (ns)" not in rows
    assert rows[f"delay, output {edge} (ns)"].simulated_ratio == pytest.approx(2.0)


def test_gate_rows_read_the_liberty_side():
    states = kit_bench.gate_states(NAND)
    sides = {pin: NAND.side(pin)[0] for pin in NAND.inputs}
    view = liberty_figures.gate_figures(GATES_LIB, "plane_nand2_1", 0.05, 0.012, sides, states)
    figures = gate_figures({"A": arc(0.21, 0.099, 0.0583), "B": arc(0.23, 0.089, 0.0568)},
                           {"A": 0.0021, "B": 0.0023}, states)
    rows = {row.label: row for row in kit_comparison.gate_rows(NAND, (figures, figures),
                                                               (None, view))}
    assert rows["delay, output rise, worst input (ns)"].liberty[1] == Picked(pytest.approx(0.23),
                                                                             "B")
    assert rows["delay, output fall, worst input (ns)"].liberty[1].state == "A"
    assert rows["delay, output rise from A (ns)"].agreement(1) == pytest.approx(1.0)
    assert rows["leakage, A & B (nW)"].liberty == (kit_comparison.NO_GROUP, 0.004)
    assert rows["leakage, A & B (nW)"].liberty_ratio == kit_comparison.NO_GROUP
    text = "\n".join(kit_comparison.pair_table(NAND, list(rows.values())))
    assert "| leakage, A & B (nW) | 0.004 | 0.004 | 1 | no group | 0.004 | no group |" in text


def test_unpaired_gate_leakage_states_fail():
    states = kit_bench.gate_states(NAND)
    figures = gate_figures({"A": arc(0.1, 0.1, 0.05), "B": arc(0.1, 0.1, 0.05)},
                           {"A": 0.002, "B": 0.002}, states)
    broken = dict(figures, leakage={"A & B": 0.001})
    with pytest.raises(ComparisonError, match="zpg_nand2_1 leakage: one has states"):
        kit_comparison.gate_rows(NAND, (figures, broken), (None, None))


# Tie pair
def tie_figures(leakage, hi, lo):
    return {"leakage": {"no inputs": leakage}, "tie": {"HI": 1.8, "LO": 0.0},
            "loaded": {"HI": hi, "LO": lo}}


def test_tie_rows():
    kit_view = liberty_figures.gate_figures(GATES_LIB, "plane_tie_1", 0.05, 0.0, {},
                                            kit_bench.gate_states(TIE))
    assert kit_view.leakage == {"no inputs": 0.005} and kit_view.arcs == {}
    rows = kit_comparison.tie_rows(TIE, (tie_figures(5e-6, 1.7968, 0.0008),
                                         tie_figures(2e-5, 1.79999, 5e-6)), (None, kit_view))
    labels = [row.label for row in rows]
    assert labels == ["leakage, no inputs (nW)", "HI level, open (V)", "LO level, open (V)",
                      "HI level, 1 uA drawn from HI and pushed into LO (V)",
                      "LO level, 1 uA drawn from HI and pushed into LO (V)"]
    leakage = rows[0]
    assert leakage.simulated == (Absent("below 1e-05"), 2e-5)
    assert leakage.simulated_ratio == Absent("below 1e-05")
    assert leakage.liberty == (kit_comparison.NO_GROUP, 0.005)
    assert all(row.simulated_ratio == kit_comparison.NOT_COMPARED for row in rows[1:])
    text = "\n".join(kit_comparison.pair_table(TIE, rows))
    assert "| HI level, 1 uA drawn from HI and pushed into LO (V) | 1.7968 | 1.8 | not compared " \
           "| not in Liberty | not in Liberty | not compared |" in text
    agreement = "\n".join(kit_comparison.agreement_table(((TIE, rows),)))
    assert "level" not in agreement

    # Judge the tie by its area alone
    found = kit_comparison.targets(TIE, 1.5, rows)
    assert [target.figure for target in found] == ["area"]
    assert kit_comparison.verdict(found) == "meets"


@pytest.mark.parametrize("value, shown", [(1e-5 * (1 - 1e-6), Absent("below 1e-05")),
                                          (-1e-7, Absent("below 1e-05")), (1e-5, 1e-5)],
                         ids=["just-below", "negative", "at-resolution"])
def test_leakage_below_the_resolution_reads_as_such(value, shown):
    assert kit_comparison.resolved(value) == shown


# Targets
def target_rows(rise, fall, energy):
    """Inverter rows whose simulated ratios are the given ones."""
    return [Row("delay, output rise (ns)", (rise, 1.0), (1.0, 1.0)),
            Row("delay, output fall (ns)", (fall, 1.0), (1.0, 1.0)),
            Row("energy, a rise and a fall with the load's C V² (pJ)", (energy, 1.0), (1.0, 1.0))]


LIMIT_CASES = [("area", kit_comparison.AREA_LIMIT), ("rise delay", kit_comparison.DELAY_LIMIT),
               ("fall delay", kit_comparison.DELAY_LIMIT), ("energy", kit_comparison.ENERGY_LIMIT)]


@pytest.mark.parametrize("figure, limit", LIMIT_CASES, ids=[case[0] for case in LIMIT_CASES])
@pytest.mark.parametrize("share, met", [(1 + 1e-6, False), (1 - 1e-6, True)],
                         ids=["just-past", "just-inside"])
def test_target_line_at_each_limit(figure, limit, share, met):
    ratios = {"area": 1.0, "rise delay": 1.0, "fall delay": 1.0, "energy": 1.0,
              figure: limit * share}
    found = kit_comparison.targets(kit_bench.INVERTERS, ratios["area"],
                                   target_rows(ratios["rise delay"], ratios["fall delay"],
                                               ratios["energy"]))
    shown = kit_comparison.verdict(found)
    if met:
        assert shown == "meets"
    else:
        assert shown == f"misses {figure} {limit * share:.4f} (limit {limit:g})"


def test_equal_widths_meet_the_area_target():
    # 1.38 by 4.08 over 1.38 by 2.72 is 1.5 only to rounding
    found = kit_comparison.targets(TIE, (1.38 * 4.08) / (1.38 * 2.72), [])
    assert kit_comparison.verdict(found) == "meets"


def test_target_line_names_every_miss():
    found = kit_comparison.targets(kit_bench.INVERTERS, 2.0, target_rows(1.2, 1.0, 1.3))
    assert kit_comparison.verdict(found) == ("misses area 2.0000 (limit 1.5), rise delay 1.2000 "
                                             "(limit 1.1), energy 1.3000 (limit 1.2)")


def test_targets_of_a_two_input_cell_take_its_worst_input():
    states = kit_bench.gate_states(NAND)
    ours = gate_figures({"A": arc(0.1, 0.1, 0.05), "B": arc(0.2, 0.1, 0.05)},
                        {"A": 0.002, "B": 0.002}, states)
    kit = gate_figures({"A": arc(0.1, 0.1, 0.05), "B": arc(0.1, 0.1, 0.05)},
                       {"A": 0.002, "B": 0.002}, states)
    rows = kit_comparison.gate_rows(NAND, (ours, kit), (None, None))
    found = kit_comparison.targets(NAND, 1.5, rows)
    assert kit_comparison.verdict(found) == "misses rise delay 2.0000 (limit 1.1)"


def test_target_without_a_kit_figure_fails():
    rows = target_rows(1.0, 1.0, 1.0)
    rows[0] = Row("delay, output rise (ns)", (1.0, 0.0), (1.0, 1.0))
    with pytest.raises(ComparisonError, match="rise delay target has no ratio"):
        kit_comparison.targets(kit_bench.INVERTERS, 1.0, rows)
    with pytest.raises(ComparisonError, match="no row 'energy, a rise"):
        kit_comparison.targets(kit_bench.INVERTERS, 1.0, target_rows(1.0, 1.0, 1.0)[:2])


# Liberty figures of logic cells, against the planes of gates.lib
def test_gate_liberty_figures_match_the_hand_values():
    # At 50 ps and 0.012 pF, VDD 2.0 V. A: output rise_power 0.0057 and fall_power
    # 0.0031, its own pin power -0.003 (rise) and 0.0045 (fall). B: the group
    # with `when : "A"` 0.0067 and 0.0021; the one with `when : "!A"` does not hold.
    sides = {pin: NAND.side(pin)[0] for pin in NAND.inputs}
    view = liberty_figures.gate_figures(GATES_LIB, "plane_nand2_1", 0.05, 0.012, sides,
                                        kit_bench.gate_states(NAND))
    hand = {"A": {"delay_rise": 0.21, "delay_fall": 0.099, "transition_rise": 0.162,
                  "transition_fall": 0.081, "internal": 0.0103, "energy": 0.0583},
            "B": {"delay_rise": 0.23, "delay_fall": 0.089, "transition_rise": 0.172,
                  "transition_fall": 0.071, "internal": 0.0088, "energy": 0.0568}}
    for pin, figures in hand.items():
        assert view.arcs[pin] == pytest.approx(figures, abs=1e-12), pin
    assert view.capacitance == {"A": 0.0021, "B": 0.0023}
    assert view.leakage == {"!A & !B": 0.001, "!A & B": 0.002, "A & !B": 0.003,
                            "A & B": 0.004}
    assert view.area == 4.0


@pytest.mark.parametrize("cell, message", [
    ("two_arcs_nand2_1", "2 timing groups related to pin A"),
    ("no_power_nand2_1", "no internal_power related to pin B"),
    ("self_when_nand2_1", "names pin A, which the state"),
    ("nokit_nand2_1", "no cell nokit_nand2_1")],
    ids=["two-arcs", "no-power", "when-names-the-pin", "missing-cell"])
def test_broken_gate_liberty_fails(cell, message):
    sides = {pin: NAND.side(pin)[0] for pin in NAND.inputs}
    with pytest.raises(LibertyError, match=message):
        liberty_figures.gate_figures(GATES_LIB, cell, 0.05, 0.012, sides,
                                     kit_bench.gate_states(NAND))


def test_holds_cell():
    assert liberty_figures.holds_cell(GATES_LIB, "plane_nand2_1")
    assert not liberty_figures.holds_cell(GATES_LIB, "plane_nand2")
    assert not liberty_figures.holds_cell(GATES_LIB, "nokit_nand2_1")
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty_figures.holds_cell(CASES / "nokit.lib", "plane_nand2_1")


def test_our_missing_group_reads_as_none():
    figures = ({"load": 0.01}, {"load": 0.01})
    paths = (GATES_LIB, GATES_LIB)
    nand = Gate("zpg_nand2_1", "plane_nand2_1")
    ours, kit = kit_comparison.gate_liberty(paths, nand, figures)
    assert ours is None and kit.capacitance["B"] == 0.0023


# Missing inputs
def test_missing_kit_logic_cell_fails(tmp_path):
    print("test_kit_comparison: reading the kit's Liberty for nokit_nand2_1 ...")
    with pytest.raises(BenchError, match="run 'signoff extract signoff/zpg.toml nokit_nand2_1' "
                                         "first"):
        kit_bench.netlist(NOKIT.kit)
    with pytest.raises(ComparisonError, match="no MACRO nokit_nand2_1"):
        kit_comparison.areas((NOKIT,))
    with pytest.raises(LibertyError, match="no cell nokit_nand2_1"):
        kit_comparison.run_corner(config.corner("tt"), tmp_path / "tt", gates=(NOKIT,))
    assert not (tmp_path / "tt" / "deck.sp").exists()


def test_missing_logic_netlist_fails(tmp_path):
    # Stand-ins for every netlist but one
    cells = {cell for pair in (kit_bench.INVERTERS, kit_bench.FLIP_FLOPS, *kit_bench.GATES)
             for cell in (pair.ours, pair.kit)}
    for cell in cells - {"zpg_nand2_1"}:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A\n.ends\n")
    with pytest.raises(BenchError, match="no netlist .*zpg_nand2_1.spice; run 'signoff extract "
                                         "signoff/zpg.toml zpg_nand2_1' first"):
        kit_comparison.check_netlists(tmp_path)


# Areas
def test_lef_area_and_broken_macros():
    assert kit_comparison.lef_area(CASES / "cells.lef", "good_inv_1") == pytest.approx(5.6304)
    for cell, message in (("no_size_inv_1", "0 SIZE lines"), ("two_sizes_inv_1", "2 SIZE lines"),
                          ("garbled_inv_1", "unreadable SIZE 1.38x BY 4.080"),
                          ("nokit_inv_1", "no MACRO nokit_inv_1"),
                          ("good_inv", "no MACRO good_inv")):
        with pytest.raises(ComparisonError, match=message):
            kit_comparison.lef_area(CASES / "cells.lef", cell)
    with pytest.raises(ComparisonError, match="no LEF file"):
        kit_comparison.lef_area(CASES / "nokit.lef", "good_inv_1")


@pytest.mark.parametrize("share, passed", [(1 + 2e-6, False), (1 - 2e-6, False),
                                           (1 + 0.5e-6, True)],
                         ids=["above-just-past", "below-just-past", "just-inside"])
def test_lef_and_liberty_areas_must_agree(share, passed):
    if passed:
        kit_comparison.check_area("good_inv_1", 5.6304, 5.6304 * share)
    else:
        with pytest.raises(ComparisonError, match="the LEF gives 5.6304 um2"):
            kit_comparison.check_area("good_inv_1", 5.6304, 5.6304 * share)


def test_real_logic_areas():
    found = kit_comparison.areas((NAND, ALWAYS_ON))
    assert found["zpg_nand2_1"] == pytest.approx((1.38 * 4.08, 1.38 * 2.72))
    assert found["zpg_bufao_1"][1] == pytest.approx(3.7536)


# Bench of the logic cells
def test_leakage_plans_cover_every_state_once():
    for gate in (NAND, NOR, BUFFER, TIE):
        found = [instance for instance in kit_bench.instances((gate,))
                 if instance.pair is gate and instance.side == "ours"]
        seen = []
        for count in range(kit_bench.LEAKAGE_RUNS):
            for instance in found:
                label, levels, waves = kit_bench.leakage_plan(instance, count)
                if label is None:
                    continue
                seen.append(label)
                state = kit_bench.gate_states(gate)[label]
                assert levels == gate.levels(state), (gate.ours, label)
                assert {pin: bool(wave.level) for pin, wave in waves.items()} == state
        assert sorted(seen) == sorted(kit_bench.gate_states(gate)), gate.ours


def test_loaded_tie_has_no_state_of_its_own():
    loaded = next(instance for instance in kit_bench.instances((TIE,))
                  if instance.role == "loaded")
    assert kit_bench.leakage_plan(loaded, 0) == (None, {}, {})


NAMED = "CAPACITANCE nand2_1_a_ours 2.69663E-15\nCAPACITANCE nand2_1_b_ours 2.61806E-15"


@pytest.mark.parametrize("log, message", [
    (NAMED + "\nCAPACITANCE nand2_1_a_ours 1E-15", "two CAPACITANCE lines of nand2_1_a_ours"),
    (NAMED.splitlines()[0], "no CAPACITANCE line of nand2_1_b_ours"),
    (NAMED + "\nCAPACITANCE nokit_a_ours 1E-15", "nokit_a_ours, which the run does not hold"),
    (NAMED.replace("2.61806E-15", "2.6x"), "unreadable line"),
    (NAMED + "\nCAPACITANCE nand2_1_a_ours", "unreadable line")],
    ids=["twice", "missing", "unknown", "garbled", "short"])
def test_garbled_named_lines_fail(log, message):
    with pytest.raises(BenchError, match=message):
        kit_bench.read_named(log, "CAPACITANCE", ["nand2_1_a_ours", "nand2_1_b_ours"])


def test_named_lines_read():
    assert kit_bench.read_named(NAMED, "CAPACITANCE", ["nand2_1_a_ours", "nand2_1_b_ours"]) == {
        "nand2_1_a_ours": 2.69663e-15, "nand2_1_b_ours": 2.61806e-15}


def charge_raw(instances_charges):
    """A capacitance run in which each copy's input draws a charge on each edge."""
    time = numpy.linspace(0.0, kit_bench.CAPACITANCE_STOP_NS, 751) * 1e-9
    raw = {"time": time}
    for instance, (rise, fall) in instances_charges.items():
        current = numpy.zeros_like(time)
        # Spread each charge over 1 ns inside its window
        for charge, start in ((rise, 1.0), (fall, 4.0)):
            inside = (time >= start * 1e-9) & (time <= (start + 1.0) * 1e-9)
            current[inside] = -charge / 1e-9
        raw[f"i({instance.source(instance.switching)})"] = current
    return raw


@pytest.mark.parametrize("share, passed", [(1 + 2e-4, False), (1 - 2e-4, False),
                                           (1 + 0.5e-4, True)],
                         ids=["above-just-past", "below-just-past", "just-inside"])
def test_printed_load_must_be_four_greatest_inputs(share, passed):
    found = [instance for instance in kit_bench.instances((NAND,))
             if instance.pair is NAND and instance.side == "ours"]
    # A draws 2.7 fC each way, B 3.6 fC: 1.5 fF and 2 fF at 1.8 V, to the grid's 1%
    raw = charge_raw({found[0]: (2.7e-15, -2.7e-15), found[1]: (3.6e-15, -3.6e-15)})
    capacitance = {instance.name: kit_bench.input_capacitance(raw, instance, VDD)
                   for instance in found}
    assert list(capacitance.values()) == pytest.approx([0.0015, 0.002], rel=0.02)
    log = "\n".join([*(f"CAPACITANCE {name} {value * 1e-12:.6E}"
                       for name, value in capacitance.items()),
                     f"LOAD zpg_nand2_1 {4 * capacitance[found[1].name] * share * 1e-12:.6E}"])
    if passed:
        result = kit_bench.gate_loads(raw, log, found, VDD)["zpg_nand2_1"]
        assert result["load"] == pytest.approx(0.008, rel=0.02)
    else:
        with pytest.raises(BenchError, match="ngspice set a load of"):
            kit_bench.gate_loads(raw, log, found, VDD)


@pytest.mark.parametrize("share, passed", [(1 + 2e-3, False), (1 - 2e-3, False),
                                           (1 + 0.5e-3, True)],
                         ids=["above-just-past", "below-just-past", "just-inside"])
def test_loaded_capacitance_must_match(share, passed):
    instance = next(instance for instance in kit_bench.instances((BUFFER,))
                    if instance.switching)
    if passed:
        kit_bench.check_loaded(0.002, 0.002 * share, instance)
    else:
        with pytest.raises(BenchError, match="under its load"):
            kit_bench.check_loaded(0.002, 0.002 * share, instance)


def test_deck_drives_the_logic_cells_alike(deck_text):
    lines = deck_text.splitlines()
    for name in ("buf_1_a", "nand2_1_a", "nand2_1_b", "nor2_1_a", "bufao_4_a"):
        for pin in ("a", "b") if "2_1" in name else ("a",):
            ours = next(line for line in lines if line.startswith(f"v{pin}_{name}_ours "))
            kit = next(line for line in lines if line.startswith(f"v{pin}_{name}_kit "))
            assert ours.split(None, 3)[3] == kit.split(None, 3)[3], (name, pin)

    # Hold the other input where it lets the switching one through
    assert next(line for line in lines if line.startswith("vb_nand2_1_a_ours ")).endswith(
        "PWL(0.000000n {vdd} 1.000000n {vdd})")
    assert next(line for line in lines if line.startswith("vb_nor2_1_a_ours ")).endswith(
        "PWL(0.000000n 0 1.000000n 0)")


def test_deck_ties_kapwr_to_the_supply(deck_text):
    # Ports: A KAPWR VGND VNB VPB VPWR X
    call = next(line for line in deck_text.splitlines() if line.startswith("Xbufao_1_a_kit "))
    assert call.split()[1:8] == ["a_bufao_1_a_kit", "sup_bufao_1_a_kit", "0", "0",
                                 "sup_bufao_1_a_kit", "sup_bufao_1_a_kit", "x_bufao_1_a_kit"]


def test_deck_sets_each_load_from_the_capacitance_run(deck_text):
    lines = deck_text.splitlines()
    first = next(n for n, line in enumerate(lines) if line.startswith("tran "))
    second = next(n for n, line in enumerate(lines) if n > first and line.startswith("tran "))
    between = lines[first:second]
    for side in kit_bench.SIDES:
        cell = NAND.cell(side)
        assert f"let load_{cell} = 4 * max(capacitance_nand2_1_a_{side}, " \
               f"capacitance_nand2_1_b_{side})" in between
        for copy in ("a", "b"):
            assert f"alter @cnand2_1_{copy}_{side}[capacitance] = $&load_{cell}" in between


def test_deck_loads_the_tie_with_currents(deck_text):
    lines = deck_text.splitlines()
    assert "Iconb_1_loaded_ours_hi hi_conb_1_loaded_ours 0 1u" in lines
    assert "Iconb_1_loaded_kit_lo 0 lo_conb_1_loaded_kit 1u" in lines
    assert not any(line.startswith("Iconb_1_ours") for line in lines)
