# Row template rule check

import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from itertools import combinations, product
from numbers import Real

from layout import template

LINE_NAMES = ("VGND", "KAGND", "KAPWR", "VPWR")
RAILS = ("VGND", "VPWR")
TOLERANCE = 1e-9


@dataclass(frozen=True)
class KitRules:
    """The kit's met1, mcon and via1 rules that the template must meet."""
    met1_width: float = template.MET1_WIDTH
    met1_spacing: float = template.MET1_SPACING
    grid: float = template.GRID
    mcon_size: float = template.MCON_SIZE
    mcon_enclosure: float = template.MCON_MET1_ENCLOSURE
    mcon_enclosure_adjacent: float = template.MCON_MET1_ENCLOSURE_ADJACENT
    via1_size: float = template.VIA1_SIZE
    via1_enclosure: float = template.VIA1_MET1_ENCLOSURE
    via1_enclosure_adjacent: float = template.VIA1_MET1_ENCLOSURE_ADJACENT

    # A horizontal line takes the larger adjacent enclosure along its length,
    # so only the all-sides enclosure counts across its width
    @property
    def mcon_landing(self):
        return self.mcon_size + 2 * self.mcon_enclosure

    @property
    def via1_landing(self):
        return self.via1_size + 2 * self.via1_enclosure

    @property
    def pad_height(self):
        return max(self.mcon_landing, self.via1_landing)


@dataclass(frozen=True)
class TrackGrid:
    """Horizontal met1 tracks of the row and the ones left free for cell wiring."""
    offset: float = template.MET1_OFFSET
    pitch: float = template.MET1_PITCH
    first_free: int = template.FIRST_FREE_TRACK
    last_free: int = template.LAST_FREE_TRACK

    def wire(self, index, width):
        """Bottom and top of a wire `width` wide centred on track `index`."""
        centre = self.offset + self.pitch * index
        return (centre - width / 2, centre + width / 2)

    def free(self):
        return range(self.first_free, self.last_free + 1)


KIT_RULES = KitRules()
TEMPLATE_TRACKS = TrackGrid()


def template_lines():
    """The template's four horizontal met1 lines, name -> (bottom, top) in um."""
    return {"VGND": template.VGND_RAIL,
            "KAGND": template.KAGND_TRACK,
            "KAPWR": template.KAPWR_TRACK,
            "VPWR": template.VPWR_RAIL}


def template_violations(lines, height=template.HEIGHT, tracks=TEMPLATE_TRACKS,
                        rules=KIT_RULES):
    """Every way the four met1 lines break the kit's rules, as plain sentences.

    `lines` maps VGND, KAGND, KAPWR and VPWR to (bottom, top) in um from the
    cell's bottom edge. Garbled input raises TypeError or ValueError.
    """
    # Refuse garbled input
    lines = _checked_lines(lines)
    height = _checked_number("cell height", height)
    if height <= 0:
        raise ValueError(f"cell height must be positive, got {height}")
    pads = _pads(lines, rules)

    # Collect each rule's problems
    problems = []
    problems += _grid_problems(lines, height, rules)
    problems += _width_problems(lines, rules)
    problems += _inside_problems({**lines, **pads}, height)
    problems += _order_problems(lines)
    problems += _spacing_problems(lines, rules)
    problems += _edge_problems({**lines, **pads}, height, rules)
    problems += _rail_landing_problems(lines, rules)
    problems += _free_track_problems(lines, tracks, rules)
    problems += _pad_problems(lines, pads, tracks, rules)
    return problems


def _checked_number(what, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TypeError(f"{what} must be a number in um, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, got {value!r}")
    return float(value)


def _checked_lines(lines):
    if not isinstance(lines, Mapping):
        raise TypeError(f"lines must map each of {', '.join(LINE_NAMES)} to "
                        f"(bottom, top), got {type(lines).__name__}")
    # Reject missing and unknown names
    missing = [name for name in LINE_NAMES if name not in lines]
    if missing:
        raise ValueError(f"lines lack {', '.join(missing)}; "
                         f"expected {', '.join(LINE_NAMES)}")
    unknown = [name for name in lines if name not in LINE_NAMES]
    if unknown:
        raise ValueError(f"unknown lines {', '.join(map(repr, unknown))}; "
                         f"expected {', '.join(LINE_NAMES)}")

    # Check each (bottom, top) pair
    checked = {}
    for name in LINE_NAMES:
        pair = lines[name]
        if isinstance(pair, (str, bytes)) or not isinstance(pair, Sequence) or len(pair) != 2:
            raise TypeError(f"{name} must be a (bottom, top) pair in um, got {pair!r}")
        bottom = _checked_number(f"{name} bottom", pair[0])
        top = _checked_number(f"{name} top", pair[1])
        if bottom >= top:
            raise ValueError(f"{name} is given as {tuple(pair)!r}: its bottom must lie "
                             f"below its top; was it given as (top, bottom)?")
        checked[name] = (bottom, top)
    return checked


def _pads(lines, rules):
    """Landing pads on the always-on tracks, grown away from their rails."""
    bottom, top = lines["KAGND"]
    kagnd = (bottom, max(top, bottom + rules.pad_height))
    bottom, top = lines["KAPWR"]
    kapwr = (min(bottom, top - rules.pad_height), top)
    return {"KAGND pad": kagnd, "KAPWR pad": kapwr}


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _below(value, limit):
    return value < limit - TOLERANCE


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _gap(lower, upper):
    """Vertical space between two lines, negative when they overlap."""
    return max(upper[0] - lower[1], lower[0] - upper[1])


def _spacing_text(first, second, gap, rules, where):
    if gap < TOLERANCE:
        return f"{first} and {second} overlap {where}"
    return (f"{first} and {second} are {_um(gap)} um apart {where}, under the "
            f"{_um(rules.met1_spacing)} um met1 spacing of the kit's rule m1.2")


def _grid_problems(lines, height, rules):
    problems = []
    if not _on_grid(height, rules.grid):
        problems.append(f"cell height {_um(height)} um is off the {_um(rules.grid)} um grid")
    for name, (bottom, top) in lines.items():
        for edge, value in (("bottom", bottom), ("top", top)):
            if not _on_grid(value, rules.grid):
                problems.append(f"{name} {edge} edge at {_um(value)} um is off the "
                                f"{_um(rules.grid)} um grid")
    return problems


def _width_problems(lines, rules):
    problems = []
    for name, (bottom, top) in lines.items():
        if _below(top - bottom, rules.met1_width):
            problems.append(f"{name} is {_um(top - bottom)} um wide, under the "
                            f"{_um(rules.met1_width)} um met1 width of the kit's rule m1.1")
    return problems


def _inside_problems(shapes, height):
    problems = []
    for name, (bottom, top) in shapes.items():
        if _below(bottom, 0) or _below(height, top):
            problems.append(f"{name} spans {_um(bottom)} to {_um(top)} um, outside the "
                            f"cell (0 to {_um(height)} um)")
    return problems


def _order_problems(lines):
    order = sorted(LINE_NAMES, key=lambda name: sum(lines[name]))
    if tuple(order) == LINE_NAMES:
        return []
    return [f"lines run {', '.join(order)} from bottom to top; "
            f"the template needs {', '.join(LINE_NAMES)}"]


def _spacing_problems(lines, rules):
    problems = []
    for first, second in combinations(LINE_NAMES, 2):
        gap = _gap(lines[first], lines[second])
        if _below(gap, rules.met1_spacing):
            problems.append(_spacing_text(first, second, gap, rules, "inside the cell"))
    return problems


def _placed(shape, mirrored, base, height):
    """A shape of a row whose bottom edge lies at `base`, mirrored about X or not."""
    bottom, top = shape
    if mirrored:
        bottom, top = height - top, height - bottom
    return (base + bottom, base + top)


def _edge_problems(shapes, height, rules):
    """Spacing across the shared edge of two abutting rows in every flip."""
    problems = []
    for lower_mirrored, upper_mirrored in product((False, True), repeat=2):
        rows = (f"{'mirrored' if lower_mirrored else 'upright'} lower row, "
                f"{'mirrored' if upper_mirrored else 'upright'} upper row")
        for lower_name, upper_name in product(shapes, repeat=2):
            lower = _placed(shapes[lower_name], lower_mirrored, 0.0, height)
            upper = _placed(shapes[upper_name], upper_mirrored, height, height)
            gap = _gap(lower, upper)
            if _below(gap, rules.met1_spacing):
                problems.append(_spacing_text(
                    f"{lower_name} of the lower row", f"{upper_name} of the upper row",
                    gap, rules, f"across the row edge ({rows})"))
    return problems


def _rail_landing_problems(lines, rules):
    problems = []
    for name in RAILS:
        bottom, top = lines[name]
        width = top - bottom
        if _below(width, rules.mcon_landing):
            problems.append(f"{name} is {_um(width)} um wide, too narrow for an mcon with "
                            f"its met1 enclosure ({_um(rules.mcon_landing)} um, the kit's "
                            f"rules m1.4 and m1.5)")
        if _below(width, rules.via1_landing):
            problems.append(f"{name} is {_um(width)} um wide, too narrow for a via1 landing "
                            f"({_um(rules.via1_landing)} um, the kit's rules via.4a and "
                            f"via.5a)")
    return problems


def _free_track_problems(lines, tracks, rules):
    problems = []

    # Keep every line clear of wires on the free tracks
    for name in LINE_NAMES:
        for index in tracks.free():
            wire = tracks.wire(index, rules.met1_width)
            gap = _gap(lines[name], wire)
            if _below(gap, rules.met1_spacing):
                problems.append(_spacing_text(
                    name, f"a minimum wire on track {index}", gap, rules, "inside the cell"))

    # Keep the free tracks between KAGND and KAPWR
    lowest = tracks.wire(tracks.first_free, rules.met1_width)[0]
    highest = tracks.wire(tracks.last_free, rules.met1_width)[1]
    if _below(lowest, lines["KAGND"][1]) or _below(lines["KAPWR"][0], highest):
        problems.append(f"the free tracks {tracks.first_free} to {tracks.last_free} "
                        f"({_um(lowest)} to {_um(highest)} um) do not lie between KAGND, "
                        f"which ends at {_um(lines['KAGND'][1])} um, and KAPWR, which "
                        f"starts at {_um(lines['KAPWR'][0])} um")
    return problems


def _pad_problems(lines, pads, tracks, rules):
    """Pads against the other lines and the free tracks that their cells may still use."""
    problems = []
    emptied = {"KAGND pad": tracks.first_free, "KAPWR pad": tracks.last_free}
    for pad_name, pad in pads.items():
        owner = pad_name.split()[0]
        where = f"inside the cell ({pad_name} {_um(pad[0])} to {_um(pad[1])} um)"
        for name in LINE_NAMES:
            gap = _gap(pad, lines[name])
            if name != owner and _below(gap, rules.met1_spacing):
                problems.append(_spacing_text(pad_name, name, gap, rules, where))
        for index in tracks.free():
            gap = _gap(pad, tracks.wire(index, rules.met1_width))
            if index != emptied[pad_name] and _below(gap, rules.met1_spacing):
                problems.append(_spacing_text(
                    pad_name, f"a minimum wire on track {index}", gap, rules, where))

    # Check both pads of one cell, as a tap cell draws them
    gap = _gap(pads["KAGND pad"], pads["KAPWR pad"])
    if _below(gap, rules.met1_spacing):
        problems.append(_spacing_text("KAGND pad", "KAPWR pad", gap, rules, "inside the cell"))
    return problems
