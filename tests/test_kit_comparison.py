# Kit comparison tests

from dataclasses import replace
from pathlib import Path

import pytest

from char import kit_comparison
from char.kit_comparison import LibertyError, figures, load_of_inputs, ratio, read_library

CASES = Path(__file__).parent / "cases" / "kit_comparison"

# Planes a + b * slew + c * load that the tables of linear.lib were written from
PLANES = {"cell_rise": (0.02, 0.5, 4.0), "cell_fall": (0.01, 0.25, 2.0),
          "rise_transition": (0.03, 0.1, 6.0), "fall_transition": (0.02, 0.1, 3.0),
          "rise_power": (0.005, 0.001, 0.01), "fall_power": (-0.001, 0.002, -0.01)}


def linear(cell="linear_inv_1"):
    return read_library(CASES / "linear.lib", cell).cell


def garbled(cell):
    return read_library(CASES / "garbled.lib", cell)


def row(rows, label):
    return next(figure for figure in rows if figure.label.startswith(label))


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


def test_cell_name_is_not_taken_for_a_longer_one():
    # Read linear_inv_1, which follows linear_inv_12 in the file
    cell = linear()
    assert (cell.name, cell.area, cell.capacitance) == ("linear_inv_1", 2.5, 0.002)
    assert cell.state_leakage == {"A": 0.004, "!A": 0.002}
    assert cell.leakage == 0.003


def test_load_is_four_own_inputs():
    assert load_of_inputs(linear()) == pytest.approx(4 * 0.002)
    assert load_of_inputs(linear("linear_inv_12")) == pytest.approx(4 * 0.004)


def test_each_cell_is_read_at_its_own_load():
    rows = figures(linear(), linear("linear_inv_12"))
    first, slope, load_slope = PLANES["cell_rise"]
    delay = row(rows, "delay, cell_rise")
    assert delay.ours == pytest.approx(first + slope * 0.05 + load_slope * 0.008)
    assert delay.kit == pytest.approx(first + slope * 0.05 + load_slope * 0.016)


def test_ratio_is_ours_over_kit():
    assert ratio(3.0, 2.0) == pytest.approx(1.5)
    assert ratio(2.0, 3.0) == pytest.approx(2 / 3)
    assert ratio(1.0, 0.0) is None


def test_ratio_direction_in_rows_both_ways():
    small, large = linear(), linear("linear_inv_12")
    assert row(figures(small, large), "area").ratio == pytest.approx(2.5 / 9.5)
    assert row(figures(large, small), "area").ratio == pytest.approx(9.5 / 2.5)
    leak = row(figures(small, large), "leakage, cell_leakage_power")
    assert (leak.ours, leak.kit) == (0.003, 0.02)


def test_energy_sum_adds_rise_and_fall():
    rows = figures(linear(), linear("linear_inv_12"))
    total = row(rows, "internal energy, rise_power + fall_power")
    assert total.ours == pytest.approx(row(rows, "internal energy, rise_power").ours
                                       + row(rows, "internal energy, fall_power").ours)


def test_unpaired_leakage_states_fail():
    cell = linear()
    other = replace(cell, state_leakage={"A": 0.004, "B": 0.002})
    with pytest.raises(LibertyError, match="leakage states"):
        figures(cell, other)


def test_real_areas():
    kit = read_library(kit_comparison.kit_path("tt"), kit_comparison.KIT).cell
    ours = read_library(kit_comparison.our_path("tt"), kit_comparison.OURS).cell
    assert kit.area == 3.7536
    assert ours.area == 5.6304


def test_kit_cell_rise_lies_among_its_neighbours():
    # Surrounding cell_rise values of sky130_fd_sc_hd__inv_1, copied from the kit's
    # tt_025C_1v80 Liberty file: slew 0.0230506 ns with loads 0.00356533 and 0.00952062 pF
    # gives 0.0439316 and 0.078324 ns; slew 0.0531329 ns gives 0.0566328 and 0.0903158 ns.
    kit = read_library(kit_comparison.kit_path("tt"), kit_comparison.KIT).cell
    load = load_of_inputs(kit)
    assert 0.00356533 <= load <= 0.00952062
    value = kit.tables["cell_rise"].at(kit_comparison.INPUT_SLEW, load)
    assert 0.0439316 <= value <= 0.0903158
