# Row template rule tests

import pytest

from layout.rules import KitRules, TrackGrid, template_lines, template_violations


def changed(**lines):
    """The template's lines with some of them replaced."""
    geometry = template_lines()
    geometry.update(lines)
    return geometry


def matching(problems, text):
    return [problem for problem in problems if text in problem]


# Geometries just past one limit, with text that the violation must hold
PAST_LIMIT = [
    ("vgnd-moved-down-0.005-across-edge-0.135",
     {"VGND": (0.065, 0.325)}, "VGND of the upper row are 0.135 um apart across the row edge"),
    ("vpwr-moved-up-0.005-across-edge-0.135",
     {"VPWR": (3.755, 4.015)}, "VPWR of the lower row and VGND of the upper row are 0.135"),
    ("vgnd-0.255-wide-via1-landing",
     {"VGND": (0.07, 0.325)}, "VGND is 0.255 um wide, too narrow for a via1 landing"),
    ("vpwr-0.255-wide-via1-landing",
     {"VPWR": (3.755, 4.01)}, "VPWR is 0.255 um wide, too narrow for a via1 landing"),
    ("vgnd-0.225-wide-mcon-enclosure",
     {"VGND": (0.07, 0.295)}, "VGND is 0.225 um wide, too narrow for an mcon"),
    ("vpwr-0.225-wide-mcon-enclosure",
     {"VPWR": (3.785, 4.01)}, "VPWR is 0.225 um wide, too narrow for an mcon"),
    ("kagnd-0.135-wide",
     {"KAGND": (0.47, 0.605)}, "KAGND is 0.135 um wide, under the 0.14 um met1 width"),
    ("kapwr-0.135-wide",
     {"KAPWR": (3.475, 3.61)}, "KAPWR is 0.135 um wide, under the 0.14 um met1 width"),
    ("vgnd-bottom-off-grid",
     {"VGND": (0.0725, 0.33)}, "VGND bottom edge at 0.0725 um is off the 0.005 um grid"),
    ("kapwr-top-off-grid",
     {"KAPWR": (3.47, 3.612)}, "KAPWR top edge at 3.612 um is off the 0.005 um grid"),
    ("vgnd-0.135-below-kagnd",
     {"VGND": (0.07, 0.335)}, "VGND and KAGND are 0.135 um apart inside the cell"),
    ("vpwr-0.135-above-kapwr",
     {"VPWR": (3.745, 4.01)}, "KAPWR and VPWR are 0.135 um apart inside the cell"),
    ("kagnd-overlaps-vgnd",
     {"KAGND": (0.30, 0.44)}, "VGND and KAGND overlap inside the cell"),
    ("kagnd-0.135-below-track-2",
     {"KAGND": (0.505, 0.645)}, "KAGND and a minimum wire on track 2 are 0.135 um apart"),
    ("kapwr-0.135-above-track-9",
     {"KAPWR": (3.435, 3.575)}, "KAPWR and a minimum wire on track 9 are 0.135 um apart"),
    ("kagnd-pad-0.135-from-vgnd",
     {"VGND": (0.07, 0.335)}, "KAGND pad and VGND are 0.135 um apart"),
    ("kapwr-pad-0.135-from-vpwr",
     {"VPWR": (3.745, 4.01)}, "KAPWR pad and VPWR are 0.135 um apart"),
    ("vpwr-0.005-above-cell-top",
     {"VPWR": (3.825, 4.085)}, "VPWR spans 3.825 to 4.085 um, outside the cell"),
    ("vgnd-0.005-below-cell-bottom",
     {"VGND": (-0.005, 0.255)}, "VGND spans -0.005 to 0.255 um, outside the cell"),
    ("kagnd-above-track-2",
     {"KAGND": (0.94, 1.08)}, "do not lie between KAGND, which ends at 1.08 um"),
    ("kapwr-below-track-9",
     {"KAPWR": (2.98, 3.12)}, "and KAPWR, which starts at 2.98 um"),
    ("vgnd-and-kagnd-swapped",
     {"VGND": (0.47, 0.73), "KAGND": (0.07, 0.21)}, "lines run KAGND, VGND, KAPWR, VPWR"),
]


@pytest.mark.parametrize("lines, text",
                         [case[1:] for case in PAST_LIMIT], ids=[case[0] for case in PAST_LIMIT])
def test_fails_just_past_limit(lines, text):
    problems = template_violations(changed(**lines))
    assert matching(problems, text), problems


# Geometries exactly at one limit, with text that no violation may hold
AT_LIMIT = [
    ("vgnd-0.23-wide-meets-mcon-enclosure", {"VGND": (0.07, 0.30)}, "mcon"),
    ("vpwr-0.23-wide-meets-mcon-enclosure", {"VPWR": (3.78, 4.01)}, "mcon"),
    ("vpwr-top-on-cell-edge-is-inside", {"VPWR": (3.82, 4.08)}, "outside the cell"),
    ("vgnd-bottom-on-cell-edge-is-inside", {"VGND": (0.0, 0.26)}, "outside the cell"),
    ("kagnd-top-on-track-2-wire-is-between", {"KAGND": (0.64, 0.78)}, "do not lie between"),
    ("kapwr-bottom-on-track-9-wire-is-between", {"KAPWR": (3.30, 3.44)}, "do not lie between"),
]


@pytest.mark.parametrize("lines, text",
                         [case[1:] for case in AT_LIMIT], ids=[case[0] for case in AT_LIMIT])
def test_passes_at_limit(lines, text):
    problems = template_violations(changed(**lines))
    assert not matching(problems, text), problems


# Clean geometries that sit exactly on one or more limits
CLEAN_AT_LIMIT = [
    ("kagnd-0.14-below-track-2", {"KAGND": (0.50, 0.64)}),
    ("kapwr-0.14-above-track-9", {"KAPWR": (3.44, 3.58)}),
    ("limits-built-from-sums", {"VGND": (0.07, 0.07 + 0.26),
                                "KAGND": (0.07 + 0.26 + 0.14, 0.07 + 0.26 + 0.14 + 0.14),
                                "VPWR": (4.08 - 0.07 - 0.26, 4.08 - 0.07)}),
]


@pytest.mark.parametrize("lines", [case[1] for case in CLEAN_AT_LIMIT],
                         ids=[case[0] for case in CLEAN_AT_LIMIT])
def test_clean_at_limit(lines):
    assert template_violations(changed(**lines)) == []


def test_real_template_is_clean():
    assert template_violations(template_lines()) == []


# Rails whose edge gaps differ, so that one flip pair alone comes too close
FLIP_CASES = [
    ("vgnd-0.06-from-edge-fails-mirrored-below-upright-above",
     {"VGND": (0.06, 0.32), "KAPWR": (3.46, 3.60), "VPWR": (3.74, 4.00)},
     "VGND of the lower row and VGND of the upper row are 0.12 um apart across the row edge "
     "(mirrored lower row, upright upper row)"),
    ("vpwr-0.06-from-edge-fails-upright-below-mirrored-above",
     {"VGND": (0.08, 0.34), "KAGND": (0.48, 0.62), "VPWR": (3.76, 4.02)},
     "VPWR of the lower row and VPWR of the upper row are 0.12 um apart across the row edge "
     "(upright lower row, mirrored upper row)"),
]


@pytest.mark.parametrize("lines, text",
                         [case[1:] for case in FLIP_CASES], ids=[case[0] for case in FLIP_CASES])
def test_fails_in_one_flip_only(lines, text):
    problems = template_violations(changed(**lines))
    assert len(problems) == 1 and text in problems[0], problems


def test_vgnd_moved_down_fails_in_three_flips():
    problems = template_violations(changed(VGND=(0.065, 0.325)))
    flips = {problem.split("(")[1].split(")")[0] for problem in problems}
    assert flips == {"upright lower row, upright upper row",
                     "mirrored lower row, upright upper row",
                     "mirrored lower row, mirrored upper row"}, problems


def test_height_off_grid_fails():
    problems = template_violations(template_lines(), height=4.0825)
    assert matching(problems, "cell height 4.0825 um is off the 0.005 um grid"), problems


def test_stricter_spacing_rule_fails_real_template():
    problems = template_violations(template_lines(), rules=KitRules(met1_spacing=0.145))
    assert matching(problems, "across the row edge"), problems
    assert matching(problems, "VGND and KAGND are 0.14 um apart"), problems


def test_track_1_made_free_fails_real_template():
    problems = template_violations(template_lines(), tracks=TrackGrid(first_free=1))
    assert matching(problems, "KAGND and a minimum wire on track 1 overlap"), problems


# Garbled input that must raise rather than pass
GARBLED = [
    ("missing-vpwr", {"VGND": (0.07, 0.33), "KAGND": (0.47, 0.61), "KAPWR": (3.47, 3.61)},
     ValueError, "lack VPWR"),
    ("unknown-line-name", {**template_lines(), "VDD": (1.0, 1.14)},
     ValueError, "unknown lines 'VDD'"),
    ("kagnd-given-top-first", changed(KAGND=(0.61, 0.47)),
     ValueError, r"given as \(top, bottom\)"),
    ("kagnd-zero-height", changed(KAGND=(0.47, 0.47)),
     ValueError, "bottom must lie below its top"),
    ("kagnd-bottom-a-string", changed(KAGND=("0.47", 0.61)),
     TypeError, "KAGND bottom must be a number"),
    ("vpwr-top-none", changed(VPWR=(3.75, None)),
     TypeError, "VPWR top must be a number"),
    ("vgnd-bottom-a-boolean", changed(VGND=(True, 0.33)),
     TypeError, "VGND bottom must be a number"),
    ("kapwr-top-nan", changed(KAPWR=(3.47, float("nan"))),
     ValueError, "KAPWR top must be finite"),
    ("vgnd-three-values", changed(VGND=(0.07, 0.2, 0.33)),
     TypeError, r"VGND must be a \(bottom, top\) pair"),
    ("vgnd-a-string", changed(VGND="0.07 0.33"),
     TypeError, r"VGND must be a \(bottom, top\) pair"),
    ("lines-a-list", list(template_lines().values()),
     TypeError, "lines must map each of"),
]


@pytest.mark.parametrize("lines, error, message",
                         [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_lines_raise(lines, error, message):
    with pytest.raises(error, match=message):
        template_violations(lines)


@pytest.mark.parametrize("height, error, message", [
    ("4.08", TypeError, "cell height must be a number"),
    (0.0, ValueError, "cell height must be positive"),
    (-4.08, ValueError, "cell height must be positive"),
], ids=["height-a-string", "height-zero", "height-negative"])
def test_garbled_height_raises(height, error, message):
    with pytest.raises(error, match=message):
        template_violations(template_lines(), height=height)
