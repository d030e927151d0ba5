# Block flow front end tests

import re
from fractions import Fraction
from pathlib import Path

import pytest

from char import cells as library
from flow import netlist as reader
from flow import rows, sleep
from flow.netlist import NetlistError
from flow.rows import RowError
from flow.sleep import SleepError

CASES = Path(__file__).resolve().parent / "cases" / "block"
CHAIN = CASES / "zpg_chain.v"

# Sleep levels that the power controller drives
CHAIN_SLEEP = {"din0": False, "din1": False, "CLK": False, "SLEEP": True, "SLEEP_B": False}

# Cell areas from the LEF sizes, width times the 4.08 um row
INVERTER_AREA = 1.38 * 4.08
FLIP_FLOP_AREA = 9.66 * 4.08
THREE_SITES = 1.38 * 4.08
SIX_SITES = 2.76 * 4.08
CELL_AREAS = {"zpg_inv_1": INVERTER_AREA, "zpg_dff_d0q0_1": FLIP_FLOP_AREA,
              "zpg_conb_1": THREE_SITES, "zpg_buf_1": THREE_SITES, "zpg_nand2_1": THREE_SITES,
              "zpg_nor2_1": THREE_SITES, "zpg_buf_4": SIX_SITES, "zpg_bufao_1": THREE_SITES}

# Inverters of the test block by their output level in sleep, counted by
# hand from the file: a chain from a low source alternates high, low, ...,
# so each chain of n stages has ceil(n / 2) high outputs. Chains of 4, 3, 4,
# 2, 4, 3, 2, 6, 1, 4 and 5 stages give 21 high and 17 low.
CHAIN_FOOTER_INVERTERS = 21
CHAIN_HEADER_INVERTERS = 17


def chain():
    return reader.read(CHAIN)


# Netlist reader on the test block
def test_chain_reads():
    netlist = chain()
    print(f"{netlist.module}: {netlist.cells()}")
    assert netlist.module == "zpg_chain"
    assert netlist.inputs == ("din0", "din1", "CLK", "SLEEP", "SLEEP_B")
    assert netlist.outputs == ("dout0", "dout1", "dout2", "dout3", "dout4", "q4")
    assert netlist.cells() == {"zpg_inv_1": 38, "zpg_dff_d0q0_1": 7, "zpg_conb_1": 1,
                               "zpg_buf_1": 1, "zpg_nand2_1": 1, "zpg_nor2_1": 1, "zpg_buf_4": 1,
                               "zpg_bufao_1": 1}
    assert netlist.instance("u12").pins == {"A": "q6", "Y": "n11"}
    assert netlist.instance("ff3").line == 46


def test_chain_drivers_and_loads():
    netlist = chain()
    assert netlist.drivers["dout0"] == ("u7", "Y")
    assert netlist.drivers["CLK"] == (None, "CLK")
    assert netlist.loads["n18"] == (("u16", "A"), ("u18", "A"))
    assert netlist.loads["q4"] == (("u29", "A"), (None, "q4"))
    assert [name for name, _ in netlist.loads["SLEEP"]] == [f"ff{i}" for i in (0, 2, 1, 3, 4)] + ["s1"]
    assert [name for name, _ in netlist.loads["sleep_late"]] == ["ff5", "ff6"]
    assert "SLEEP_B" not in netlist.loads


def test_loop_through_flip_flops_is_legal():
    # ff1, ff3, ff5 and ff6 form a ring through their chains
    netlist = chain()
    assert reader.gate_loop(netlist) is None
    net, seen = "q1", []
    while True:
        name = netlist.drivers[net][0]
        seen.append(name)
        if name == "ff1" and len(seen) > 1:
            break
        instance = netlist.instance(name)
        net = instance.pins["D"] if name.startswith("ff") else instance.pins["A"]
    print(f"ring, walked backwards: {' '.join(seen)}")
    assert [name for name in seen if name.startswith("ff")] == ["ff1", "ff6", "ff5", "ff3", "ff1"]


# Netlist reader on bad netlists: file, line and a pattern of the message
BAD_NETLISTS = [
    ("garbled_instance.v", 6, r"expected a named connection \.PIN\(NET\) in u1, got: a"),
    ("garbled_bus.v", 4, r"expected plain names in the input declaration, got: \[1:0\] a"),
    ("garbled_assign.v", 8, r"expected a port, wire or cell instance line, got: assign"),
    ("garbled_split_instance.v", 6, r"expected a port, wire or cell instance line"),
    ("garbled_no_endmodule.v", 6, r"module garbled_no_endmodule has no endmodule"),
    ("garbled_no_direction.v", 3, r"port b has no input or output declaration"),
    ("garbled_two_modules.v", 9, r"text after endmodule \(line 7\)"),
    ("unknown_cell.v", 8, r"unknown cell nokit_inv_1; the cells are: .*zpg_dff_d0q0_1 .*zpg_inv_1"),
    ("unknown_pin.v", 6, r"zpg_inv_1 has no signal pin Z \(instance u1\); its pins are: A Y"),
    ("supply_pin.v", 6, r"zpg_inv_1 has no signal pin VPWR"),
    ("missing_pin.v", 6, r"ff0 \(zpg_dff_d0q0_1\) leaves pin SLEEP unconnected"),
    ("repeated_pin.v", 6, r"pin A of u1 is connected twice"),
    ("repeated_instance.v", 8, r"instance u1 is declared again \(line 7\)"),
    ("undeclared_net.v", 8, r"net n2 at u2\.A is not declared"),
    ("two_drivers.v", 8, r"net n1 has two drivers: u2\.Y and u1\.Y \(line 7\)"),
    ("driven_input.v", 6, r"net a has two drivers: u1\.Y and input port a \(line 4\)"),
    ("undriven_net.v", 8, r"net n1 is read by u2 but nothing drives it"),
    ("undriven_output.v", 6, r"net z is read by output port z but nothing drives it"),
    ("gate_loop.v", 8, r"loop without a flip-flop: u1 -> u2 -> u3 -> u1"),
    ("gate_loop_reversed.v", 6, r"loop without a flip-flop: u3 -> u1 -> u2 -> u3"),
    ("self_loop.v", 5, r"loop without a flip-flop: u1 -> u1"),
    ("title_only.v", 1, r"no module"),
    ("block_comment.v", 1, r"expected 'module NAME \(PORTS\);' on one line, got: /\*"),
    ("repeated_port.v", 3, r"port list repeats a"),
    ("repeated_wire.v", 7, r"wire n1 is declared again \(line 6\)"),
    ("repeated_direction.v", 6, r"port a is declared again \(line 4\)"),
    ("unlisted_port.v", 5, r"output z is not in the port list of module unlisted_port"),
    ("empty_connection.v", 6, r"expected a named connection \.PIN\(NET\) in u1, got: \.Y\(\)"),
]


@pytest.mark.parametrize("name, line, message", BAD_NETLISTS,
                         ids=[case[0] for case in BAD_NETLISTS])
def test_bad_netlist_fails_on_its_line(name, line, message):
    with pytest.raises(NetlistError) as failure:
        reader.read(CASES / name)
    print(f"{name}: {failure.value}")
    assert str(failure.value).startswith(f"{CASES / name}:{line}: ")
    assert re.search(message, str(failure.value))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match=r"absent\.v: netlist not found"):
        reader.read(tmp_path / "absent.v")


def test_empty_netlist_fails():
    # An empty file has no line to name
    with pytest.raises(NetlistError) as failure:
        reader.read(CASES / "empty.v")
    assert str(failure.value) == f"{CASES / 'empty.v'}: empty netlist"


def test_binary_netlist_fails():
    with pytest.raises(NetlistError, match=r"not_text\.v: not a text file"):
        reader.read(CASES / "not_text.v")


# Sleep levels of the test block
def chain_state():
    return sleep.sleep_state(chain(), CHAIN_SLEEP)


def test_chain_row_types_match_the_hand_count():
    state = chain_state()
    header = state.count("H", "zpg_inv_1")
    footer = state.count("F", "zpg_inv_1")
    print(f"inverters: {header} header-connected, {footer} footer-connected")
    assert header == CHAIN_HEADER_INVERTERS
    assert footer == CHAIN_FOOTER_INVERTERS
    assert state.count("either", "zpg_dff_d0q0_1") == 7
    assert state.count("either") == 9
    assert [state.rows[name] for name in ("tie0", "v1", "v2", "v3", "v4", "s1")] == [
        "either", "H", "F", "H", "H", "either"]
    assert state.count("H") + state.count("F") + state.count("either") == 51


def test_chain_levels():
    state = chain_state()
    netlist = chain()
    for port in ("dout0", "dout1", "dout2", "dout3"):
        assert state.levels[port] is True, port
    assert state.levels["q4"] is False
    assert state.levels["n18"] is False and state.rows["u15"] == "H"
    assert state.levels["n13"] is True and state.rows["u18"] == "F"
    for instance in netlist.instances:
        if instance.cell == "zpg_dff_d0q0_1":
            assert state.levels[instance.pins["D"]] is False, instance.name
            assert state.levels[instance.pins["Q"]] is False, instance.name
            assert state.rows[instance.name] == "either"


def test_chain_rows_follow_each_inverter_output():
    state = chain_state()
    netlist = chain()
    for instance in netlist.instances:
        if instance.cell == "zpg_inv_1":
            expected = "F" if state.levels[instance.pins["Y"]] else "H"
            assert state.rows[instance.name] == expected, instance.name


def test_chain_levels_take_integer_levels():
    levels = {name: int(value) for name, value in CHAIN_SLEEP.items()}
    assert sleep.sleep_state(chain(), levels).rows == chain_state().rows


def test_high_data_input_moves_its_chain():
    # din1 feeds u5, u6 and u7, which change row types; no flip-flop reads it
    state = sleep.sleep_state(chain(), {**CHAIN_SLEEP, "din1": True})
    assert [state.rows[name] for name in ("u5", "u6", "u7")] == ["H", "F", "H"]
    assert state.count("H", "zpg_inv_1") == CHAIN_HEADER_INVERTERS + 1
    assert state.count("F", "zpg_inv_1") == CHAIN_FOOTER_INVERTERS - 1


def test_high_data_input_to_a_flip_flop_fails():
    with pytest.raises(SleepError, match=r"zpg_chain\.v:22: flip-flop ff0 \(zpg_dff_d0q0_1\) "
                                         r"has D net n4 high in sleep"):
        sleep.sleep_state(chain(), {**CHAIN_SLEEP, "din0": True})


def test_flip_flop_with_high_data_fails():
    netlist = reader.read(CASES / "data_high.v")
    with pytest.raises(SleepError, match=r"data_high\.v:8: flip-flop ff0 \(zpg_dff_d0q0_1\) "
                                         r"has D net n1 high in sleep; release 1 has only "
                                         r"D-low flip-flops"):
        sleep.sleep_state(netlist, {"d": False, "CLK": False, "SLEEP": True, "SLEEP_B": False})


def test_data_high_fails_only_on_its_data():
    # The same netlist with d high gives D low and passes
    netlist = reader.read(CASES / "data_high.v")
    state = sleep.sleep_state(netlist, {"d": True, "CLK": False, "SLEEP": True, "SLEEP_B": False})
    assert state.rows == {"u1": "H", "ff0": "either", "u2": "F", "u3": "H"}


def test_physical_cells_take_their_own_rows():
    netlist = reader.read(CASES / "physical_cells.v")
    state = sleep.sleep_state(netlist, {"a": False, "SLEEP": True, "SLEEP_B": False})
    print(f"physical cells: {state.rows}")
    assert state.rows == {"header0": "H", "footer0": "F", "tap0": "either", "fill0": "either",
                          "u1": "F"}


def test_high_clock_fails():
    with pytest.raises(SleepError, match=r"flip-flop ff0 has CLK net CLK high in sleep"):
        sleep.sleep_state(chain(), {**CHAIN_SLEEP, "CLK": True})


def test_inverted_clock_fails():
    netlist = reader.read(CASES / "clock_inverted.v")
    with pytest.raises(SleepError, match=r"clock_inverted\.v:8: flip-flop ff0 has CLK net "
                                         r"clock_b high in sleep"):
        sleep.sleep_state(netlist, {"d": False, "CLK": False, "SLEEP": True, "SLEEP_B": False})


def test_low_sleep_fails():
    with pytest.raises(SleepError, match=r"flip-flop ff0 has SLEEP net SLEEP low in sleep, so "
                                         r"its output is not forced"):
        sleep.sleep_state(chain(), {**CHAIN_SLEEP, "SLEEP": False})


def test_inverted_sleep_fails():
    netlist = reader.read(CASES / "sleep_inverted.v")
    with pytest.raises(SleepError, match=r"sleep_inverted\.v:8: flip-flop ff0 has SLEEP net "
                                         r"sleep_b low"):
        sleep.sleep_state(netlist, {"d": False, "CLK": False, "SLEEP": True, "SLEEP_B": False})


def test_missing_input_level_fails():
    levels = dict(CHAIN_SLEEP)
    del levels["SLEEP_B"]
    with pytest.raises(SleepError, match=r"zpg_chain\.v: no sleep level for input SLEEP_B"):
        sleep.sleep_state(chain(), levels)


def test_unknown_input_level_fails():
    with pytest.raises(SleepError, match=r"sleep levels given for din2, which are not input "
                                         r"ports of zpg_chain"):
        sleep.sleep_state(chain(), {**CHAIN_SLEEP, "din2": False})


@pytest.mark.parametrize("value", ["low", 2, 0.0, -1])
def test_garbled_input_level_fails(value):
    with pytest.raises(SleepError, match=r"sleep level of input din1 is "):
        sleep.sleep_state(chain(), {**CHAIN_SLEEP, "din1": value})


def test_undecided_input_fails_with_its_nets():
    with pytest.raises(SleepError, match=r"level in sleep cannot be decided for 5 nets: "
                                         r"din0 n1 n2 n3 n4$"):
        sleep.sleep_state(chain(), {**CHAIN_SLEEP, "din0": None})


def test_undecided_sleep_b_fails():
    with pytest.raises(SleepError, match=r"cannot be decided for 1 net: SLEEP_B$"):
        sleep.sleep_state(chain(), {**CHAIN_SLEEP, "SLEEP_B": None})


def test_gate_loop_past_the_reader_fails():
    # Build a model with a two-inverter ring directly, as the reader refuses one
    ring = (reader.Instance("u1", "zpg_inv_1", {"A": "n2", "Y": "n1"}, 1),
            reader.Instance("u2", "zpg_inv_1", {"A": "n1", "Y": "n2"}, 2))
    netlist = reader.Netlist("ring", "ring", (), (), ring, {"n1": ("u1", "Y"), "n2": ("u2", "Y")},
                             {"n1": (("u2", "A"),), "n2": (("u1", "A"),)})
    with pytest.raises(SleepError, match=r"gates u1 u2 never get all their input levels"):
        sleep.sleep_state(netlist, {})


def test_undecided_input_settles_where_another_input_decides():
    # A stand-in AND gate: one low input decides the output whatever the other holds
    gate = library.Output("Y", "(A&B)", "A & B", lambda state: state["A"] and state["B"])
    assert sleep.settled(gate, {"A": False, "B": None}) is False
    assert sleep.settled(gate, {"A": None, "B": False}) is False
    assert sleep.settled(gate, {"A": True, "B": None}) is None
    assert sleep.settled(gate, {"A": True, "B": True}) is True


# Row pattern
def test_pattern_reads_bottom_up_without_spaces():
    assert rows.pattern_rows("HFHF FFFH") == ("H", "F", "H", "F", "F", "F", "F", "H")
    assert rows.pattern_rows(" FH ") == ("F", "H")


@pytest.mark.parametrize("pattern, message", [
    ("", r"is empty"),
    ("   ", r"is empty"),
    ("HFHX", r"holds 'X'; use H, F and spaces only"),
    ("HFhF", r"holds 'h'"),
    ("HF\tFH", r"holds '\\t'"),
    ("H-F", r"holds '-'"),
    ("HHHH", r"has no F row"),
    ("FFF F", r"has no H row"),
    (None, r"must be a string of H and F"),
])
def test_garbled_pattern_fails(pattern, message):
    with pytest.raises(RowError, match=message):
        rows.pattern_rows(pattern)


# Row sizing, by hand: pattern HFHF FFFH has 3 H rows and 5 F rows, 8 in
# all. Areas are given as row length in um times 4.08 um, so the usable
# width a type needs is its length over (utilisation x its row count).
CI_PATTERN = "HFHF FFFH"
SITE = 0.46
FIXED = 5.0


def length_areas(header, footer, either):
    return {"H": header * 4.08, "F": footer * 4.08, "either": either * 4.08}


def one_site_short(plan, areas, target):
    """Whether a core one site narrower would break the target in any type."""
    shares = rows.shares_at(plan.rows, areas, plan.usable - SITE)
    return any(share > target for share in shares.values())


def test_header_requirement_sets_the_width():
    # H: 30 / (0.5 x 3) = 20 um; F: 10 / (0.5 x 5) = 4 um; all: 50 / (0.5 x 8) = 12.5 um.
    # 5 + 20 = 25 um is 54.35 sites, so 55 sites, 25.30 um.
    areas = length_areas(30, 10, 10)
    plan = rows.size(CI_PATTERN, areas, 0.5, FIXED, SITE, 100)
    print(f"H larger: {plan.sites} sites, required {plan.required}")
    assert plan.limit == "H"
    assert plan.required == pytest.approx({"H": 20, "F": 4, "all": 12.5})
    assert plan.sites == 55
    assert plan.width == pytest.approx(25.30)
    assert plan.usable == pytest.approx(20.30)
    assert plan.utilisation["H"] == pytest.approx(30 / (3 * 20.30))
    assert plan.utilisation["F"] == pytest.approx(10 / (5 * 20.30))
    assert plan.utilisation["all"] == pytest.approx(50 / (8 * 20.30))
    assert max(plan.utilisation.values()) <= 0.5
    assert one_site_short(plan, areas, 0.5)


def test_footer_requirement_sets_the_width():
    # H: 6 / 1.5 = 4 um; F: 40 / 2.5 = 16 um; all: 50 / 4 = 12.5 um.
    # 5 + 16 = 21 um is 45.65 sites, so 46 sites, 21.16 um.
    areas = length_areas(6, 40, 4)
    plan = rows.size(CI_PATTERN, areas, 0.5, FIXED, SITE, 100)
    print(f"F larger: {plan.sites} sites, required {plan.required}")
    assert plan.limit == "F"
    assert plan.required == pytest.approx({"H": 4, "F": 16, "all": 12.5})
    assert plan.sites == 46
    assert plan.width == pytest.approx(21.16)
    assert plan.utilisation["F"] == pytest.approx(40 / (5 * 16.16))
    assert max(plan.utilisation.values()) <= 0.5
    assert one_site_short(plan, areas, 0.5)


def test_shared_requirement_sets_the_width():
    # H: 3 / 1.5 = 2 um; F: 5 / 2.5 = 2 um; all: 80 / 4 = 20 um; 55 sites as above
    areas = length_areas(3, 5, 72)
    plan = rows.size(CI_PATTERN, areas, 0.5, FIXED, SITE, 100)
    assert plan.limit == "all"
    assert plan.required == pytest.approx({"H": 2, "F": 2, "all": 20})
    assert plan.sites == 55
    assert one_site_short(plan, areas, 0.5)


def test_swapped_pattern_swaps_the_limit():
    # The same areas on FHFH HHHF: H has 5 rows and F 3, so F now needs 10 / 1.5 = 6.67 um
    # and H 30 / 2.5 = 12 um; all needs 12.5 um and sets 5 + 12.5 = 17.5 um, 38.04, so 39 sites
    plan = rows.size("FHFH HHHF", length_areas(30, 10, 10), 0.5, FIXED, SITE, 100)
    assert plan.limit == "all"
    assert plan.required == pytest.approx({"H": 12, "F": 10 / 1.5, "all": 12.5})
    assert plan.sites == 39


def test_width_on_a_whole_site_is_not_rounded_up():
    # H: 137.0064 um2 / 4.08 = 33.58 um at utilisation 1, exactly 73 sites; in
    # binary floating point the quotient comes out as 73.00000000000001
    plan = rows.size("HF", {"H": 137.0064, "F": 0, "either": 0}, 1.0, 0, SITE, 100)
    assert plan.sites == 73
    assert plan.utilisation["H"] == 1.0


def test_width_just_past_a_whole_site_is_rounded_up():
    plan = rows.size("HF", {"H": 137.0065, "F": 0, "either": 0}, 1.0, 0, SITE, 100)
    assert plan.sites == 74
    assert plan.utilisation["H"] < 1.0


def test_maximum_width_holds_at_its_limit():
    areas = length_areas(30, 10, 10)
    assert rows.size(CI_PATTERN, areas, 0.5, FIXED, SITE, 25.30).sites == 55


def test_width_above_the_maximum_fails():
    areas = length_areas(30, 10, 10)
    with pytest.raises(RowError, match=r"core width 25\.300 um \(55 sites\) for pattern "
                                       r"'HFHF FFFH' exceeds the maximum of 25\.29 um"):
        rows.size(CI_PATTERN, areas, 0.5, FIXED, SITE, 25.29)


@pytest.mark.parametrize("utilisation", [1.0, 1e-6])
def test_utilisation_at_its_limits_passes(utilisation):
    assert rows.size("HF", length_areas(1, 1, 0), utilisation, 0, SITE, 1e7).sites > 0


@pytest.mark.parametrize("utilisation", [1.000001, 0, -0.5, float("nan"), "0.7", True])
def test_utilisation_outside_its_range_fails(utilisation):
    with pytest.raises(RowError, match=r"utilisation"):
        rows.size("HF", length_areas(1, 1, 0), utilisation, 0, SITE, 100)


@pytest.mark.parametrize("key", ["H", "F", "either"])
def test_negative_area_fails(key):
    areas = {**length_areas(1, 1, 1), key: -0.001}
    with pytest.raises(RowError, match=rf"{key} area -0\.001 um2 is negative"):
        rows.size("HF", areas, 0.5, 0, SITE, 100)


def test_missing_and_unknown_areas_fail():
    with pytest.raises(RowError, match=r"missing: either, unknown: none"):
        rows.size("HF", {"H": 1, "F": 1}, 0.5, 0, SITE, 100)
    with pytest.raises(RowError, match=r"missing: none, unknown: X"):
        rows.size("HF", {"H": 1, "F": 1, "either": 0, "X": 1}, 0.5, 0, SITE, 100)


def test_no_area_fails():
    with pytest.raises(RowError, match=r"no cell area to place"):
        rows.size("HF", {"H": 0, "F": 0, "either": 0}, 0.5, 10, SITE, 100)


def test_negative_fixed_width_fails():
    with pytest.raises(RowError, match=r"fixed width -0\.46 um is negative"):
        rows.size("HF", length_areas(1, 1, 0), 0.5, -0.46, SITE, 100)


@pytest.mark.parametrize("site", [0, -0.46])
def test_site_width_not_positive_fails(site):
    with pytest.raises(RowError, match=r"site width .* is not positive"):
        rows.size("HF", length_areas(1, 1, 0), 0.5, 0, site, 100)


def test_maximum_and_row_height_not_positive_fail():
    with pytest.raises(RowError, match=r"maximum width 0 um is not positive"):
        rows.size("HF", length_areas(1, 1, 0), 0.5, 0, SITE, 0)
    with pytest.raises(RowError, match=r"row height -4\.08 um is not positive"):
        rows.size("HF", length_areas(1, 1, 0), 0.5, 0, SITE, 100, row_height=-4.08)


def test_garbled_pattern_fails_in_sizing():
    with pytest.raises(RowError, match=r"holds 'X'"):
        rows.size("HFX", length_areas(1, 1, 0), 0.5, 0, SITE, 100)


def test_exact_reads_the_decimal():
    assert rows.exact(0.46, "site") == Fraction(23, 50)


# The test block on the CI pattern
def test_chain_sizes_on_the_ci_pattern():
    # Areas: H 17 inverters, zpg_buf_1 and zpg_nor2_1 of 5.6304 um2 and zpg_buf_4 of
    # 11.2608 um2 give 118.2384 um2; F 21 inverters and zpg_nand2_1 give 123.8688 um2;
    # either, 7 flip-flops of 39.4128 um2 with zpg_conb_1 and zpg_bufao_1, 287.1504 um2.
    # With 13.80 um fixed in every row at utilisation 0.7: H needs 118.2384 /
    # (0.7 x 3 x 4.08) = 13.800 um, F 123.8688 / (0.7 x 5 x 4.08) = 8.674 um and all
    # 529.2576 / (0.7 x 8 x 4.08) = 23.164 um; 13.80 + 23.164 = 36.964 um is 80.36
    # sites, so 81 sites, 37.26 um.
    areas = rows.type_areas(chain_state(), CELL_AREAS)
    print(f"areas: {areas}")
    assert areas["H"] == pytest.approx(118.2384)
    assert areas["F"] == pytest.approx(123.8688)
    assert areas["either"] == pytest.approx(287.1504)
    plan = rows.size(CI_PATTERN, areas, 0.7, 13.80, SITE, 200)
    print(f"plan: {plan}")
    assert plan.limit == "all"
    assert plan.required == pytest.approx({"H": 13.8, "F": 8.6742, "all": 23.1643}, abs=1e-4)
    assert plan.sites == 81
    assert plan.width == pytest.approx(37.26)
    assert plan.utilisation["all"] == pytest.approx(529.2576 / (8 * 4.08 * 23.46))
    assert one_site_short(plan, areas, 0.7)


def test_cell_without_an_area_fails():
    with pytest.raises(RowError, match=r"no area for cell zpg_dff_d0q0_1 \(instance ff0\)"):
        rows.type_areas(chain_state(), {"zpg_inv_1": INVERTER_AREA})
