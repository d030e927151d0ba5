# Block flow own checks and GDS merge tests

import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from flow import checks, gds
from flow.block import CELL_LEFS, TECH_LEF, read_config
from flow.checks import CheckError, Outcome
from flow.lef import Macro, read_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
CI = ROOT / "build" / "block" / "ci"
CI_CONFIG = ROOT / "flow" / "blocks" / "ci.toml"
CI_COMMAND = "python3 -m flow.block flow/blocks/ci.toml --out build/block/ci"

# A small summary of two rows 46 um wide: row 0 is H and R0, row 1 is F and MX.
# It holds their lines, a met2 strap each for VDD and VSS with a via1 onto
# every line of the net, and a stub for each supply pin of the flip-flop ff0
SMALL = CASES / "summary_small.json"
GROUPS = {"u1": "H", "u2": "F", "ff0": "F"}

# Cells drawn for these tests, simpler than the library's: rails and an
# obstruction for the inverter, met2 strips for the flip-flop, a met2 strip
# for the header
RAILS = {"VPWR": [("met1", 0, 3750, 1380, 4010)], "VGND": [("met1", 0, 70, 1380, 330)],
         "KAPWR": [("met1", 0, 3470, 1380, 3610)], "KAGND": [("met1", 0, 470, 1380, 610)]}
MACROS = {
    "zpg_inv_1": Macro("zpg_inv_1", 1380, 4080, pins=RAILS,
                       obstructions=[("met1", 400, 1500, 900, 2500)]),
    "zpg_dff_d0q0_1": Macro("zpg_dff_d0q0_1", 4600, 4080,
                            pins={"VDDV": [("met2", 3000, 1000, 3260, 3000)],
                                  "VSSV": [("met2", 1000, 1000, 1260, 3000)]}),
    "zpg_hdr_4": Macro("zpg_hdr_4", 460, 4080, pins={"KAPWR": [("met2", 0, 3000, 260, 3900)]}),
    "zpg_ftr_4": Macro("zpg_ftr_4", 460, 4080),
    "zpg_tap_1": Macro("zpg_tap_1", 460, 4080),
}


def say(text):
    print(f"test: {text}", flush=True)


def small():
    return checks.read_summary(SMALL)


def instance(data, name):
    return [entry for entry in data["instances"] if entry["name"] == name][0]


def place(data, name, master, x, y, orient="R0", nets=None):
    data["instances"].append({"name": name, "master": master, "x": x, "y": y, "orient": orient,
                              "nets": nets or {}})


def ci_folder():
    """The CI block's run folder; a missing one fails and names the command that builds it."""
    needed = [CI / "layout.json", CI / "plan.json", CI / "block.def", CI / "openroad.log"]
    missing = [path.name for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"the CI block has no {', '.join(missing)} in build/block/ci; build it with "
                    f"{CI_COMMAND}")
    return CI


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; point it at the folder that holds sky130A, as "
                    f"{CI_COMMAND} needs too")
    return Path(root) / TECH_LEF


# The small summary as stored
def test_small_summary_passes_every_check():
    outcome = checks.run_all(small(), MACROS, GROUPS)
    for line in outcome.lines():
        say(line)
    assert outcome.passed
    assert outcome.counts == {"sleep trees": (3, 0), "rows": (5, 0), "vias": (8, 0), "pieces": (4, 0),
                              "stubs": (2, 0)}


# Rows
def test_rows_pass():
    checked, failed = checks.check_rows(small(), GROUPS)
    say(f"rows: {checked} checked, failures {failed}")
    assert (checked, failed) == (5, [])


def test_rows_gate_of_type_h_in_an_f_row_fails():
    data = small()
    instance(data, "u1")["y"] = 4080
    checked, failed = checks.check_rows(data, GROUPS)
    say(f"rows: {failed}")
    assert failed == ["u1 (zpg_inv_1) wants an H row; row 1 is F"]


def test_rows_gate_of_type_f_in_an_h_row_fails():
    data = small()
    instance(data, "u2")["y"] = 0
    assert checks.check_rows(data, GROUPS)[1] == ["u2 (zpg_inv_1) wants an F row; row 0 is H"]


@pytest.mark.parametrize("name, y, message", [
    ("sw0", 4080, "sw0 (zpg_hdr_4) wants an H row; row 1 is F"),
    ("sw1", 0, "sw1 (zpg_ftr_4) wants an F row; row 0 is H"),
])
def test_rows_switch_array_in_the_other_row_type_fails(name, y, message):
    data = small()
    instance(data, name)["y"] = y
    assert checks.check_rows(data, GROUPS)[1] == [message]


@pytest.mark.parametrize("name, y", [("u1", 1), ("u1", 4079), ("t0", 8160)],
                         ids=["one-above-a-row", "one-below-a-row", "above-the-top-row"])
def test_rows_instance_where_no_row_starts_fails(name, y):
    data = small()
    instance(data, name)["y"] = y
    checked, failed = checks.check_rows(data, GROUPS)
    say(f"rows: {checked} checked, failures {failed}")
    assert failed == [f"{name} sits at y {y / 1000:g} um, where no row starts"]


def test_rows_grouped_instance_not_placed_fails():
    checked, failed = checks.check_rows(small(), dict(GROUPS, u3="H"))
    assert (checked, failed) == (6, ["u3 is not placed"])


def test_rows_count_every_failure_among_the_checked():
    # An ungrouped tap off the rows fails, so it must be counted, or the
    # summary line reads "-1 of 0 pass"
    data = small()
    data["instances"] = [entry for entry in data["instances"] if entry["name"] == "t0"]
    instance(data, "t0")["y"] = 1
    checked, failed = checks.check_rows(data, {})
    outcome = Outcome()
    outcome.record("rows", checked, failed)
    say(f"rows: {outcome.lines()}")
    assert checked >= len(failed) == 1


# Vias
def with_via(name, net, x, y):
    data = small()
    data["vias"].append([name, net, x, y])
    return data


def test_vias_on_their_own_nets_pass():
    checked, failed = checks.check_vias(small(), MACROS)
    assert (checked, failed) == (8, [])


def test_via_on_its_own_rail_passes():
    assert checks.check_vias(with_via("M1M2_PR", "VSS", 5000, 200), MACROS)[1] == []


def test_via_over_a_rail_of_another_net_fails():
    failed = checks.check_vias(with_via("M1M2_PR", "VDD", 5000, 200), MACROS)[1]
    say(f"VDD via on the VSS rail: {failed}")
    assert failed == ["M1M2_PR of VDD at (5, 0.2) um touches met1 of VSS in wiring"]


def test_via_meeting_a_rail_of_another_net_along_an_edge_fails():
    # A VDD via on KAPWR whose met1 top meets the bottom of row 0's VDDV rail at 3.75 um
    failed = checks.check_vias(with_via("M1M2_PR", "VDD", 5000, 3620), MACROS)[1]
    say(f"met1 top at 3.75 um: {failed}")
    assert failed == ["M1M2_PR of VDD at (5, 3.62) um touches met1 of VDDV in wiring"]


def test_via_one_unit_clear_of_a_rail_of_another_net_passes():
    assert checks.check_vias(with_via("M1M2_PR", "VDD", 5000, 3619), MACROS)[1] == []


def test_via_meeting_a_cell_obstruction_fails():
    # u1's obstruction starts at x 20.4 um; the via's met1 is 0.32 um wide
    failed = checks.check_vias(with_via("M1M2_PR", "VSS", 20240, 2000), MACROS)[1]
    say(f"met1 right edge at 20.4 um: {failed}")
    assert failed == ["M1M2_PR of VSS at (20.24, 2) um touches met1 of an obstruction in u1"]
    assert checks.check_vias(with_via("M1M2_PR", "VSS", 20239, 2000), MACROS)[1] == []


def test_via_over_a_cell_pin_of_another_net_fails():
    # u1's VPWR pin is on VDDV, and so is row 0's rail under it
    failed = checks.check_vias(with_via("M1M2_PR", "VDD", 20500, 3880), MACROS)[1]
    say(f"VDD via on u1's VPWR: {failed}")
    assert "M1M2_PR of VDD at (20.5, 3.88) um touches met1 of VDDV in u1" in failed


@pytest.mark.parametrize("offset", [0, 280], ids=["same-place", "pads-meet"])
def test_via_meeting_a_via_of_another_net_fails(offset):
    # Two via2 of VDD and VSS away from any wiring: their met2 pads are 0.28 um wide
    data = with_via("M2M3_PR", "VDD", 30000, 2000)
    data["vias"].append(["M2M3_PR", "VSS", 30000 + offset, 2000])
    checked, failed = checks.check_vias(data, MACROS)
    say(f"via2 of VDD and VSS {offset / 1000:g} um apart: {failed}")
    assert failed


# Pieces
def test_pieces_pass():
    assert checks.check_pieces(small()) == (4, [])


def test_pieces_of_a_rail_with_no_via_fail():
    data = small()
    data["vias"].remove(["M1M2_PR", "VDD", 1130, 4680])
    checked, failed = checks.check_pieces(data)
    say(f"no via on row 1's KAPWR: {failed}")
    assert len(failed) == 1 and failed[0].startswith("net VDD is in 2 pieces, one at ")


def test_pieces_of_shapes_that_meet_along_an_edge_are_one():
    # Split row 0's KAPWR at x 23 um: the two halves abut
    data = small()
    data["shapes"].remove(["met1", "VDD", 0, 3470, 46000, 3610])
    data["shapes"] += [["met1", "VDD", 0, 3470, 23000, 3610],
                       ["met1", "VDD", 23000, 3470, 46000, 3610]]
    assert checks.check_pieces(data) == (4, [])

    # Leave one unit between the halves: the right half has no via
    data["shapes"][-1] = ["met1", "VDD", 23001, 3470, 46000, 3610]
    failed = checks.check_pieces(data)[1]
    say(f"halves one unit apart: {failed}")
    assert len(failed) == 1 and failed[0].startswith("net VDD is in 2 pieces, one at ")


def test_pieces_of_shapes_that_meet_along_a_top_edge_are_one():
    # Split the VSS strap at y 4 um: the lower half lands on row 0, the upper on row 1
    data = small()
    data["shapes"].remove(["met2", "VSS", 2000, 40, 2260, 7720])
    data["shapes"] += [["met2", "VSS", 2000, 40, 2260, 4000],
                       ["met2", "VSS", 2000, 4000, 2260, 7720]]
    assert checks.check_pieces(data) == (4, [])

    # Leave one unit between the halves
    data["shapes"][-1] = ["met2", "VSS", 2000, 4001, 2260, 7720]
    failed = checks.check_pieces(data)[1]
    say(f"strap halves one unit apart: {failed}")
    assert len(failed) == 1 and failed[0].startswith("net VSS is in 2 pieces, one at ")


def test_pieces_in_either_order():
    data = small()
    data["shapes"].reverse()
    data["vias"].reverse()
    assert checks.check_pieces(data) == (4, [])


def test_pieces_on_two_layers_with_no_via_are_two():
    data = small()
    data["shapes"].append(["met2", "VDD", 40000, 3400, 40260, 3700])
    failed = checks.check_pieces(data)[1]
    say(f"met2 over the VDD track with no via: {failed}")
    assert len(failed) == 1 and failed[0].startswith("net VDD is in 2 pieces, one at ")


# Stubs
def test_stubs_pass():
    checked, failed = checks.check_stubs(small(), MACROS)
    say(f"stubs: {checked} checked, failures {failed}")
    assert (checked, failed) == (2, [])


def test_stub_missing_fails():
    data = small()
    data["shapes"].remove(["met2", "VSSV", 11000, 5160, 11260, 8120])
    assert checks.check_stubs(data, MACROS)[1] == ["ff0 VSSV has 0 stubs"]


def test_two_stubs_fail():
    data = small()
    data["shapes"].append(["met2", "VDDV", 13000, 5160, 13260, 12200])
    assert checks.check_stubs(data, MACROS)[1] == ["ff0 VDDV has 2 stubs"]


@pytest.mark.parametrize("side, distance, fails", [
    ("right", 139, True), ("right", 140, False), ("left", 139, True), ("left", 140, False),
])
def test_stub_near_another_cells_met2(side, distance, fails):
    # The VDDV stub runs from 13.0 to 13.26 um wide and 3.72 to 7.16 um tall; the
    # header's strip is 0.26 um wide and 3.0 to 3.9 um tall
    data = small()
    x = 13260 + distance if side == "right" else 13000 - distance - 260
    place(data, "sw2", "zpg_hdr_4", x, 0, nets={"KAPWR": "VDD"})
    checked, failed = checks.check_stubs(data, MACROS)
    say(f"header strip {distance / 1000:g} um {side} of the stub: {failed}")
    assert failed == (["ff0 VDDV stub comes within spacing of sw2 KAPWR"] if fails else [])


# Summary reader
def test_read_summary_of_the_small_case():
    data = checks.read_summary(SMALL)
    assert [len(data[key]) for key in ("rows", "instances", "shapes", "vias")] == [2, 6, 12, 8]


def test_read_summary_of_a_missing_file_fails():
    with pytest.raises(CheckError, match="no layout summary .*nokit.json"):
        checks.read_summary(CASES / "nokit.json")


def test_read_summary_of_text_fails():
    with pytest.raises(CheckError, match="summary_not_json.json: not JSON"):
        checks.read_summary(CASES / "summary_not_json.json")


@pytest.mark.parametrize("key", checks.SUMMARY_KEYS)
def test_summary_with_a_missing_key_fails(key):
    data = json.loads(SMALL.read_text())
    del data[key]
    with pytest.raises(CheckError, match=f"summary: no {key}$"):
        checks.validated(data)


def garble(edit):
    data = json.loads(SMALL.read_text())
    edit(data)
    return data


GARBLED = {
    "no-rows": (lambda data: data.update(rows=[]), "no rows"),
    "row-orientation": (lambda data: data["rows"][1].update(orient="nokit"), "garbled entry"),
    "row-without-y": (lambda data: data["rows"][0].pop("y0"), "garbled entry"),
    "instance-without-x": (lambda data: data["instances"][0].pop("x"), "garbled entry"),
    "instance-x-text": (lambda data: data["instances"][0].update(x="nokit"), "garbled entry"),
    "instances-not-a-list": (lambda data: data.update(instances={"u1": 1}), "garbled entry"),
    "shape-of-five": (lambda data: data["shapes"][0].pop(), "garbled entry"),
    "shape-corner-text": (lambda data: data["shapes"][0].__setitem__(2, "nokit"), "garbled entry"),
    "via-of-three": (lambda data: data["vias"][0].pop(), "garbled entry"),
    "via-without-shapes": (lambda data: data["via_shapes"].pop("M1M2_PR"),
                           "via M1M2_PR has no shapes"),
}

# Garbled entries that a check reads later: a via's shapes, an instance's
# orientation and nets, a row's kind
GARBLED_LATER = {
    "via-shapes-text": lambda data: data["via_shapes"].update(M1M2_PR="nokit"),
    "via-shape-of-three": lambda data: data["via_shapes"].update(M1M2_PR=[["met1", -160, -130]]),
    "instance-orientation": lambda data: data["instances"][0].update(orient="nokit"),
    "instance-nets-a-list": lambda data: data["instances"][0].update(nets=["VPWR", "VDDV"]),
    "row-kind": lambda data: data["rows"][0].update(kind="nokit"),
}


def test_summary_not_an_object_fails():
    with pytest.raises(CheckError, match="summary: not an object"):
        checks.validated([])


@pytest.mark.parametrize("name", list(GARBLED))
def test_summary_with_a_garbled_entry_fails(name):
    edit, message = GARBLED[name]
    with pytest.raises(CheckError, match=message):
        checks.validated(garble(edit))


@pytest.mark.parametrize("name", list(GARBLED_LATER))
def test_summary_with_a_garbled_entry_that_a_check_reads_later_fails(name):
    data = garble(GARBLED_LATER[name])
    try:
        checks.validated(data)
    except CheckError as error:
        say(f"{name}: {error}")
        assert "garbled entry" in str(error)
        return

    # Show what the checks make of it
    try:
        found = "; ".join(checks.run_all(data, MACROS, GROUPS).lines())
    except Exception as error:
        found = f"{type(error).__name__}: {error}"
    pytest.fail(f"validated() lets {name} through; run_all then gives {found}")


def test_summary_read_from_a_file_with_a_garbled_entry_fails(tmp_path):
    path = tmp_path / "layout.json"
    path.write_text(json.dumps(garble(lambda data: data["shapes"][0].pop())))
    with pytest.raises(CheckError, match=f"{path}: garbled entry"):
        checks.read_summary(path)


def test_summary_with_nothing_but_rows_does_not_pass():
    # A summary with no cells, wiring or vias checks nothing; that is no pass
    data = garble(lambda data: data.update(instances=[], shapes=[], vias=[], via_shapes={}))
    try:
        outcome = checks.run_all(checks.validated(data), {}, {})
    except CheckError as error:
        say(f"empty summary: {error}")
        return
    say(f"empty summary: {outcome.lines()}")
    assert not outcome.passed


# Outcome
def test_outcome_counts_failures_past_those_shown():
    outcome = Outcome()
    failures = [f"failure {k}" for k in range(checks.SHOWN + 2)]
    outcome.record("vias", 10, failures)
    outcome.record("pieces", 4, [])
    for line in outcome.lines():
        say(line)
    assert not outcome.passed
    assert outcome.counts == {"vias": (10, 7), "pieces": (4, 0)}
    assert outcome.failures == failures[:checks.SHOWN] + ["vias: 2 more"]
    assert outcome.lines() == (["check vias: 3 of 10 pass", "check pieces: 4 of 4 pass"]
                               + [f"check failure: failure {k}" for k in range(checks.SHOWN)]
                               + ["check failure: vias: 2 more"])


@pytest.mark.parametrize("count, more", [(checks.SHOWN, []), (checks.SHOWN + 1, ["rows: 1 more"])],
                         ids=["as-many-as-shown", "one-more"])
def test_outcome_at_the_number_shown(count, more):
    outcome = Outcome()
    failures = [f"failure {k}" for k in range(count)]
    outcome.record("rows", count, failures)
    assert outcome.failures == failures[:checks.SHOWN] + more
    assert outcome.counts["rows"] == (count, count)


def test_outcome_of_a_second_check_keeps_the_first_checks_failures():
    outcome = Outcome()
    outcome.record("rows", 3, ["a"])
    outcome.record("stubs", 2, ["b"])
    assert outcome.failures == ["a", "b"] and not outcome.passed


# GDS merge of the CI block
def ci_gds():
    found = sorted((ROOT / "build" / "gds").glob("zpg_*.gds"))
    if not found:
        pytest.fail("no cell GDS in build/gds; build the cells with make layout")
    return found


def def_masters(path):
    """Masters of the COMPONENTS section of a DEF."""
    text = path.read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if section is None:
        pytest.fail(f"{path} has no COMPONENTS section")
    return set(re.findall(r"^\s*- \S+ (\S+)", section.group(1), re.M))


def test_gds_merge_without_one_cells_gds_fails(tmp_path):
    folder = ci_folder()
    lefs = [tech_lef()] + [ROOT / path for path in CELL_LEFS]
    kept = [path for path in ci_gds() if path.stem != "zpg_tap_1"]
    top = read_config(CI_CONFIG)["top"]
    with pytest.raises(gds.GdsError, match="^no GDS for the cells zpg_tap_1$"):
        gds.merge(folder / "block.def", lefs, kept, top, tmp_path / "block.gds")
    assert not (tmp_path / "block.gds").exists()


def test_gds_merge_holds_every_used_cell(tmp_path):
    folder = ci_folder()
    lefs = [tech_lef()] + [ROOT / path for path in CELL_LEFS]
    top = read_config(CI_CONFIG)["top"]
    used = gds.merge(folder / "block.def", lefs, ci_gds(), top, tmp_path / "block.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "block.gds"))
    tops = [cell.name for cell in layout.top_cells()]
    children = {layout.cell(index).name for index in layout.cell(top).each_child_cell()}
    masters = def_masters(folder / "block.def")
    say(f"merged {top}: top cells {tops}, children {sorted(children)}; DEF masters "
        f"{sorted(masters)}")
    assert tops == [top]
    assert set(used) == masters
    assert masters <= children
    assert all(not layout.cell(name).is_empty() for name in masters)


# The CI block as built
def test_missing_ci_block_fails_naming_the_command(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "CI", tmp_path / "ci")
    with pytest.raises(pytest.fail.Exception, match=re.escape(CI_COMMAND)) as failure:
        ci_folder()
    say(str(failure.value))


def test_ci_block_passes_the_own_checks():
    folder = ci_folder()
    data = checks.read_summary(folder / "layout.json")
    macros = read_library([ROOT / path for path in CELL_LEFS])
    groups = json.loads((folder / "plan.json").read_text())["groups"]
    outcome = checks.run_all(data, macros, groups)
    for line in outcome.lines():
        say(line)
    assert outcome.passed
    assert set(outcome.counts) == {"sleep trees", "rows", "vias", "pieces", "stubs"}
    assert all(checked > 0 for checked, failed in outcome.counts.values())
    assert outcome.counts["pieces"] == (4, 0)

    # Count two stubs for each flip-flop
    flops = [entry for entry in data["instances"]
             if entry["master"].startswith(checks.FLOP_PREFIX)]
    assert outcome.counts["stubs"] == (2 * len(flops), 0)


def test_ci_block_summary_holds_every_shape_the_power_passes_drew():
    # The OpenROAD run prints how many shapes and vias each pass drew
    folder = ci_folder()
    log = (folder / "openroad.log").read_text()
    first = re.search(r"^flow: first power pass: (\d+) shapes, (\d+) vias$", log, re.M)
    second = re.search(r"^flow: second power pass: (\d+) stubs", log, re.M)
    if not first or not second:
        pytest.fail(f"{folder / 'openroad.log'} has no line for each power pass")
    shapes, vias, stubs = int(first.group(1)), int(first.group(2)), int(second.group(1))
    data = checks.read_summary(folder / "layout.json")
    say(f"drawn: {shapes} + {stubs} shapes, {vias} + {stubs} vias; summary: "
        f"{len(data['shapes'])} shapes, {len(data['vias'])} vias")
    assert len(data["vias"]) == vias + stubs
    assert len(data["shapes"]) == shapes + stubs
