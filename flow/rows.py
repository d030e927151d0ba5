# Row sizing

import math
from dataclasses import dataclass
from fractions import Fraction

from layout import template

ROW_TYPES = ("H", "F")
AREA_KEYS = ("H", "F", "either")


class RowError(ValueError):
    """Row sizing inputs that give no legal core."""


@dataclass(frozen=True)
class RowPlan:
    """Rows and width of a core.

    `rows` lists the row types from the bottom row up. `sites` and `width`
    give the core width in whole sites and in um, fixed columns included;
    `usable` is the width left for placed cells in every row. `required`
    gives the usable width, in um and before rounding, that the H cells, the
    F cells and all cells ("all") each need at the target utilisation, and
    `limit` names the greatest of them. `utilisation` gives the H cells'
    share of the H rows, the F cells' share of the F rows and every cell's
    share of every row ("all"), in usable area.
    """
    rows: tuple
    sites: int
    width: float
    usable: float
    required: dict
    limit: str
    utilisation: dict


def pattern_rows(pattern):
    """Row types of a pattern string, bottom row first.

    The pattern lists one letter a row from the bottom row up, H for a
    header-connected row and F for a footer-connected row. Spaces between
    groups are allowed and mean nothing; "HFHF FFFH" is eight rows, a 1:1
    part below a 3:1 part. Any other character, or a pattern without an H or
    without an F, raises RowError.
    """
    if not isinstance(pattern, str):
        raise RowError(f"row pattern must be a string of H and F, got {pattern!r}")
    rows = tuple(pattern.replace(" ", ""))
    if not rows:
        raise RowError(f"row pattern {pattern!r} is empty")
    stray = sorted({letter for letter in rows if letter not in ROW_TYPES})
    if stray:
        raise RowError(f"row pattern {pattern!r} holds {' '.join(map(repr, stray))}; "
                       f"use H, F and spaces only")
    for kind in ROW_TYPES:
        if kind not in rows:
            raise RowError(f"row pattern {pattern!r} has no {kind} row")
    return rows


def size(pattern, areas, utilisation, fixed_width, site_width, maximum_width,
         row_height=template.HEIGHT):
    """Size the core width for a row pattern; return a RowPlan.

    `areas` gives the cell area in um2 of each type: "H" (cells for
    header-connected rows), "F" (cells for footer-connected rows) and
    "either" (cells for any row). `utilisation` is the target share of usable
    area, in (0, 1]. `fixed_width` is the width in um of the columns that
    every row carries (tap and power columns, switch arrays), which holds no
    placed cells. The width is the least whole number of `site_width` sites
    at which the H cells fit in the H rows, the F cells in the F rows and all
    cells in all rows, each at the target or below. RowError is raised on a
    garbled pattern, a utilisation outside (0, 1], a negative or missing
    area, no area at all, a negative fixed width, a site width or row height
    that is not positive, and a width above `maximum_width` (um).
    """
    rows = pattern_rows(pattern)
    area = type_areas_checked(areas)
    target = exact(utilisation, "utilisation")
    if not 0 < target <= 1:
        raise RowError(f"utilisation {utilisation} is outside (0, 1]")
    fixed = exact(fixed_width, "fixed width")
    if fixed < 0:
        raise RowError(f"fixed width {fixed_width} um is negative")
    site = exact(site_width, "site width")
    height = exact(row_height, "row height")
    maximum = exact(maximum_width, "maximum width")
    for value, name, given in ((site, "site width", site_width),
                               (height, "row height", row_height),
                               (maximum, "maximum width", maximum_width)):
        if value <= 0:
            raise RowError(f"{name} {given} um is not positive")
    if sum(area.values()) == 0:
        raise RowError("no cell area to place")

    # Find the usable width each type needs
    count = {kind: rows.count(kind) for kind in ROW_TYPES}
    total = sum(area.values())
    required = {
        "H": area["H"] / (target * count["H"] * height),
        "F": area["F"] / (target * count["F"] * height),
        "all": total / (target * len(rows) * height),
    }
    limit = max(required, key=lambda key: required[key])

    # Round the whole width up to sites
    sites = math.ceil((fixed + required[limit]) / site)
    width = sites * site
    if width > maximum:
        raise RowError(f"core width {float(width):.3f} um ({sites} sites) for pattern "
                       f"{pattern!r} exceeds the maximum of {maximum_width} um")
    usable = width - fixed

    shares = shares_at(rows, area, usable, height)
    return RowPlan(rows, sites, float(width), float(usable),
                   {key: float(value) for key, value in required.items()}, limit,
                   {key: float(value) for key, value in shares.items()})


def shares_at(rows, areas, usable, row_height=template.HEIGHT):
    """Utilisation of each type and of all rows at a usable width in um.

    `rows` is a pattern string or a sequence of row types.
    """
    rows = pattern_rows(rows if isinstance(rows, str) else "".join(rows))
    area = type_areas_checked(areas)
    usable = exact(usable, "usable width")
    height = exact(row_height, "row height")
    if usable <= 0:
        raise RowError(f"usable width {float(usable)} um is not positive")
    total = sum(area.values())
    return {
        "H": area["H"] / (rows.count("H") * usable * height),
        "F": area["F"] / (rows.count("F") * usable * height),
        "all": total / (len(rows) * usable * height),
    }


def type_areas(state, cell_areas):
    """Sum the cell area of each row type of a sleep state.

    `state` is a flow.sleep.SleepState and `cell_areas` maps each cell name
    to its area in um2 (its LEF width times the row height). Returns the
    areas dict that size() takes.
    """
    areas = {key: 0.0 for key in AREA_KEYS}
    for name, kind in state.rows.items():
        cell = state.cells[name]
        if cell not in cell_areas:
            raise RowError(f"no area for cell {cell} (instance {name})")
        areas[kind] += cell_areas[cell]
    return areas


def type_areas_checked(areas):
    """Exact areas of the three types, refusing a missing, extra or negative one."""
    if not isinstance(areas, dict):
        raise RowError(f"areas must be a dict of {', '.join(AREA_KEYS)}, got {areas!r}")
    missing = [key for key in AREA_KEYS if key not in areas]
    extra = [key for key in areas if key not in AREA_KEYS]
    if missing or extra:
        raise RowError(f"areas must give exactly {', '.join(AREA_KEYS)}; missing: "
                       f"{', '.join(missing) or 'none'}, unknown: "
                       f"{', '.join(map(str, extra)) or 'none'}")
    result = {}
    for key in AREA_KEYS:
        result[key] = exact(areas[key], f"{key} area")
        if result[key] < 0:
            raise RowError(f"{key} area {areas[key]} um2 is negative")
    return result


def exact(value, name):
    """A finite number as an exact fraction of its shortest decimal form.

    Reading 0.46 as 23/50 rather than its binary neighbour keeps a width that
    is exactly a whole number of sites from rounding up by one.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float, Fraction)):
        raise RowError(f"{name} must be a number, got {value!r}")
    if isinstance(value, float):
        if not math.isfinite(value):
            raise RowError(f"{name} must be finite, got {value!r}")
        return Fraction(repr(value))
    return Fraction(value)
