# Characteriser measurement tests

import re

import numpy
import pytest

from char import cells, combinational, config, ngspice
from char.measure import (MeasureError, bilinear, crossing, delay, integral, interpolate,
                          least, ramp_duration, transition, worst)

# A step well below any tolerance of the characteriser
TINY = 1e-9


# Threshold crossing
def test_crossing_rising_is_interpolated_exactly():
    assert crossing([0, 1, 2, 3], [0, 0, 2, 2], 0.5, rising=True) == 1.25


def test_crossing_falling_is_interpolated_exactly():
    assert crossing([0, 1, 2, 3], [2, 2, 0, 0], 1.5, rising=False) == 1.25


def test_crossing_of_the_other_sense_is_not_found():
    with pytest.raises(MeasureError, match="no falling crossing of 0.5"):
        crossing([0, 1, 2, 3], [0, 0, 2, 2], 0.5, rising=False)


@pytest.mark.parametrize("rising, values", [(True, [0, 1, 2]), (False, [2, 1, 0])],
                         ids=["rising", "falling"])
def test_crossing_through_a_sample_on_the_level_is_found(rising, values):
    assert crossing([0, 1, 2], values, 1.0, rising) == 1.0


@pytest.mark.parametrize("rising, values", [(True, [0, 1, 0]), (False, [2, 1, 2])],
                         ids=["rising", "falling"])
def test_crossing_of_a_peak_exactly_at_the_level_is_not_a_crossing(rising, values):
    # The docstring says a waveform that only touches the level does not cross
    with pytest.raises(MeasureError):
        crossing([0, 1, 2], values, 1.0, rising)


@pytest.mark.parametrize("rising, values, moment", [
    (True, [0, 1 + TINY, 0], 1 / (1 + TINY)),
    (False, [2, 1 - TINY, 2], 1 / (1 + TINY)),
], ids=["rising", "falling"])
def test_crossing_of_a_peak_just_past_the_level_is_found(rising, values, moment):
    assert crossing([0, 1, 2], values, 1.0, rising) == pytest.approx(moment, abs=1e-15)


@pytest.mark.parametrize("rising, values", [(True, [0, 1 - TINY, 0]), (False, [2, 1 + TINY, 2])],
                         ids=["rising", "falling"])
def test_crossing_of_a_peak_just_short_of_the_level_raises(rising, values):
    with pytest.raises(MeasureError, match="no .* crossing of 1 after 0"):
        crossing([0, 1, 2], values, 1.0, rising)


# Two rising crossings of 1, at 0.5 and at 2.5
TWO_EDGES = ([0, 1, 2, 3], [0, 2, 0, 2])


@pytest.mark.parametrize("after, moment", [
    (0.5 - TINY, 0.5),
    (0.5 + TINY, 2.5),
    (0.3, 0.5),
    (0.7, 2.5),
    (2.5 - TINY, 2.5),
], ids=["just-before-first", "just-after-first", "inside-first-interval-before",
        "inside-first-interval-after", "just-before-second"])
def test_crossing_before_after_is_ignored(after, moment):
    assert crossing(*TWO_EDGES, 1.0, True, after=after) == moment


def test_crossing_just_after_the_last_is_not_found():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(*TWO_EDGES, 1.0, True, after=2.5 + TINY)


@pytest.mark.parametrize("time, values", [
    ([0, 1, 2], [0, 1]),
    ([0, 1], [0, 1, 2]),
    ([0], [0]),
    ([], []),
], ids=["fewer-values", "more-values", "one-sample", "empty"])
def test_crossing_of_bad_arrays_raises(time, values):
    with pytest.raises(MeasureError, match="equal time and value arrays of two or more"):
        crossing(time, values, 0.5, True)


# Delay from source to target at 50% of 2 V
RISING_AT_1_5 = [0, 0, 2, 2, 2]
FALLING_AT_1_5 = [2, 2, 0, 0, 0]
RISING_AT_2_5 = [0, 0, 0, 2, 2]
FALLING_AT_2_5 = [2, 2, 2, 0, 0]
FALLING_AT_0_5 = [2, 0, 0, 0, 0]
STEPS = [0, 1, 2, 3, 4]


@pytest.mark.parametrize("source, target, source_rising, target_rising, expected", [
    (RISING_AT_1_5, FALLING_AT_2_5, True, False, 1.0),
    (FALLING_AT_1_5, RISING_AT_2_5, False, True, 1.0),
    (RISING_AT_1_5, RISING_AT_2_5, True, True, 1.0),
    (FALLING_AT_1_5, FALLING_AT_2_5, False, False, 1.0),
    (RISING_AT_1_5, FALLING_AT_0_5, True, False, -1.0),
], ids=["input-rise-output-fall", "input-fall-output-rise", "both-rise", "both-fall",
        "negative-output-before-input"])
def test_delay(source, target, source_rising, target_rising, expected):
    assert delay(STEPS, source, target, 2.0, source_rising, target_rising) == expected


def test_delay_with_wrong_target_sense_raises():
    with pytest.raises(MeasureError, match="no rising crossing of 1"):
        delay(STEPS, RISING_AT_1_5, FALLING_AT_2_5, 2.0, True, True)


# Transition from 20 to 80% on a straight ramp of 2 ns
@pytest.mark.parametrize("values, rising", [([0, 0, 1.8, 1.8], True), ([1.8, 1.8, 0, 0], False)],
                         ids=["rising", "falling"])
def test_transition_of_straight_ramp(values, rising):
    assert transition([0, 1, 3, 4], values, 1.8, rising) == pytest.approx(1.2, abs=1e-12)


def test_transition_of_edge_stopping_between_thresholds_raises():
    with pytest.raises(MeasureError, match="no rising crossing of 1.44"):
        transition([0, 1, 3, 4], [0, 0, 1.4, 1.4], 1.8, True)


@pytest.mark.parametrize("lower, upper", [(0.8, 0.2), (0.5, 0.5), (0.0, 0.8), (0.2, 1.0),
                                          (-0.1, 0.8)],
                         ids=["swapped", "equal", "lower-zero", "upper-one", "lower-negative"])
def test_transition_thresholds_out_of_order_raise(lower, upper):
    with pytest.raises(MeasureError, match="not ordered inside 0 to 1"):
        transition([0, 1, 3, 4], [0, 0, 1.8, 1.8], 1.8, True, lower=lower, upper=upper)


# Straight ramp of signoff's input
@pytest.mark.parametrize("slew, duration", [(0.06, 0.1), (0.07, 0.07 / 0.6), (1.5, 2.5)])
def test_ramp_duration_is_slew_over_0_6(slew, duration):
    assert ramp_duration(slew) == pytest.approx(duration, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, -0.01])
def test_ramp_duration_of_non_positive_slew_raises(slew):
    with pytest.raises(MeasureError, match="is not positive"):
        ramp_duration(slew)


# Trapezoidal integral
def test_integral_of_line_with_interpolated_ends():
    assert integral([0, 1, 2], [0, 2, 4], 0.5, 1.5) == pytest.approx(2.0, abs=1e-15)


def test_integral_of_peak_with_interpolated_ends():
    assert integral([0, 1, 2], [0, 2, 0], 0.5, 1.5) == pytest.approx(1.5, abs=1e-15)


def test_integral_over_whole_waveform():
    assert integral([0, 1, 2], [0, 2, 0], 0.0, 2.0) == pytest.approx(2.0, abs=1e-15)


@pytest.mark.parametrize("start, end", [(-TINY, 1.0), (1.0, 2 + TINY), (1.5, 0.5), (1.0, 1.0)],
                         ids=["start-before-data", "end-after-data", "reversed", "empty"])
def test_integral_outside_the_data_raises(start, end):
    with pytest.raises(MeasureError, match="lies outside the waveform"):
        integral([0, 1, 2], [0, 2, 0], start, end)


# Linear interpolation in a table
def test_interpolate_is_exact_on_linear_data():
    index = [1.0, 2.0, 4.0]
    values = [3 * x + 1 for x in index]
    for x in (1.0, 1.5, 2.0, 3.0, 4.0):
        assert interpolate(index, values, x) == pytest.approx(3 * x + 1, abs=1e-12)


@pytest.mark.parametrize("x", [1.0 - TINY, 4.0 + TINY], ids=["below-first", "above-last"])
def test_interpolate_just_past_an_end_raises(x):
    with pytest.raises(MeasureError, match="outside the table index 1 to 4"):
        interpolate([1.0, 2.0, 4.0], [4.0, 7.0, 13.0], x)


@pytest.mark.parametrize("index", [[1.0, 2.0, 2.0], [1.0, 3.0, 2.0], [1.0]],
                         ids=["repeated", "falling", "single"])
def test_interpolate_with_bad_index_raises(index):
    with pytest.raises(MeasureError, match="must rise strictly"):
        interpolate(index, [0.0] * len(index), 1.0)


def test_interpolate_with_values_of_wrong_length_raises():
    with pytest.raises(ValueError):
        interpolate([1.0, 2.0, 4.0], [4.0, 7.0], 1.5)


# Bilinear interpolation in a table of input slew by load
SLEWS = [0.01, 0.07, 0.35]
LOADS = [0.0005, 0.0088, 0.06, 0.155]


def plane(slew, load):
    """A function that bilinear interpolation reproduces exactly, and not symmetric."""
    return 0.02 + 0.6 * slew + 4.5 * load + 11.0 * slew * load


def test_bilinear_is_exact_on_bilinear_data():
    table = [[plane(slew, load) for load in LOADS] for slew in SLEWS]
    for slew, load in [(0.01, 0.0005), (0.35, 0.155), (0.05, 0.03), (0.2, 0.1), (0.07, 0.0088)]:
        assert bilinear(SLEWS, LOADS, table, slew, load) == pytest.approx(plane(slew, load),
                                                                          abs=1e-12)


@pytest.mark.parametrize("slew, load", [
    (0.01 - TINY, 0.01), (0.35 + TINY, 0.01), (0.1, 0.0005 - TINY), (0.1, 0.155 + TINY),
], ids=["slew-below", "slew-above", "load-below", "load-above"])
def test_bilinear_just_past_an_end_raises(slew, load):
    table = [[plane(slew, load) for load in LOADS] for slew in SLEWS]
    with pytest.raises(MeasureError, match="outside the table index"):
        bilinear(SLEWS, LOADS, table, slew, load)


def test_bilinear_with_transposed_table_raises():
    table = [[plane(slew, load) for slew in SLEWS] for load in LOADS]
    with pytest.raises(MeasureError, match=r"shape \(4, 3\) does not fit"):
        bilinear(SLEWS, LOADS, table, 0.07, 0.0088)


def test_bilinear_with_missing_row_raises():
    table = [[plane(slew, load) for load in LOADS] for slew in SLEWS[:2]]
    with pytest.raises(MeasureError, match="does not fit its indices"):
        bilinear(SLEWS, LOADS, table, 0.07, 0.0088)


def test_bilinear_with_non_increasing_index_raises():
    table = [[plane(slew, load) for load in LOADS] for slew in SLEWS]
    with pytest.raises(MeasureError, match="must rise strictly"):
        bilinear([0.01, 0.35, 0.07], LOADS, table, 0.05, 0.0088)


# Worst and least picks
@pytest.mark.parametrize("values", [{"low": 1.0, "high": 2.0}, {"high": 2.0, "low": 1.0}],
                         ids=["larger-last", "larger-first"])
def test_worst_picks_larger(values):
    assert worst(values) == ("high", 2.0)


@pytest.mark.parametrize("values", [{"low": 1.0, "high": 2.0}, {"high": 2.0, "low": 1.0}],
                         ids=["smaller-first", "smaller-last"])
def test_least_picks_smaller(values):
    assert least(values) == ("low", 1.0)


@pytest.mark.parametrize("values", [{"a": -0.03, "b": -0.01}, {"b": -0.01, "a": -0.03}],
                         ids=["larger-last", "larger-first"])
def test_worst_and_least_of_negative_delays(values):
    assert worst(values) == ("b", -0.01)
    assert least(values) == ("a", -0.03)


@pytest.mark.parametrize("pick", [worst, least], ids=["worst", "least"])
def test_pick_of_nothing_raises(pick):
    with pytest.raises(MeasureError, match="nothing to pick"):
        pick({})


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)], ids=["larger-last", "larger-first"])
def test_keep_worst_keeps_larger(order):
    entry = {}
    for value in order:
        combinational.keep_worst(entry, {"cell_rise": value})
    assert entry == {"cell_rise": 2.0}


def test_keep_worst_takes_first_negative_value_as_it_is():
    assert combinational.keep_worst({}, {"cell_fall": -0.02}) == {"cell_fall": -0.02}


@pytest.mark.parametrize("order", [(-0.03, -0.01), (-0.01, -0.03)],
                         ids=["larger-last", "larger-first"])
def test_keep_worst_of_negative_delays(order):
    entry = {}
    for value in order:
        combinational.keep_worst(entry, {"cell_fall": value})
    assert entry == {"cell_fall": -0.01}


def test_keep_worst_takes_each_figure_on_its_own():
    entry = combinational.keep_worst({}, {"cell_rise": 1.0, "cell_fall": 3.0})
    combinational.keep_worst(entry, {"cell_rise": 2.0, "cell_fall": 2.0})
    assert entry == {"cell_rise": 2.0, "cell_fall": 3.0}


# Pin capacitance, the larger over the arcs of a pin
MIDDLE = (combinational.BASE_SLEWS[3], combinational.BASE_LOADS[3])


def charges(rise_ff, fall_ff, vdd=1.8):
    """Figures of one arc at the middle grid point, drawing C VDD for C in fF."""
    return {MIDDLE: {"rise_charge": rise_ff * 1e-15 * vdd, "fall_charge": fall_ff * 1e-15 * vdd}}


@pytest.mark.parametrize("outputs", [("X", "Y"), ("Y", "X")], ids=["larger-first", "larger-last"])
def test_pin_capacitance_keeps_the_larger_arc(outputs):
    arcs = {"X": charges(3.0, 4.0), "Y": charges(2.0, 1.0)}
    figures = {("A", output): arcs[output] for output in outputs}
    assert combinational.pin_capacitance(figures, 1.8)["A"] == pytest.approx((0.003, 0.004))


@pytest.mark.parametrize("outputs", [("X", "Y"), ("Y", "X")],
                         ids=["rise-first-fall-last", "fall-first-rise-last"])
def test_pin_capacitance_takes_rise_and_fall_each_from_its_larger_arc(outputs):
    arcs = {"X": charges(3.0, 1.0), "Y": charges(2.0, 4.0)}
    figures = {("A", output): arcs[output] for output in outputs}
    assert combinational.pin_capacitance(figures, 1.8)["A"] == pytest.approx((0.003, 0.004))


def test_pin_capacitance_keeps_pins_apart():
    figures = {("A", "Y"): charges(3.0, 4.0), ("B", "Y"): charges(2.0, 1.0)}
    capacitance = combinational.pin_capacitance(figures, 1.8)
    assert capacitance == {"A": pytest.approx((0.003, 0.004)), "B": pytest.approx((0.002, 0.001))}


def test_pin_capacitance_without_the_middle_point_raises():
    figures = {("A", "Y"): {(combinational.BASE_SLEWS[0], MIDDLE[1]): charges(3.0, 4.0)[MIDDLE]}}
    with pytest.raises(KeyError):
        combinational.pin_capacitance(figures, 1.8)


# Bend detection at a midpoint between grid values 1 and 3
FLOOR = combinational.BEND_FLOOR_NS
RELATIVE = combinational.BEND_TOLERANCE


@pytest.mark.parametrize("exact, bent", [
    (0.002 + FLOOR + 1e-6, True),
    (0.002 + FLOOR - 1e-6, False),
    (0.002 - FLOOR - 1e-6, True),
    (0.002 - FLOOR + 1e-6, False),
], ids=["above-just-past", "above-just-inside", "below-just-past", "below-just-inside"])
def test_bends_with_absolute_floor(exact, bent):
    # Values of a few picoseconds, where the floor exceeds the relative share
    assert RELATIVE * abs(exact) < FLOOR
    assert combinational.bends((1.0, 3.0), 2.0, 0.001, 0.003, exact) is bent


@pytest.mark.parametrize("exact, bent", [
    (2.0 / (1 - RELATIVE) + 1e-4, True),
    (2.0 / (1 - RELATIVE) - 1e-4, False),
    (2.0 / (1 + RELATIVE) - 1e-4, True),
    (2.0 / (1 + RELATIVE) + 1e-4, False),
], ids=["above-just-past", "above-just-inside", "below-just-past", "below-just-inside"])
def test_bends_with_relative_tolerance(exact, bent):
    assert RELATIVE * abs(exact) > FLOOR
    assert combinational.bends((1.0, 3.0), 2.0, 1.0, 3.0, exact) is bent


def test_bends_weighs_midpoint_by_its_place():
    # A geometric midpoint of 1 and 4 lies a third of the way along
    assert combinational.bends((1.0, 4.0), 2.0, 1.0, 4.0, 2.0) is False
    assert combinational.bends((1.0, 4.0), 2.0, 1.0, 4.0, 2.5) is True


# Grid midpoints and probes
def test_midpoints_are_geometric():
    assert combinational.midpoints([1.0, 4.0, 16.0]) == [2.0, 8.0]


def test_probe_points_lie_on_the_outer_lines():
    slews, loads = [0.01, 0.04, 0.16], [0.001, 0.004]
    assert combinational.probe_points(slews, loads) == [
        (0.02, 0.001), (0.02, 0.004), (0.08, 0.001), (0.08, 0.004),
        (0.01, 0.002), (0.16, 0.002)]


# Needed midpoints on synthetic figures
BASE_SLEWS = list(combinational.BASE_SLEWS)
BASE_LOADS = list(combinational.BASE_LOADS)


def linear_figures():
    """Timing figures of one arc that vary linearly along each axis."""
    points = ([(slew, load) for slew in BASE_SLEWS for load in BASE_LOADS]
              + combinational.probe_points(BASE_SLEWS, BASE_LOADS))
    figures = {}
    for slew, load in points:
        figures[(slew, load)] = {name: scale * plane(slew, load)
                                 for scale, name in enumerate(combinational.TIMING, 1)}
    return {("A", "Y"): figures}


def test_linear_table_needs_no_midpoints():
    assert combinational.needed_midpoints(linear_figures(), BASE_SLEWS, BASE_LOADS) == ([], [])


def test_kink_in_first_row_adds_that_load_midpoint():
    figures = linear_figures()
    middle = combinational.midpoints(BASE_LOADS)[3]
    figures[("A", "Y")][(BASE_SLEWS[0], middle)]["cell_rise"] *= 1.05
    assert combinational.needed_midpoints(figures, BASE_SLEWS, BASE_LOADS) == ([], [middle])


def test_kink_in_last_column_of_one_table_adds_that_slew_midpoint():
    figures = linear_figures()
    middle = combinational.midpoints(BASE_SLEWS)[2]
    figures[("A", "Y")][(middle, BASE_LOADS[-1])]["fall_transition"] *= 0.95
    assert combinational.needed_midpoints(figures, BASE_SLEWS, BASE_LOADS) == ([middle], [])


# Stand-in for ngspice: piecewise-linear waveforms with known figures
VDD = 1.8
TT = config.Corner(name="tt", process="tt", vdd=VDD, temp=25.0, lib="lib/zpg12_tt.lib")
SUPPLIES = ("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB")

# Output of each pin: start after the input edge starts, and full-swing time, in ns
OUTPUT_FALL = {"A": (0.03, 0.04), "B": (0.06, 0.05)}
OUTPUT_RISE = {"A": (0.05, 0.08), "B": (0.07, 0.09)}


def nanoseconds(word):
    return float(word[:-1]) if word.endswith("n") else float(word)


def stand_in(ports, seen):
    """An ngspice.run replacement whose outputs invert each input with fixed edges."""

    def run(deck, folder):
        # Read the input ramps and the pin of each instance
        stop = nanoseconds(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
        inputs, pins = {}, {}
        for line in deck.splitlines():
            match = re.match(r"Vin_(\d+) in_\d+ 0 PWL\((.*)\)$", line)
            if match:
                words = match.group(2).replace("{vdd}", str(VDD)).split()
                inputs[int(match.group(1))] = [(nanoseconds(moment), float(level))
                                               for moment, level in zip(words[::2], words[1::2])]
            match = re.match(r"X(\d+) (.*) \S+$", line)
            if match:
                instance = int(match.group(1))
                nodes = match.group(2).split()
                pins[instance] = ports[nodes.index(f"in_{instance}")]
                seen.append(dict(zip(ports, nodes)))

        # Invert each input with the fixed edges of its pin
        outputs = {}
        for instance, corners in inputs.items():
            rise_start, fall_start = corners[1][0], corners[3][0]
            fall_offset, fall_length = OUTPUT_FALL[pins[instance]]
            rise_offset, rise_length = OUTPUT_RISE[pins[instance]]
            outputs[instance] = [(0.0, VDD), (rise_start + fall_offset, VDD),
                                 (rise_start + fall_offset + fall_length, 0.0),
                                 (fall_start + rise_offset, 0.0),
                                 (fall_start + rise_offset + rise_length, VDD), (stop, VDD)]

        # Sample every corner of every waveform, so interpolation is exact
        time = numpy.linspace(0.0, stop, 20001)
        for corners in [*inputs.values(), *outputs.values()]:
            time = numpy.union1d(time, [moment for moment, _ in corners])
        tran = {"time": time * 1e-9}
        for instance in inputs:
            tran[f"v(in_{instance})"] = numpy.interp(time, *zip(*inputs[instance]))
            tran[f"v(out_{instance})"] = numpy.interp(time, *zip(*outputs[instance]))
            tran[f"i(vsup_{instance})"] = numpy.zeros_like(time)
            tran[f"i(vin_{instance})"] = numpy.zeros_like(time)

        # Give state k a supply current of k + 1 pA
        op = {}
        for state in range(len(re.findall(r"^Vsup_s\d+ ", deck, re.M))):
            op[f"i(vsup_s{state})"] = numpy.array([-(state + 1) * 1e-12])
        return {"op.raw": op, "tran.raw": tran}

    return run


def expected_figures(pin, slew):
    half_input = ramp_duration(slew) / 2
    fall_offset, fall_length = OUTPUT_FALL[pin]
    rise_offset, rise_length = OUTPUT_RISE[pin]
    return {"cell_fall": fall_offset + fall_length / 2 - half_input,
            "cell_rise": rise_offset + rise_length / 2 - half_input,
            "fall_transition": 0.6 * fall_length,
            "rise_transition": 0.6 * rise_length}


def check_figures(figures, pin, points):
    for slew, load in points:
        measured = figures[(pin, "Y")][(slew, load)]
        for name, value in expected_figures(pin, slew).items():
            assert measured[name] == pytest.approx(value, abs=1e-6), (pin, slew, load, name)


def test_simulate_inverter_with_stand_in_keeps_rise_and_fall_apart(monkeypatch, tmp_path):
    ports = ["A", "Y", *SUPPLIES]
    seen = []
    monkeypatch.setattr(ngspice, "run", stand_in(ports, seen))
    points = [(0.07, 0.0088), (1.5, 0.0088)]
    figures, leak = combinational.simulate(cells.cell("zpg_inv_1"), TT, "zpg_inv_1.spice", ports,
                                           "gmin=1e-15", "sky130.lib.spice", points, tmp_path)

    # Check the figures, a negative delay at the slowest input among them
    check_figures(figures, "A", points)
    assert figures[("A", "Y")][(1.5, 0.0088)]["cell_fall"] < 0
    assert leak == {"!A": pytest.approx(1e-12 * VDD * 1e9), "A": pytest.approx(2e-12 * VDD * 1e9)}


def test_simulate_two_input_nand_with_stand_in(monkeypatch, tmp_path):
    output = cells.Output("Y", "!(A&B)", "~(A & B)", lambda state: not (state["A"] and state["B"]))
    nand = cells.Cell(name="two_input_nand", inputs=("A", "B"), outputs=(output,),
                      pg_pins=SUPPLIES)
    ports = ["A", "B", "Y", *SUPPLIES]
    seen = []
    monkeypatch.setattr(ngspice, "run", stand_in(ports, seen))
    points = [(0.07, 0.0088)]
    figures, leak = combinational.simulate(nand, TT, "two_input_nand.spice", ports, "gmin=1e-15",
                                           "sky130.lib.spice", points, tmp_path)

    # Check that each arc holds its other input high
    assert [(nodes["A"], nodes["B"]) for nodes in seen] == [("in_0", "sup_0"), ("sup_1", "in_1")]
    check_figures(figures, "A", points)
    check_figures(figures, "B", points)
    assert set(leak) == {"!A & !B", "!A & B", "A & !B", "A & B"}
