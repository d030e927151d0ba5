# Flip-flop characterisation tests

import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from char import cells, characterise, config, liberty, liberty_reader, measure, ngspice
from char import sequential, verilog
from char.combinational import Tables
from char.sequential import Search, SearchError, Step

ROOT = Path(__file__).resolve().parent.parent
CELL = cells.cell("zpg_dff_d0q0_1")
FLOP = CELL.flip_flop
PORTS = ["D", "CLK", "SLEEP", "Q", "VPWR", "VGND", "KAPWR", "KAGND", "VDDV", "VSSV", "VPB", "VNB"]
VDD = 1.8
TT = config.Corner(name="tt", process="tt", vdd=VDD, temp=25.0, lib="lib/zpg12_tt.lib")

# A step well below any tolerance of the characteriser
TINY = 1e-9


# Pass band of Q
@pytest.mark.parametrize("level, stored, passed", [
    ((1 - sequential.BAND) * VDD + TINY, True, True),
    ((1 - sequential.BAND) * VDD - TINY, True, False),
    (sequential.BAND * VDD - TINY, False, True),
    (sequential.BAND * VDD + TINY, False, False),
], ids=["high-just-inside", "high-just-past", "low-just-inside", "low-just-past"])
def test_passes_at_the_band_edges(level, stored, passed):
    assert sequential.passes(level, stored, VDD) is passed


# Bisection read back from printed steps
SETUP = Search("setup", "rise", 0.01, 0.01, True)
HOLD = Search("hold", "fall", 0.5, 0.01, True)
PULSE = Search("pulse", "rise", sequential.DATA_SLEW_NS, 0.5, False)


def bisection(search, limit, steps=sequential.STEPS, vdd=VDD):
    """Rows that ngspice prints for a cell whose true boundary is `limit` ns."""
    low, high = sequential.search_range(search)
    rows = []
    for _ in range(steps):
        offset = (low + high) / 2
        passed = offset >= limit
        level = (vdd if search.stored else 0.0) if passed else (0.0 if search.stored else vdd)
        rows.append(Step(offset, level, level))
        if passed:
            high = offset
        else:
            low = offset
    return rows


def resolution(search, steps=sequential.STEPS):
    low, high = sequential.search_range(search)
    return (high - low) / 2 ** steps


@pytest.mark.parametrize("search, limit", [(SETUP, 0.0431), (SETUP, -0.2), (HOLD, -0.254),
                                           (HOLD, 0.026), (PULSE, 0.9)],
                         ids=["setup", "negative-setup", "hold", "positive-hold", "pulse"])
def test_boundary_is_the_least_passing_offset(search, limit):
    found = sequential.boundary(search, bisection(search, limit), VDD)
    assert limit <= found <= limit + resolution(search) + 1e-12


def test_boundary_of_a_pulse_that_always_passes_is_its_own_edges():
    # A pulse is never shorter than its own edges, so no failing width is needed
    low, _ = sequential.search_range(PULSE)
    found = sequential.boundary(PULSE, bisection(PULSE, low - 1.0), VDD)
    assert low <= found <= low + resolution(PULSE) + 1e-12


@pytest.mark.parametrize("search", [SETUP, HOLD], ids=["setup", "hold"])
def test_boundary_below_the_range_raises(search):
    low, _ = sequential.search_range(search)
    with pytest.raises(SearchError, match="every offset passes"):
        sequential.boundary(search, bisection(search, low - 0.1), VDD)


@pytest.mark.parametrize("search", [SETUP, HOLD, PULSE], ids=["setup", "hold", "pulse"])
def test_boundary_above_the_range_raises(search):
    _, high = sequential.search_range(search)
    with pytest.raises(SearchError, match="no offset up to .* passes"):
        sequential.boundary(search, bisection(search, high + 0.1), VDD)


@pytest.mark.parametrize("share, ok", [(0.99e-5, True), (1.01e-5, False)],
                         ids=["just-inside", "just-past"])
def test_boundary_checks_each_printed_offset(share, ok):
    rows = bisection(SETUP, 0.0431)
    low, high = sequential.search_range(SETUP)
    rows[3] = Step(rows[3].offset + share * (high - low), rows[3].seen, rows[3].late)
    if ok:
        sequential.boundary(SETUP, rows, VDD)
    else:
        with pytest.raises(SearchError, match="step 3 tried .* where the bisection gives"):
            sequential.boundary(SETUP, rows, VDD)


def test_boundary_judges_by_the_band_not_by_half_the_swing():
    # Q at 85% of its rail is past the 50% point but outside the 10% band
    _, high = sequential.search_range(SETUP)
    rows = [Step(step.offset, VDD, 0.85 * VDD) for step in bisection(SETUP, high + 0.1)]
    with pytest.raises(SearchError, match="no offset up to"):
        sequential.boundary(SETUP, rows, VDD)


# Push-out judge: Q must be past half its swing at 1.1 times the reference clock-to-Q
@pytest.mark.parametrize("stored, seen, passed", [
    (True, VDD / 2 + TINY, True), (True, VDD / 2 - TINY, False),
    (False, VDD / 2 - TINY, True), (False, VDD / 2 + TINY, False),
], ids=["rising-just-inside", "rising-just-past", "falling-just-inside", "falling-just-past"])
def test_step_passes_at_the_push_out_judge(stored, seen, passed):
    search = Search("setup", "rise" if stored else "fall", 0.01, 0.01, stored)
    settled = VDD if stored else 0.0
    assert sequential.step_passes(search, Step(0.1, seen, settled), VDD) is passed


def test_step_that_crosses_in_time_but_falls_back_fails():
    assert not sequential.step_passes(SETUP, Step(0.1, VDD, 0.5 * VDD), VDD)


def test_pulse_step_is_judged_by_its_late_level_alone():
    assert sequential.step_passes(PULSE, Step(0.5, VDD, 0.0), VDD)


def test_boundary_of_a_push_out_miss_moves_to_the_passing_side():
    # Steps below 0.05 ns settle but cross Q's half swing too late
    low, high = sequential.search_range(SETUP)
    rows = []
    for _ in range(sequential.STEPS):
        offset = (low + high) / 2
        late = VDD if offset >= 0.02 else 0.0
        seen = VDD if offset >= 0.05 else 0.0
        rows.append(Step(offset, seen, late))
        if offset >= 0.05:
            high = offset
        else:
            low = offset
    assert 0.05 <= sequential.boundary(SETUP, rows, VDD) <= 0.05 + resolution(SETUP) + 1e-12


# Printed steps of the constraint run
REFERENCE_NS = 0.4


def step_log(table, found=None, reference=REFERENCE_NS):
    found = found or [SETUP, HOLD][:len(table)]
    lines = ["Circuit: * zpg_dff_d0q0_1 constraints at tt"]
    lines += [f"REFERENCE {k} {reference * 1e-9:.6G}" for k, search in enumerate(found)
              if search.kind != "pulse"]
    for step in range(len(table[0])):
        for k, rows in enumerate(table):
            row = rows[step]
            lines.append(f"STEP {k} {row.offset * 1e-9:.6G} {row.seen:.6G} {row.late:.6G}")
    return "\n".join(lines) + "\n"


def test_read_steps_round_trip():
    table = [bisection(SETUP, 0.0431), bisection(HOLD, -0.254)]
    references, found = sequential.read_steps(step_log(table), [SETUP, HOLD])
    assert references == pytest.approx([REFERENCE_NS] * 2, rel=1e-5)
    for rows, expected in zip(found, table):
        assert [row.late for row in rows] == [row.late for row in expected]
        assert [row.seen for row in rows] == [row.seen for row in expected]
        assert [row.offset for row in rows] == pytest.approx(
            [row.offset for row in expected], rel=1e-5, abs=1e-9)


def test_read_steps_of_truncated_output_raises():
    text = step_log([bisection(SETUP, 0.0431), bisection(HOLD, -0.254)])
    cut = "\n".join(text.splitlines()[:-1]) + "\n"
    with pytest.raises(SearchError, match=f"trials 1 printed {sequential.STEPS - 1} of "
                                          f"{sequential.STEPS} steps; is the output truncated"):
        sequential.read_steps(cut, [SETUP, HOLD])


def test_read_steps_without_a_reference_raises():
    text = step_log([bisection(SETUP, 0.0431), bisection(HOLD, -0.254)])
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("REFERENCE 1"))
    with pytest.raises(SearchError, match="trials 1 printed no reference clock-to-Q"):
        sequential.read_steps(cut, [SETUP, HOLD])


def test_read_steps_of_a_pulse_needs_no_reference():
    text = step_log([bisection(PULSE, 0.9)], [PULSE])
    references, _ = sequential.read_steps(text, [PULSE])
    assert references == [None]


@pytest.mark.parametrize("share, ok", [(1 - 1e-4, True), (1 + 1e-4, False)],
                         ids=["just-inside", "just-past"])
def test_read_steps_with_a_reference_past_the_late_judge_raises(share, ok):
    reference = share * sequential.JUDGE_NS / (1 + sequential.PUSH_OUT)
    text = step_log([bisection(SETUP, 0.0431)], [SETUP], reference)
    if ok:
        sequential.read_steps(text, [SETUP])
    else:
        with pytest.raises(SearchError, match="puts the push-out judge outside"):
            sequential.read_steps(text, [SETUP])


@pytest.mark.parametrize("line", ["STEP 0 4.3E-11 1.8", "STEP 0 4.3E-11 1.8 1.8 extra",
                                  "STEP zero 1 1 1", "STEP 0 4.3E-11 1.8 nan-ish",
                                  "STEPS 0 1 1 1"],
                         ids=["missing-level", "extra-word", "bad-trial", "bad-number",
                              "wrong-keyword"])
def test_read_steps_of_garbled_line_raises(line):
    text = step_log([bisection(SETUP, 0.0431)]) + line + "\n"
    with pytest.raises(SearchError, match="unreadable step line"):
        sequential.read_steps(text, [SETUP])


def test_read_steps_of_a_value_that_is_not_a_number_raises():
    text = step_log([bisection(SETUP, 0.0431)]) + "STEP 0 4.3E-11 nan 1.8\n"
    with pytest.raises(SearchError, match="not a number"):
        sequential.read_steps(text, [SETUP])


@pytest.mark.parametrize("line", ["REFERENCE 0", "REFERENCE 0 x", "REFERENCE 3 1e-10",
                                  "REFERENCE 0 1e-10"],
                         ids=["missing-value", "bad-number", "unknown-trial", "twice"])
def test_read_steps_of_garbled_reference_raises(line):
    text = step_log([bisection(SETUP, 0.0431)]) + line + "\n"
    with pytest.raises(SearchError, match="reference line"):
        sequential.read_steps(text, [SETUP])


def test_read_steps_of_unknown_trial_raises():
    text = step_log([bisection(SETUP, 0.0431)]) + "STEP 1 4.3E-11 1.8 1.8\n"
    with pytest.raises(SearchError, match="step line of trial 1; the run has 1 trials"):
        sequential.read_steps(text, [SETUP])


# Ranges and trial waves
def crossing_of(wave, rising, after=0.0):
    moments, levels = zip(*wave.points)
    return measure.crossing(moments, [level * VDD for level in levels], VDD / 2, rising, after)


@pytest.mark.parametrize("data_slew, clock_slew", [(0.01, 0.01), (0.5, 1.5), (1.5, 0.01)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset_share", [0.0, 0.37, 1.0])
def test_setup_trial_puts_d_offset_before_the_clock(data_slew, clock_slew, edge, offset_share):
    search = Search("setup", edge, data_slew, clock_slew, edge == "rise")
    low, high = sequential.search_range(search)
    offset = low + offset_share * (high - low)
    data_wave, clock_wave, judge, length = sequential.trial_waves(search, offset)
    clock = crossing_of(clock_wave, True, sequential.TRIAL_START_NS)
    moved = crossing_of(data_wave, edge == "rise", sequential.TRIAL_START_NS - 0.1)
    assert clock - moved == pytest.approx(offset, abs=1e-9)
    assert judge == pytest.approx(clock + sequential.JUDGE_NS, abs=1e-9)
    assert data_wave.points[-1][1] == clock_wave.points[-1][1] == 0
    assert max(data_wave.points[-1][0], clock_wave.points[-1][0]) < length


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset_share", [0.0, 0.5, 1.0])
def test_hold_trial_puts_d_offset_after_the_clock(edge, offset_share):
    search = Search("hold", edge, 0.5, 0.5, edge == "fall")
    low, high = sequential.search_range(search)
    offset = low + offset_share * (high - low)
    data_wave, clock_wave, judge, _ = sequential.trial_waves(search, offset)
    clock = crossing_of(clock_wave, True, sequential.TRIAL_START_NS)
    first = crossing_of(data_wave, edge == "fall", sequential.TRIAL_START_NS - 0.1)
    moved = crossing_of(data_wave, edge == "rise", first)
    assert moved - clock == pytest.approx(offset, abs=1e-9)
    assert clock - first > sequential.SAFE_SETUP_NS


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pulse_trial_width_between_crossings(edge):
    search = Search("pulse", edge, sequential.DATA_SLEW_NS, 0.15, True)
    low, _ = sequential.search_range(search)
    data_wave, clock_wave, judge, _ = sequential.trial_waves(search, low + 0.2)
    first = crossing_of(clock_wave, edge == "rise", sequential.TRIAL_START_NS)
    second = crossing_of(clock_wave, edge != "rise", first)
    assert second - first == pytest.approx(low + 0.2, abs=1e-9)
    assert judge == pytest.approx(second + sequential.JUDGE_NS, abs=1e-9)


def test_pulse_range_starts_just_past_its_own_edges():
    low, _ = sequential.search_range(Search("pulse", "rise", 0.05, 0.15, True))
    assert measure.ramp_duration(0.15) < low < measure.ramp_duration(0.15) + 0.002


@pytest.mark.parametrize("search", sequential.searches(), ids=sequential.describe)
def test_moving_points_shift_with_the_offset(search):
    name, shifted = sequential.moving_points(search)
    assert name == ("D" if search.kind in ("setup", "hold") else "CLK")
    assert len(shifted) == 2


def test_searches_cover_the_grid_and_both_pulse_levels():
    found = sequential.searches()
    assert len(found) == 2 * 2 * 9 + 2 * 3 * 2
    assert {(s.kind, s.edge, s.stored) for s in found if s.kind != "pulse"} == {
        ("setup", "rise", True), ("setup", "fall", False),
        ("hold", "rise", False), ("hold", "fall", True)}


def test_wave_edge_before_the_last_point_raises():
    wave = sequential.Wave()
    wave.edge(1.0, 0.1, 1)
    with pytest.raises(ValueError, match="edge at 1.05 ns does not follow the last point at 1.1"):
        wave.edge(1.05, 0.1, 0)


# Constraint tables
def searches_with(limits):
    found = sequential.searches()
    return found, [limits(search) for search in found]


@pytest.mark.parametrize("order", [(0.3, 0.6), (0.6, 0.3)], ids=["larger-last", "larger-first"])
def test_pulse_row_keeps_the_longer_stored_level(order):
    def limit(search):
        if search.kind == "pulse":
            return order[0] if search.stored else order[1]
        return 0.1
    found, limits = searches_with(limit)
    _, _, pulse = sequential.constraint_tables(found, limits)
    assert pulse["rise"] == pytest.approx([0.6] * 3)


def test_setup_grid_rows_are_d_slews_and_columns_clk_slews():
    def limit(search):
        return 10 * search.data_slew + search.clock_slew
    found, limits = searches_with(limit)
    setup, hold, _ = sequential.constraint_tables(found, limits)
    slews = sequential.CONSTRAINT_SLEWS
    expected = [[10 * d + c for c in slews] for d in slews]
    for grid in (setup["rise"], setup["fall"], hold["rise"], hold["fall"]):
        numpy.testing.assert_allclose(grid, expected, rtol=1e-12)


def test_constraint_table_with_a_missing_point_raises():
    found, limits = searches_with(lambda search: 0.1)
    with pytest.raises(SearchError, match="constraint table rise misses grid points"):
        sequential.constraint_tables(found[1:], limits[1:])


# Energy and charge in a window
EVENT = sequential.Event("clock_q_rise", "CLK", 0.07, 1.0, 3.0, True, 0.07)


def test_window_energy_of_a_steady_current():
    # 1 mA over the 2 ns window delivers 2 pC, 3.6 pJ at 1.8 V
    time = numpy.array([0.0, 4.0])
    supply = numpy.array([-1e-3, -1e-3])
    falling = sequential.window_energy(time, supply, VDD, 0.01, EVENT, False, 0.0)
    rising = sequential.window_energy(time, supply, VDD, 0.01, EVENT, True, 0.0)
    assert falling == pytest.approx(3.6, rel=1e-9)
    assert falling - rising == pytest.approx(0.01 * VDD * VDD, rel=1e-9)


def test_window_energy_leaves_leakage_out():
    time = numpy.array([0.0, 4.0])
    supply = numpy.array([-1e-9, -1e-9])
    # 1 nA at 1.8 V is 1.8 nW, over the 2 ns window 3.6e-18 J
    assert sequential.window_energy(time, supply, VDD, 0.0, EVENT, False, 1.8) == pytest.approx(
        0.0, abs=1e-12)
    assert sequential.window_energy(time, supply, VDD, 0.0, EVENT, False, 0.0) == pytest.approx(
        3.6e-6, rel=1e-9)


def test_window_charge_of_either_sign():
    time = numpy.array([0.0, 4.0])
    assert sequential.window_charge(time, numpy.array([2e-6, 2e-6]), EVENT) == pytest.approx(
        4e-15, rel=1e-9)
    assert sequential.window_charge(time, numpy.array([-2e-6, -2e-6]), EVENT) == pytest.approx(
        4e-15, rel=1e-9)


@pytest.mark.parametrize("order", [(2e-15, 3e-15), (3e-15, 2e-15)],
                         ids=["larger-last", "larger-first"])
def test_pin_capacitance_keeps_the_larger_charge(order):
    charges = {("CLK", "rise"): list(order), ("CLK", "fall"): [1.8e-15]}
    assert sequential.pin_capacitance(charges, ("CLK",), VDD) == {
        "CLK": pytest.approx((3e-15 / VDD * 1e12, 1.8e-15 / VDD * 1e12))}


def test_pin_capacitance_without_an_edge_raises():
    with pytest.raises(measure.MeasureError, match="no fall edge of pin SLEEP"):
        sequential.pin_capacitance({("SLEEP", "rise"): [1e-15]}, ("SLEEP",), VDD)


# Leakage states
def test_leakage_conditions_name_every_pin_and_the_forced_output():
    found = [sequential.leakage_condition(CELL, state)[0] for state in sequential.LEAKAGE_STATES]
    assert found[0] == "!CLK & !D & !SLEEP & !Q"
    assert found[1] == "!CLK & D & !SLEEP & Q"
    assert found[-1] == "!CLK & !D & SLEEP & !Q"
    assert len(set(found)) == len(found)


def test_leakage_state_with_clk_high_and_d_apart_from_the_stored_level_raises():
    with pytest.raises(ValueError, match="with CLK high the stored level follows D"):
        sequential.leakage_waves(FLOP, (True, True, False, False))


def leakage_raw(levels):
    raw = {}
    for n, level in enumerate(levels):
        raw[f"v(q_{n})"] = numpy.array([VDD / 2, level])
        raw[f"i(vsup_{n})"] = numpy.array([0.0, -(n + 1) * 1e-12])
    return raw


def shown_levels(offset):
    """Q of each leakage state, `offset` away from its rail toward the other."""
    levels = []
    for state in sequential.LEAKAGE_STATES:
        _, shown = sequential.leakage_condition(CELL, state)
        levels.append(VDD - offset if shown else offset)
    return levels


def test_leakage_from_the_supply_current_at_the_end():
    found = sequential.leakage(leakage_raw(shown_levels(0.0)), CELL, VDD)
    assert list(found.values()) == pytest.approx(
        [(n + 1) * 1e-12 * VDD * 1e9 for n in range(len(sequential.LEAKAGE_STATES))])


@pytest.mark.parametrize("share, ok", [(sequential.BAND - 1e-6, True),
                                       (sequential.BAND + 1e-6, False)],
                         ids=["just-inside", "just-past"])
def test_leakage_state_that_lost_its_level_raises(share, ok):
    raw = leakage_raw(shown_levels(share * VDD))
    if ok:
        sequential.leakage(raw, CELL, VDD)
    else:
        with pytest.raises(measure.MeasureError, match="leakage state .*: Q sits at"):
            sequential.leakage(raw, CELL, VDD)


# Instance nodes
def test_instance_nodes_map_pins_and_every_rail():
    assert sequential.instance_nodes(PORTS, CELL, 3) == [
        "d_3", "clk_3", "sleep_3", "q_3", "sup_3", "0", "sup_3", "0", "sup_3", "0", "sup_3", "0"]


def test_instance_nodes_of_unknown_port_raise():
    with pytest.raises(ValueError, match="port NOKIT is neither a pin nor a supply"):
        sequential.instance_nodes(PORTS + ["NOKIT"], CELL, 0)


def test_instance_nodes_without_a_pin_raise():
    with pytest.raises(ValueError, match="netlist has no port SLEEP"):
        sequential.instance_nodes([port for port in PORTS if port != "SLEEP"], CELL, 0)


# Table figures from a stand-in run with known edges
SLEWS = [0.07, 0.15]
LOADS = [0.0034, 0.0088]
KIND_DELAY = {"clock_q_rise": 0.2, "clock_q_fall": 0.5, "forcing_q_fall": 0.05,
              "forcing_q_rise": 0.12}


def known_delay(kind, slew, load):
    return KIND_DELAY[kind] + 0.1 * slew + 10.0 * load


def known_ramp(rising, load):
    return (0.08 if rising else 0.04) + 20.0 * load


def stand_in_tran(slews, loads):
    """Waves of the table run in which Q follows each event with known figures."""
    waves, events, stop = sequential.table_timeline(FLOP, slews)
    time = numpy.linspace(0.0, stop, 400001)
    tran = {"time": time * 1e-9}
    for n, load in enumerate(loads):
        for pin, wave in waves.items():
            moments, levels = zip(*wave.points)
            tran[f"v({pin.lower()}_{n})"] = numpy.interp(time, moments,
                                                         [level * VDD for level in levels])
            tran[f"i(v{pin.lower()}_{n})"] = numpy.zeros_like(time)
        points = [(0.0, 0.0)]
        for event in events:
            if event.kind in sequential.TABLE_EVENTS:
                rising = sequential.TABLE_EVENTS[event.kind]
                middle = (event.start + measure.ramp_duration(event.slew) / 2
                          + known_delay(event.kind, event.slew, load))
                ramp = known_ramp(rising, load)
                points += [(middle - ramp / 2, 0.0 if rising else VDD),
                           (middle + ramp / 2, VDD if rising else 0.0)]
        points.append((stop, points[-1][1]))
        tran[f"v(q_{n})"] = numpy.interp(time, *zip(*points))
        tran[f"i(vsup_{n})"] = numpy.zeros_like(time)
    return tran, events


def test_table_figures_put_each_edge_in_its_table():
    tran, events = stand_in_tran(SLEWS, LOADS)
    tables, _, _ = sequential.table_figures(tran, CELL, VDD, SLEWS, LOADS, events, 0.0)
    names = {"clock": ("clock_q_rise", "clock_q_fall"), "forcing": ("forcing_q_rise",
                                                                    "forcing_q_fall")}
    for arc, (rise, fall) in names.items():
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                table = tables[arc]
                assert table.cell_rise[i, j] == pytest.approx(known_delay(rise, slew, load),
                                                              abs=1e-4)
                assert table.cell_fall[i, j] == pytest.approx(known_delay(fall, slew, load),
                                                              abs=1e-4)
                assert table.rise_transition[i, j] == pytest.approx(
                    0.6 * known_ramp(True, load), abs=1e-4)
                assert table.fall_transition[i, j] == pytest.approx(
                    0.6 * known_ramp(False, load), abs=1e-4)


def test_table_figures_without_a_q_edge_raise():
    tran, events = stand_in_tran(SLEWS, LOADS)
    tran["v(q_1)"] = numpy.zeros_like(tran["v(q_1)"])
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        sequential.table_figures(tran, CELL, VDD, SLEWS, LOADS, events, 0.0)


def test_table_figures_without_a_vector_raise():
    tran, events = stand_in_tran(SLEWS, LOADS)
    del tran["i(vsup_0)"]
    with pytest.raises(ngspice.SimulationError, match="no current of source vsup_0"):
        sequential.table_figures(tran, CELL, VDD, SLEWS, LOADS, events, 0.0)


# Pin energies from a stand-in run with a known charge in each window
def known_charge(event):
    """Charge in C that the stand-in supply gives in an event's window."""
    code = {"data": 1, "data_clock_high": 2, "clock_held": 3, "clock_fall": 4}.get(event.kind, 9)
    return 1e-15 * (code + 0.1 * bool(event.level) + 0.01 * event.rising + event.slew)


def stand_in_energy_tran(slews, loads):
    """The stand-in run with 0.5 ns current boxes at the start of each event's window."""
    tran, events = stand_in_tran(slews, loads)
    time = tran["time"] * 1e9
    current = numpy.zeros_like(time)
    for event in events:
        inside = (time >= event.start + 0.1) & (time < event.start + 0.6)
        current[inside] = -known_charge(event) / 0.5e-9
    for n in range(len(loads)):
        tran[f"i(vsup_{n})"] = current
    return tran, events


def test_pin_energies_go_under_their_pin_condition_and_edge():
    tran, events = stand_in_energy_tran(SLEWS, LOADS)
    _, _, power = sequential.table_figures(tran, CELL, VDD, SLEWS, LOADS, events, 0.0)
    data, clock = sequential.power_conditions(CELL)
    expected = {
        ("D", data[False]): ("data", None), ("D", data[True]): ("data_clock_high", None),
        ("CLK", clock[False]): ("clock", False), ("CLK", clock[True]): ("clock", True),
    }
    assert set(power) == set(expected)
    for key, (kind, level) in expected.items():
        energy = power[key]
        assert energy.slews == tuple(SLEWS)
        for i, slew in enumerate(SLEWS):
            for rising, values in ((True, energy.rise), (False, energy.fall)):
                if kind == "clock":
                    name = "clock_held" if rising else "clock_fall"
                else:
                    name = kind
                event = sequential.Event(name, key[0], slew, 0, 0, rising, slew, level)
                assert values[i] == pytest.approx(known_charge(event) * VDD * 1e12, rel=2e-3), (
                    key, rising, slew)


def test_pin_energy_conditions_hold_q_where_d_is():
    data, clock = sequential.power_conditions(CELL)
    assert data == {False: "!CLK", True: "CLK"}
    assert clock == {False: "!D & !SLEEP & !Q", True: "D & !SLEEP & Q"}


def test_pin_energy_without_an_edge_raises():
    energies = {("D", "!CLK", "rise", 0.07): [0.001]}
    with pytest.raises(measure.MeasureError, match="pin D when !CLK: no fall edge at slew 0.07"):
        sequential.pin_power(CELL, energies, [0.07])


def test_timeline_holds_q_through_every_pin_energy_edge():
    # Every edge that measures pin energy must leave the stored level alone
    waves, events, _ = sequential.table_timeline(FLOP, SLEWS)
    for event in events:
        if sequential.pin_energy_keys(CELL, event) is None:
            continue
        clock = numpy.interp(event.start, *zip(*waves["CLK"].points))
        if event.kind.startswith("data"):
            assert (clock > 0.5) == (event.kind == "data_clock_high"), event
        else:
            data = numpy.interp(event.start, *zip(*waves["D"].points))
            assert (data > 0.5) == event.level, event


# Whole characterisation with ngspice replaced
def test_characterise_with_truncated_constraint_output_raises(monkeypatch, tmp_path):
    tran, events = stand_in_tran(list(sequential.BASE_SLEWS), list(sequential.BASE_LOADS))
    leak = leakage_raw(shown_levels(0.0))

    def session(deck, folder, raws, init):
        if "tran.raw" in raws:
            return {"tran.raw": tran, "leakage.raw": leak}, ""
        found = sequential.searches()
        table = [bisection(search, 0.1) for search in found]
        return {}, "\n".join(step_log(table, found).splitlines()[:-5])

    monkeypatch.setattr(ngspice, "session", session)
    with pytest.raises(SearchError, match="is the output truncated"):
        sequential.characterise(CELL, TT, "zpg_dff_d0q0_1.spice", PORTS, "gmin=1e-15",
                                "sky130.lib.spice", tmp_path)


def test_characterise_without_extracted_netlist_names_signoff_extract(tmp_path):
    with pytest.raises(FileNotFoundError,
                       match="no extracted netlist .*zpg_dff_d0q0_1.spice; run 'signoff extract "
                             "signoff/zpg.toml zpg_dff_d0q0_1' first"):
        characterise.run_one("zpg_dff_d0q0_1", "tt", tmp_path)


def test_ngspice_with_missing_netlist_raises(tmp_path):
    deck = "\n".join(["* missing netlist", f'.include "{tmp_path / "nokit.spice"}"',
                      "X0 a b nokit", ".control", "tran 1p 1n", "quit", ".endc", ".end"]) + "\n"
    with pytest.raises(ngspice.SimulationError, match="Could not find include file .*nokit.spice"):
        ngspice.session(deck, tmp_path / "run", (), sequential.SPICE_INIT)


# Constraint run of real ngspice on the schematic
SCHEMATIC = ROOT / "cells" / "zpg_dff_d0q0_1" / "zpg_dff_d0q0_1.spice"


def test_constraint_run_bisects_every_trial_at_once(tmp_path):
    # One trial of each kind, their printed steps read back through the bisection
    found = [Search("setup", "fall", 0.5, 0.01, False), Search("hold", "rise", 0.01, 0.01, False),
             Search("pulse", "fall", sequential.DATA_SLEW_NS, 0.01, True)]
    text = sequential.constraint_deck(CELL, TT, SCHEMATIC, PORTS, config.spice_options(),
                                      config.model_library(), found, sequential.BASE_LOADS[0])
    _, log = ngspice.session(text, tmp_path, (), sequential.SPICE_INIT)
    references, rows = sequential.read_steps(log, found)
    limits = [sequential.boundary(search, row, VDD) for search, row in zip(found, rows)]
    for search, limit in zip(found, limits):
        low, high = sequential.search_range(search)
        assert low + 0.01 < limit < high - 0.01, (sequential.describe(search), limit)


# Liberty and Verilog views of a stand-in result
def plane(scale):
    slews, loads = list(sequential.BASE_SLEWS), list(sequential.BASE_LOADS)
    grid = numpy.array([[scale * (0.1 + slew + 5 * load) for load in loads] for slew in slews])
    return Tables(slews, loads, grid, 1.5 * grid, 0.8 * grid, 0.6 * grid, 0.01 + 0 * grid,
                  0.02 + 0 * grid)


def stand_in_result():
    slews = sequential.CONSTRAINT_SLEWS
    square = numpy.array([[0.05 + 0.1 * d + 0.02 * c for c in slews] for d in slews])
    leak = {sequential.leakage_condition(CELL, state)[0]: 0.01 * (n + 1)
            for n, state in enumerate(sequential.LEAKAGE_STATES)}
    return sequential.Result(
        plane(1.0), plane(0.4), leak,
        {"D": (0.0013, 0.0014), "CLK": (0.0015, 0.0016), "SLEEP": (0.0023, 0.0022)}, slews,
        {"rise": square, "fall": square + 0.03}, {"rise": -square, "fall": 0.02 - square},
        {"rise": numpy.array([0.6, 0.85, 2.51]), "fall": numpy.array([0.13, 0.85, 2.51])},
        stand_in_power())


def stand_in_power():
    data, clock = sequential.power_conditions(CELL)
    slews = tuple(sequential.BASE_SLEWS)
    power = {}
    for pin, conditions, scale in (("D", data, 0.001), ("CLK", clock, 0.01)):
        for n, condition in enumerate(conditions.values()):
            rise = tuple(scale * (n + 1) * (1 + slew) for slew in slews)
            power[(pin, condition)] = sequential.PinEnergy(slews, rise, tuple(-0.5 * r for r in rise))
    return power


def write_library_text():
    return liberty.library_text("zpg12_tt", TT, [(CELL, 39.4128, stand_in_result())],
                                "tests/test_char_sequential.py")


def write_library(folder):
    path = Path(folder) / "zpg12_tt.lib"
    path.write_text(write_library_text())
    return path


def test_liberty_flip_flop_group():
    text = write_library_text()
    assert 'ff ("IQ", "IQN") {' in text and 'next_state : "D";' in text
    assert 'clocked_on : "CLK";' in text and "clock : true;" in text
    assert 'function : "(IQ&!SLEEP)";' in text
    assert 'voltage_map ("VDDV", 1.8);' in text and 'voltage_map ("VSSV", 0);' in text
    for kind in ("setup_rising", "hold_rising", "min_pulse_width", "rising_edge"):
        assert f'timing_type : "{kind}";' in text
    assert 'timing_sense : "negative_unate";' in text


def test_liberty_states_the_push_out_criterion():
    text = write_library_text()
    assert "clock-to-Q exceeds its long-setup or long-hold value by 10%" in text.splitlines()[1]
    assert "define (violation_delay_degrade_pct, timing, float);" in text
    assert text.count("violation_delay_degrade_pct : 10;") == 2


@pytest.mark.parametrize("pin, conditions", [("D", ("!CLK", "CLK")),
                                             ("CLK", ("!D & !SLEEP & !Q", "D & !SLEEP & Q"))])
def test_liberty_input_pins_carry_energy_for_each_condition(pin, conditions):
    block = pin_block(write_library_text(), pin)
    power = stand_in_power()
    for condition in conditions:
        at = block.index(f'when : "{condition}";')
        group = block[at:block.index("internal_power", at) if "internal_power" in block[at:]
                      else len(block)]
        assert 'rise_power ("energy_7")' in group and 'fall_power ("energy_7")' in group
        expected = ", ".join(liberty.number(v) for v in power[(pin, condition)].rise)
        assert f'values ("{expected}");' in group
    assert 'power_lut_template ("energy_7")' in write_library_text()


def pin_block(text, pin):
    start = text.index(f'pin ("{pin}")')
    return text[start:text.index("\n    }", start)]


@pytest.mark.parametrize("pin, power, ground", [("D", "KAPWR", "VSSV"), ("CLK", "KAPWR", "VSSV"),
                                                ("SLEEP", "VDDV", "KAGND"),
                                                ("Q", "VDDV", "KAGND")])
def test_liberty_pins_name_the_rails_of_their_first_stage(pin, power, ground):
    block = pin_block(write_library_text(), pin)
    assert f'related_power_pin : "{power}";' in block
    assert f'related_ground_pin : "{ground}";' in block


def test_opensta_reads_the_flip_flop_with_no_warning(tmp_path):
    path = write_library(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell zpg12_tt/zpg_dff_d0q0_1\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"(?i)warning|error", log), log
    assert "function=IQ*!SLEEP" in log, log


def test_yosys_reads_the_flip_flop(tmp_path):
    path = write_library(tmp_path)
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr


def test_verilog_model_takes_its_figures_from_liberty(tmp_path):
    path = write_library(tmp_path)
    text = verilog.model(CELL, path)
    result = stand_in_result()
    slew = 0.05
    load = 4 * 0.00135
    rise = result.clock.cell_rise
    expected_rise = measure.bilinear(result.clock.slews, result.clock.loads, rise, slew, load)
    assert "always @(posedge CLK) iq <= D;" in text
    assert "assign Q = iq & ~SLEEP;" in text
    assert f"(posedge CLK => (Q +: D)) = ({expected_rise:.4f}," in text
    setup = measure.bilinear(result.constraint_slews, result.constraint_slews,
                             result.setup["fall"], slew, slew)
    assert f"$setup(negedge D, posedge CLK, {setup:.4f});" in text
    hold = measure.bilinear(result.constraint_slews, result.constraint_slews,
                            result.hold["rise"], slew, slew)
    assert f"$hold(posedge CLK, posedge D, {hold:.4f});" in text
    width = measure.interpolate(result.constraint_slews, result.pulse["fall"], slew)
    assert f"$width(negedge CLK, {width:.4f});" in text

    # Compile the model
    model = tmp_path / "zpg_dff_d0q0_1.v"
    model.write_text(text)
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "model.out"), str(model)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr


def test_verilog_model_of_a_library_without_the_cell_raises():
    path = ROOT / "tests" / "cases" / "kit_comparison" / "linear.lib"
    with pytest.raises(liberty_reader.LibertyError, match="linear.lib: no cell zpg_dff_d0q0_1"):
        verilog.model(CELL, path)
