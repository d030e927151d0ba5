# Block flow power network, floorplan and LEF tests

import functools
import os
from pathlib import Path

import pytest

from flow import checks, floorplan, power
from flow.block import CELL_LEFS, TECH_LEF
from flow.floorplan import FloorplanError
from flow.lef import LefError, Macro, read_library, read_macros, read_vias
from flow.power import Network, Placed, PowerError, Row, Shape, Via

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
VIAS = ("M1M2_PR", "M2M3_PR", "M3M4_PR", "M4M5_PR")

# Rows of the CI block's pattern, bottom up
CI_ROWS = "HFHFFFFH"

# Least width in sites with a second A column, worked by hand from column_plan:
# in a row of 62 sites the last column starts on site 54, and its tap would be
# 54 sites from the first, past the 52 that TAP_PITCH allows
SMALL_WIDTH = 62

# Three rows for the stub cases: H, F and H, as plan() flips them
STUB_ROWS = [Row(0, "H", "R0", 0, 0, 46000), Row(1, "F", "MX", 0, 4080, 46000),
             Row(2, "H", "R0", 0, 8160, 46000)]

# A flip-flop drawn for these tests: VSSV and VDDV strips on met2, nothing else
FLOP = Macro("zpg_dff_d0q0_1", 4600, 4080,
             pins={"VDDV": [("met2", 3000, 1000, 3260, 3000)],
                   "VSSV": [("met2", 1000, 1000, 1260, 3000)]})
FLOP_NETS = {"VDDV": "VDDV", "VSSV": "VSSV"}


def say(text):
    print(f"test: {text}", flush=True)


@functools.cache
def kit_vias():
    """The vias of the kit's technology LEF that the power network draws."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; point it at the folder that holds sky130A, as "
                    "python3 -m flow.block needs too")
    return read_vias(Path(root) / TECH_LEF, VIAS)


def gap(a, b):
    """Least distance along x or y between two boxes that do not touch, else 0."""
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3], 0)


def line_boxes(rows):
    """Every met1 line of every row, as (row, line, net, box)."""
    found = []
    for row in rows:
        for name in power.LINES:
            y0, y1 = row.line(name)
            found.append((row, name, row.nets[name], (row.x0, y0, row.x1, y1)))
    return found


# Row lines
def test_row_line_of_an_unflipped_row():
    row = Row(1, "H", "R0", 0, 4080, 46000)
    found = {name: row.line(name) for name in power.LINES}
    say(f"R0 row at 4.08 um: {found}")
    assert found == {"VGND": (4150, 4410), "KAGND": (4550, 4690), "KAPWR": (7550, 7690),
                     "VPWR": (7830, 8090)}


def test_row_line_of_a_flipped_row_puts_vpwr_at_the_bottom():
    row = Row(1, "F", "MX", 0, 4080, 46000)
    found = {name: row.line(name) for name in power.LINES}
    say(f"MX row at 4.08 um: {found}")
    assert found == {"VPWR": (4150, 4410), "KAPWR": (4550, 4690), "KAGND": (7550, 7690),
                     "VGND": (7830, 8090)}


def test_row_local_y_follows_the_flip():
    assert Row(0, "H", "R0", 0, 4080, 1).local_y(600) == 4680
    assert Row(0, "H", "MX", 0, 4080, 1).local_y(600) == 7560


@pytest.mark.parametrize("orient", ["R180", "MY", "nokit"])
def test_row_line_of_an_unknown_orientation_fails(orient):
    with pytest.raises(PowerError, match=f"row 3: orientation {orient} is not R0 or MX"):
        Row(3, "H", orient, 0, 0, 46000).line("VPWR")


# Power columns on the CI block's rows
def ci_plan():
    return floorplan.plan(list(CI_ROWS), SMALL_WIDTH)


def test_small_plan_has_both_column_kinds():
    plan = ci_plan()
    say(f"rows {''.join(row.kind for row in plan.rows)}, "
        f"{' '.join(row.orient for row in plan.rows)}; columns {plan.columns}")
    assert [row.orient for row in plan.rows] == ["R0", "MX"] * 4
    assert [kind for kind, x in plan.columns] == ["A", "B", "A"]


@pytest.mark.parametrize("kind", ["A", "B"])
def test_column_lands_only_on_lines_of_its_nets(kind):
    plan, definitions = ci_plan(), kit_vias()
    lines = line_boxes(plan.rows)
    for x in [x for found, x in plan.columns if found == kind]:
        network = power.column_network(kind, x, plan.rows, "met4")
        landed = []
        for via in network.vias:
            if via.name != "M1M2_PR":
                continue
            pad = [box for layer, box in power.via_shapes(via, definitions) if layer == "met1"][0]
            touched = [(row.index, name, net) for row, name, net, box in lines
                       if power.overlaps(pad, box)]
            # Expect one line under each pad, of the via's own net
            assert len(touched) == 1, (via, touched)
            assert touched[0][2] == via.net, (via, touched)
            landed.append(touched[0])
        say(f"{kind} column at x {x / 1000:g} um lands on {len(landed)} lines")

        # Count the landings by hand: an A column joins one rail and both tracks
        # of every row, a B column one rail of every row
        expected = []
        for row in plan.rows:
            if kind == "A":
                rail = ("VGND", "VSS") if row.kind == "H" else ("VPWR", "VDD")
                expected += [(row.index, *rail), (row.index, "KAPWR", "VDD"),
                             (row.index, "KAGND", "VSS")]
            else:
                rail = ("VPWR", "VDDV") if row.kind == "H" else ("VGND", "VSSV")
                expected.append((row.index, *rail))
        assert sorted(landed) == sorted(expected)
        assert {via.net for via in network.vias} == set(power.COLUMN_NETS[kind])


def test_no_column_metal_comes_within_spacing_of_another_nets_line():
    plan, definitions = ci_plan(), kit_vias()
    lines = line_boxes(plan.rows)
    least = None
    for kind, x in plan.columns:
        network = power.column_network(kind, x, plan.rows, "met4")
        for via in network.vias:
            for layer, box in power.via_shapes(via, definitions):
                if layer != "met1":
                    continue
                for row, name, net, line in lines:
                    if net == via.net:
                        continue
                    distance = gap(box, line)
                    least = distance if least is None else min(least, distance)
                    assert distance >= power.SPACING["met1"], (kind, via, row.index, name)
    say(f"least met1 gap from a column via to a line of another net: {least / 1000:g} um")
    assert least == power.SPACING["met1"]


def first_pass(plan, definitions):
    """The first power pass over a plan.

    A copy of the steps in the OpenROAD run's main, which imports odb and so
    cannot be called here; keep the two alike.
    """
    macros = read_library([ROOT / path for path in CELL_LEFS])
    core = plan.core
    network = Network()
    network.add(power.row_lines(plan.rows))
    for kind, x in plan.columns:
        network.add(power.column_network(kind, x, plan.rows, "met4"))
        network.shapes += power.column_straps(kind, x, core[1], core[3])
    straps, strap_xs = power.switch_straps(plan.switch_x, floorplan.SWITCH_SITES * power.SITE,
                                           core[1], core[3])
    network.shapes += straps
    arrays = [(master, x, row) for name, master, x, row in plan.fixed
              if master in floorplan.SWITCH_MASTERS.values()]
    network.add(power.switch_network(arrays, plan.rows, macros, strap_xs))
    met4 = [shape for shape in network.shapes if shape.layer == "met4"]
    network.shapes += power.stack_pads(network.vias)
    met5 = power.met5_straps(("VDD", "VSS", "VDDV", "VSSV"), core[0] - power.MET5_OVERHANG,
                             core[2] + power.MET5_OVERHANG, core[1], core[3])
    network.shapes += met5
    network.vias += power.crossings(met4, met5)
    network.shapes += power.bridges(network, definitions)
    return network


def test_first_pass_of_a_small_plan_passes_the_via_and_piece_checks():
    plan, definitions = ci_plan(), kit_vias()
    network = first_pass(plan, definitions)
    data = {"rows": [], "instances": [], "wirelength_um": 0.0,
            "shapes": [[shape.layer, shape.net, shape.x0, shape.y0, shape.x1, shape.y1]
                       for shape in network.shapes],
            "vias": [[via.name, via.net, via.x, via.y] for via in network.vias],
            "via_shapes": {name: [list(part) for part in parts]
                           for name, parts in definitions.items()}}
    checked, failed = checks.check_vias(data, {})
    say(f"first pass of {CI_ROWS}: {len(network.shapes)} shapes, {checked} vias, "
        f"via failures {failed[:3]}")
    assert checked == len(network.vias) and not failed
    checked, failed = checks.check_pieces(data)
    say(f"pieces: {checked} nets, failures {failed}")
    assert checked == 4 and not failed


# Same-net bridges
def met2(net, box):
    return Shape("met2", net, *box)


@pytest.mark.parametrize("second, bridged", [
    ((239, 0, 339, 100), True),
    ((240, 0, 340, 100), False),
    ((0, 239, 100, 339), True),
    ((0, 240, 100, 340), False),
], ids=["x-below-spacing", "x-at-spacing", "y-below-spacing", "y-at-spacing"])
def test_bridge_below_the_spacing_only(second, bridged):
    network = Network([met2("VDD", (0, 0, 100, 100)), met2("VDD", second)])
    found = power.bridges(network, {})
    say(f"met2 boxes (0, 0, 100, 100) and {second}: {found}")
    expected = [("met2", "VDD", 0, 0, second[2], second[3], "bridge")] if bridged else []
    assert [(shape.layer, shape.net, shape.x0, shape.y0, shape.x1, shape.y1, shape.role)
            for shape in found] == expected


def test_bridge_joins_no_two_nets():
    network = Network([met2("VDD", (0, 0, 100, 100)), met2("VSS", (239, 0, 339, 100))])
    assert power.bridges(network, {}) == []


def test_bridge_of_touching_boxes_is_not_drawn():
    network = Network([met2("VDD", (0, 0, 100, 100)), met2("VDD", (100, 0, 200, 100))])
    assert power.bridges(network, {}) == []


@pytest.mark.parametrize("order", ["larger-first", "larger-last"])
def test_bridge_is_the_same_in_either_order(order):
    larger, smaller = met2("VSS", (0, 0, 1000, 5000)), met2("VSS", (1139, 2000, 1399, 2300))
    shapes = [larger, smaller] if order == "larger-first" else [smaller, larger]
    found = power.bridges(Network(shapes), {})
    say(f"{order}: {found}")
    assert [(shape.x0, shape.y0, shape.x1, shape.y1) for shape in found] == [(0, 0, 1399, 5000)]


def test_bridge_on_met3_keeps_its_wider_spacing():
    below = Network([Shape("met3", "VDD", 0, 0, 400, 400), Shape("met3", "VDD", 699, 0, 1099, 400)])
    at = Network([Shape("met3", "VDD", 0, 0, 400, 400), Shape("met3", "VDD", 700, 0, 1100, 400)])
    assert len(power.bridges(below, {})) == 1
    assert power.bridges(at, {}) == []


def test_bridge_reaches_a_via_pad():
    # M1M2_PR's met2 pad is 0.32 um tall, so a via 0.299 um above the strip's top leaves 0.139 um
    definitions = kit_vias()
    strip = met2("VDDV", (0, 0, 260, 1000))
    near = Network([strip], [Via("M1M2_PR", "VDDV", 130, 1299)])
    far = Network([strip], [Via("M1M2_PR", "VDDV", 130, 1300)])
    found = power.bridges(near, definitions)
    say(f"strip and a pad 0.139 um above it: {found}")
    assert [(shape.x0, shape.y0, shape.x1, shape.y1) for shape in found] == [(0, 0, 260, 1459)]
    assert power.bridges(far, definitions) == []


# Stub rails
STRIP = (0, 1000, 260, 3000)


@pytest.mark.parametrize("rails, expected", [
    ([(900, 1160), (3100, 3360)], [(900, 1160), (3100, 3360)]),
    ([(3100, 3360), (900, 1160)], [(900, 1160), (3100, 3360)]),
    ([(500, 760), (3100, 3360)], [(3100, 3360), (500, 760)]),
    ([(3100, 3360), (500, 760)], [(3100, 3360), (500, 760)]),
    ([(100, 360), (500, 760), (3100, 3360), (5000, 5260)], [(3100, 3360), (500, 760)]),
    ([(500, 760)], [(500, 760)]),
    ([(3100, 3360)], [(3100, 3360)]),
    ([], []),
], ids=["below-nearer", "below-nearer-reversed", "above-nearer", "above-nearer-reversed",
        "nearest-of-each-side", "only-below", "only-above", "none"])
def test_stub_candidates_nearest_first(rails, expected):
    found = power.stub_candidates(STRIP, rails)
    say(f"strip middle 2 um, rails {rails}: {found}")
    assert found == expected


def test_stub_candidates_at_equal_distance_take_the_rail_below_first():
    # Centres 0.83 um and 3.17 um, 1.17 um either side of the strip's middle
    assert power.stub_candidates(STRIP, [(3040, 3300), (700, 960)]) == [(700, 960), (3040, 3300)]


# Stubs of one flip-flop in row 1 (F, MX): VDDV strip 13.0 to 13.26 um wide, 5.16 to 7.16 um tall;
# VSSV strip 11.0 to 11.26 um wide, same height; the strips' middle is at 6.16 um
FF0 = Placed("ff0", "zpg_dff_d0q0_1", 10000, 4080, "MX", FLOP_NETS)
VDDV_DOWN = ("met2", "VDDV", 13000, 3720, 13260, 7160)
VDDV_UP = ("met2", "VDDV", 13000, 5160, 13260, 12200)
VSSV_UP = ("met2", "VSSV", 11000, 5160, 11260, 8120)


def shapes_of(network):
    return [(shape.layer, shape.net, shape.x0, shape.y0, shape.x1, shape.y1)
            for shape in network.shapes]


def vias_of(network):
    return [(via.name, via.net, via.x, via.y) for via in network.vias]


def test_stub_goes_to_the_nearest_rail_of_its_net():
    # VDDV rails of row 0 (centre 3.88 um) and row 2 (12.04 um); VSSV only in row 1 (7.96 um)
    found, reason = power.stubs_of(FF0, FLOP, STUB_ROWS, [], kit_vias())
    say(f"ff0 stubs {shapes_of(found)}, vias {vias_of(found)}")
    assert reason is None
    assert shapes_of(found) == [VDDV_DOWN, VSSV_UP]
    assert vias_of(found) == [("M1M2_PR", "VDDV", 13130, 3880), ("M1M2_PR", "VSSV", 11130, 7960)]
    assert [shape.role for shape in found.shapes] == ["stub ff0 VDDV", "stub ff0 VSSV"]


def test_stub_ignores_its_own_pin():
    own = [("ff0", "VDDV", (13000, 5160, 13260, 7160)), ("ff0", "VSSV", (11000, 5160, 11260, 7160))]
    found, reason = power.stubs_of(FF0, FLOP, STUB_ROWS, own, kit_vias())
    assert reason is None and shapes_of(found) == [VDDV_DOWN, VSSV_UP]


@pytest.mark.parametrize("left", [13399, 13360], ids=["just-inside-spacing", "well-inside"])
def test_stub_takes_the_other_rail_when_the_nearer_is_blocked(left):
    # A cell's met2 beside the downward stub, 0.139 um or less from it
    blocker = [("u9", None, (left, 4300, left + 200, 4600))]
    found, reason = power.stubs_of(FF0, FLOP, STUB_ROWS, blocker, kit_vias())
    say(f"blocker at x {left / 1000:g} um: {shapes_of(found) if found else reason}")
    assert reason is None
    assert shapes_of(found) == [VDDV_UP, VSSV_UP]
    assert vias_of(found)[0] == ("M1M2_PR", "VDDV", 13130, 12040)


def test_stub_blocked_by_the_flip_flops_other_pin():
    blocker = [("ff0", "VSSV", (13399, 4300, 13599, 4600))]
    found, reason = power.stubs_of(FF0, FLOP, STUB_ROWS, blocker, kit_vias())
    say(f"ff0's own VSSV beside its VDDV stub: {shapes_of(found) if found else reason}")
    assert reason is None and shapes_of(found)[0] == VDDV_UP


@pytest.mark.parametrize("left", [13400, 13401], ids=["at-spacing", "past-spacing"])
def test_stub_beside_a_cell_at_the_spacing_takes_the_nearer_rail(left):
    # The kit allows a gap equal to the spacing, as check_stubs and bridges do
    blocker = [("u9", None, (left, 4300, left + 200, 4600))]
    found, reason = power.stubs_of(FF0, FLOP, STUB_ROWS, blocker, kit_vias())
    say(f"blocker {(left - 13260) / 1000:g} um from the stub: "
        f"{shapes_of(found) if found else reason}")
    assert reason is None
    assert shapes_of(found)[0] == VDDV_DOWN


def test_stub_blocked_both_ways_fails_naming_the_flip_flop():
    blockers = [("u9", None, (13399, 4300, 13599, 4600)), ("u8", "A", (13399, 9000, 13599, 9200))]
    found, reason = power.stubs_of(FF0, FLOP, STUB_ROWS, blockers, kit_vias())
    say(reason)
    assert found is None
    assert reason == ("ff0: no stub for VDDV: rail at 3.75 um is blocked by u9 OBS; "
                      "rail at 11.91 um is blocked by u8 A")
    with pytest.raises(PowerError, match="^ff0: no stub for VDDV: rail at 3.75 um is blocked"):
        power.flop_stubs([FF0], STUB_ROWS, {"zpg_dff_d0q0_1": FLOP}, blockers, kit_vias())


def test_stub_with_no_rail_of_its_net_fails():
    rows = [row for row in STUB_ROWS if row.kind == "F"]
    found, reason = power.stubs_of(FF0, FLOP, rows, [], kit_vias())
    assert found is None and reason == "ff0: no stub for VDDV: no rail of that net"


def test_stub_of_a_pin_on_another_net_fails():
    wrong = Placed("ff0", "zpg_dff_d0q0_1", 10000, 4080, "MX", {"VDDV": "VDD", "VSSV": "VSSV"})
    with pytest.raises(PowerError, match="ff0: pin VDDV is on net VDD, not VDDV"):
        power.stubs_of(wrong, FLOP, STUB_ROWS, [], kit_vias())


# A second flip-flop in row 0 (H, R0), mirrored so that its VDDV strip lies under ff0's
FF1 = Placed("ff1", "zpg_dff_d0q0_1", 11660, 0, "MY", FLOP_NETS)


def test_stub_already_drawn_blocks_a_later_one():
    # ff1 first: its VDDV stub rises to row 0's rail, so ff0's must rise to row 2's
    macros = {"zpg_dff_d0q0_1": FLOP}
    found = power.flop_stubs([FF1, FF0], STUB_ROWS, macros, [], kit_vias())
    say(f"ff1 then ff0: {shapes_of(found)}")
    assert shapes_of(found) == [("met2", "VDDV", 13000, 1000, 13260, 4040),
                                ("met2", "VSSV", 15000, 1000, 15260, 8120), VDDV_UP, VSSV_UP]

    # ff0 first: its stub takes row 0's rail, and ff1 has no way left; only the
    # nearest rail on each side is a candidate, and both of ff1's lie above it
    with pytest.raises(PowerError) as failure:
        power.flop_stubs([FF0, FF1], STUB_ROWS, macros, [], kit_vias())
    say(f"ff0 then ff1: {failure.value}")
    assert str(failure.value) == ("ff1: no stub for VDDV: rail at 3.75 um is blocked by stub of "
                                  "ff0 VDDV")


# Placed boxes of a 1.38 x 4.08 um cell at (10, 4.08) um
CELL = Macro("zpg_inv_1", 1380, 4080)


@pytest.mark.parametrize("orient, expected", [
    ("R0", (10100, 4280, 10300, 4780)),
    ("MX", (10100, 7460, 10300, 7960)),
    ("MY", (11080, 4280, 11280, 4780)),
    ("R180", (11080, 7460, 11280, 7960)),
])
def test_place_box(orient, expected):
    instance = Placed("u1", "zpg_inv_1", 10000, 4080, orient)
    found = power.place_box((100, 200, 300, 700), instance, CELL)
    say(f"{orient}: {found}")
    assert found == expected


def test_place_box_of_an_unknown_orientation_fails():
    with pytest.raises(PowerError, match="u1: orientation R90 is not supported"):
        power.place_box((100, 200, 300, 700), Placed("u1", "zpg_inv_1", 0, 0, "R90"), CELL)


# met5 straps: 1.6 um wide at a 3.4 um pitch, so four nets need 11.8 um
NETS = ("VDD", "VSS", "VDDV", "VSSV")


def test_met5_straps_fit_four_nets_in_their_least_height():
    found = power.met5_straps(NETS, -2000, 50000, 0, 11800)
    say(f"met5 in 11.8 um: {[(shape.net, shape.y0, shape.y1) for shape in found]}")
    assert [(shape.net, shape.y0, shape.y1) for shape in found] == [
        ("VDD", 0, 1600), ("VSS", 3400, 5000), ("VDDV", 6800, 8400), ("VSSV", 10200, 11800)]
    assert all((shape.x0, shape.x1) == (-2000, 50000) for shape in found)


def test_met5_straps_one_unit_short_fail():
    with pytest.raises(PowerError,
                       match="no room for a met5 strap of VSSV between 0 and 11.799 um"):
        power.met5_straps(NETS, -2000, 50000, 0, 11799)


def test_met5_straps_with_no_room_name_every_missing_net():
    with pytest.raises(PowerError, match="no room for a met5 strap of VDDV, VSS, VSSV"):
        power.met5_straps(NETS, 0, 1000, 0, 1700)


def test_crossings_only_between_straps_of_one_net():
    met4 = [Shape("met4", "VDD", 0, 0, 1200, 20000), Shape("met4", "VSS", 2000, 0, 3200, 20000)]
    met5 = [Shape("met5", "VDD", -2000, 0, 10000, 1600),
            Shape("met5", "VSS", -2000, 3400, 10000, 5000)]
    found = power.crossings(met4, met5)
    say(f"crossings: {[(via.net, via.x, via.y) for via in found]}")
    assert [(via.name, via.net, via.x, via.y) for via in found] == [
        ("M4M5_PR", "VDD", 600, 800), ("M4M5_PR", "VSS", 2600, 4200)]


def test_crossings_need_the_strap_to_reach_the_middle():
    met5 = [Shape("met5", "VDDV", -2000, 0, 10000, 1600)]
    assert power.crossings([Shape("met4", "VDDV", 0, 0, 1200, 799)], met5) == []
    assert len(power.crossings([Shape("met4", "VDDV", 0, 0, 1200, 800)], met5)) == 1
    assert power.crossings([Shape("met4", "VDDV", 9401, 0, 10601, 20000)], met5) == []
    assert len(power.crossings([Shape("met4", "VDDV", 9400, 0, 10600, 20000)], met5)) == 1


# Column plan; widths in sites, hand-worked from column_plan's rule
@pytest.mark.parametrize("width, expected", [
    (44, [("A", 0), ("S", 8), ("B", 36)]),
    (60, [("A", 0), ("S", 8), ("B", 52)]),
    (61, [("A", 0), ("S", 8), ("B", 52)]),
    (62, [("A", 0), ("S", 8), ("B", 46), ("A", 54)]),
    (63, [("A", 0), ("S", 8), ("B", 46), ("A", 54)]),
    (113, [("A", 0), ("S", 8), ("B", 52), ("A", 104)]),
    (114, [("A", 0), ("S", 8), ("B", 52), ("A", 98), ("B", 106)]),
])
def test_column_plan(width, expected):
    found = floorplan.column_plan(width)
    taps = [site + power.COLUMN_TAP_SITE for kind, site in found if kind != "S"]
    say(f"{width} sites: {found}, taps on sites {taps}")
    assert found == expected


@pytest.mark.parametrize("width, taps", [
    (61, [2, 54]),
    (62, [2, 48, 56]),
    (113, [2, 54, 106]),
    (114, [2, 54, 100, 108]),
])
def test_column_plan_tap_gaps_around_one_more_column(width, taps):
    # 52 sites are 23.92 um, the most under TAP_PITCH; 54 would be 24.84 um
    found = [site + power.COLUMN_TAP_SITE for kind, site in floorplan.column_plan(width)
             if kind != "S"]
    gaps = [(b - a) * power.SITE for a, b in zip(found, found[1:])]
    say(f"{width} sites: tap gaps {[gap / 1000 for gap in gaps]} um")
    assert found == taps
    assert max(gaps) <= floorplan.TAP_PITCH


def test_column_plan_over_many_widths():
    # Check each width from the least to 1000 sites for gaps, order, parity and room
    for width in range(44, 1001):
        found = floorplan.column_plan(width)
        spans = [(site, site + (floorplan.SWITCH_SITES if kind == "S" else power.COLUMN_SITES))
                 for kind, site in found]
        taps = [site + power.COLUMN_TAP_SITE for kind, site in found if kind != "S"]
        assert found[0] == ("A", 0) and found[1] == ("S", power.COLUMN_SITES), width
        assert all(site % 2 == 0 for kind, site in found), width
        assert all(a[1] <= b[0] for a, b in zip(spans, spans[1:])), width
        assert spans[-1][1] <= width, width
        assert max(b - a for a, b in zip(taps, taps[1:])) * power.SITE <= floorplan.TAP_PITCH, width
    say("widths 44 to 1000 sites: every plan holds")


def test_column_straps_lie_on_met4_tracks():
    # The kit's technology LEF puts met4 tracks at 0.46 um + k 0.92 um
    for width in (44, 61, 62, 114, 122, 301):
        plan = floorplan.plan(["H", "F"], width)
        for kind, x in plan.columns:
            for shape in power.column_straps(kind, x, 0, 1):
                assert ((shape.x0 + shape.x1) // 2 - 460) % 920 == 0, (width, kind, x)
        straps, xs = power.switch_straps(plan.switch_x, floorplan.SWITCH_SITES * power.SITE, 0, 1)
        assert all((x - 460) % 920 == 0 for found in xs.values() for x in found), width
    say("column and switch straps of six widths lie on met4 tracks")


def test_column_plan_one_site_too_narrow_fails():
    with pytest.raises(FloorplanError, match="a row of 43 sites has no room for two power "
                                             r"columns and the switch column \(44 sites\)"):
        floorplan.column_plan(43)


@pytest.mark.parametrize("kinds", [["H", "nokit"], ["H", "X"], [], ["h", "f"]],
                         ids=["nokit", "X", "none", "lower-case"])
def test_plan_rejects_kinds_other_than_h_and_f(kinds):
    with pytest.raises(FloorplanError, match="are not a list of H and F"):
        floorplan.plan(kinds, 62)


def test_plan_rows_alternate_orientation_from_the_core_corner():
    plan = floorplan.plan(list(CI_ROWS), 62)
    assert [(row.kind, row.orient, row.y0) for row in plan.rows[:3]] == [
        ("H", "R0", 4080), ("F", "MX", 8160), ("H", "R0", 12240)]
    assert plan.core == (5520, 4080, 5520 + 62 * 460, 4080 + 8 * 4080)


# LEF reader
def test_read_macros_of_the_inverter():
    macros = read_macros(ROOT / "lef" / "zpg_inv_1.lef")
    inverter = macros["zpg_inv_1"]
    say(f"zpg_inv_1: {inverter.width} x {inverter.height} DBU, pins {sorted(inverter.pins)}")
    assert list(macros) == ["zpg_inv_1"]
    assert (inverter.width, inverter.height) == (1380, 4080)
    assert sorted(inverter.pins) == ["A", "KAGND", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inverter.pins["A"] == [("li1", 170, 1610, 640, 2200)]
    assert inverter.pins["VPWR"] == [("li1", 390, 2370, 560, 3980), ("met1", 0, 3750, 1380, 4010)]
    assert inverter.obstructions == []
    assert sorted(inverter.shapes("met1")) == [
        ("KAGND", (0, 470, 1380, 610)), ("KAPWR", (0, 3470, 1380, 3610)),
        ("VGND", (0, 70, 1380, 330)), ("VPWR", (0, 3750, 1380, 4010))]


@pytest.mark.parametrize("name, message", [
    ("nokit.lef", "no LEF file .*nokit.lef"),
    ("lef_rect_not_number.lef", "lef_rect_not_number.lef: nokit_cell: '0.46O' is not a number"),
    ("lef_no_end.lef", "lef_no_end.lef: MACRO nokit_cell has no END"),
    ("lef_no_size.lef", "lef_no_size.lef: nokit_cell: no SIZE"),
])
def test_read_macros_of_a_bad_file_fails(name, message):
    with pytest.raises(LefError, match=message):
        read_macros(CASES / name)


def test_read_macros_of_a_macro_with_no_end_before_the_next_fails():
    # nokit_open has no END nokit_open, and MACRO nokit_cell follows it
    with pytest.raises(LefError, match="nokit_open"):
        found = read_macros(CASES / "lef_no_end_then_macro.lef")
        say(f"read: {sorted(found)}")


def test_read_macros_of_a_file_that_ends_inside_a_rect_fails():
    with pytest.raises(LefError):
        read_macros(CASES / "lef_cut_in_rect.lef")


def test_read_library_refuses_a_macro_in_two_files():
    path = ROOT / "lef" / "zpg_inv_1.lef"
    with pytest.raises(LefError, match="zpg_inv_1.lef: MACRO zpg_inv_1 is defined twice"):
        read_library([path, path])


def test_read_library_refuses_a_macro_defined_twice_in_one_file():
    with pytest.raises(LefError, match="nokit_cell is defined twice"):
        found = read_library([CASES / "lef_twice.lef"])
        say(f"read: {found['nokit_cell'].width} DBU wide")


def test_read_library_of_the_block_cells():
    macros = read_library([ROOT / path for path in CELL_LEFS])
    say(f"block cells: {sorted(macros)}")
    assert sorted(macros) == sorted(path.stem for path in (ROOT / "lef").glob("zpg_*.lef"))
    assert {"zpg_dff_d0q0_1", "zpg_fill_1", "zpg_ftr_4", "zpg_hdr_4", "zpg_inv_1",
            "zpg_tap_1"} <= set(macros)


def test_read_vias():
    found = read_vias(CASES / "vias.lef", ["square12"])
    assert found == {"square12": [("via", -50, -50, 50, 50), ("met1", -100, -120, 100, 120),
                                  ("met2", -120, -100, 120, 100)]}


def test_read_vias_of_a_name_not_in_the_file_fails():
    with pytest.raises(LefError, match="vias.lef: no VIA nokit_via$"):
        read_vias(CASES / "vias.lef", ["square12", "nokit_via"])


def test_read_vias_of_a_missing_file_fails():
    with pytest.raises(LefError, match="no technology LEF .*nokit.lef"):
        read_vias(CASES / "nokit.lef", ["square12"])


def test_read_vias_of_the_kit():
    found = kit_vias()
    say(f"kit vias: {sorted(found)}")
    assert sorted(found) == sorted(VIAS)
    assert all({layer for layer, *box in parts} & set(power.METALS) for parts in found.values())
