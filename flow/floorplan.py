# Block floorplan: rows, power columns and the switch column

from dataclasses import dataclass, field

from flow import power
from flow.lef import DBU

SITE = power.SITE
ROW_HEIGHT = power.ROW_HEIGHT

# Die margins; the core starts on the met4 and met3 grids
MARGIN_X = 12 * SITE
MARGIN_Y = ROW_HEIGHT

# A tap at most 15 um from any cell along the well, so tap columns at most 24 um apart
TAP_PITCH = 24000

# Switch column: a header array wide; footer rows fill the rest
SWITCH_SITES = 28
SWITCH_MASTERS = {"H": "zpg_hdr_4", "F": "zpg_ftr_4"}
TAP = "zpg_tap_1"
FILL = "zpg_fill_1"


class FloorplanError(ValueError):
    """The rows and columns cannot be laid out as asked."""


@dataclass
class Floorplan:
    """Die, core, rows, fixed columns and fixed cells, in DBU."""
    die: tuple
    core: tuple
    rows: list
    columns: list
    switch_x: int
    fixed: list = field(default_factory=list)

    @property
    def fixed_sites(self):
        return len(self.columns) * power.COLUMN_SITES + SWITCH_SITES


def column_plan(width_sites):
    """Kinds and first sites of the fixed columns along a row of `width_sites`.

    An A column opens the row, the switch column follows it, and a column
    closes the row. More columns, B and A in turn, go in wherever two taps
    would otherwise be more than TAP_PITCH apart.
    """
    column, pitch, tap_site = power.COLUMN_SITES, TAP_PITCH // SITE, power.COLUMN_TAP_SITE
    last = (width_sites - column) // 2 * 2
    if last < column + SWITCH_SITES:
        raise FloorplanError(f"a row of {width_sites} sites has no room for two power columns "
                             f"and the switch column ({2 * column + SWITCH_SITES} sites)")
    placed = [("A", 0), ("S", column)]
    cursor, tap = column + SWITCH_SITES, tap_site
    kinds = ("B", "A")
    while last + tap_site - tap > pitch:
        start = min(tap + pitch - tap_site, last - column) // 2 * 2
        if start < cursor:
            raise FloorplanError(f"no room for a tap column between sites {cursor} and {start}")
        placed.append((kinds[(len(placed) - 2) % 2], start))
        tap, cursor = start + tap_site, start + column
    placed.append((kinds[(len(placed) - 2) % 2], last))

    # Check every tap gap, the row ends included
    taps = [site + tap_site for kind, site in placed if kind != "S"]
    gaps = [b - a for a, b in zip(taps, taps[1:])]
    if max(gaps) > pitch:
        raise FloorplanError(f"taps {max(gaps) * SITE / DBU:g} um apart in a row of "
                             f"{width_sites} sites")
    return placed


def plan(kinds, width_sites):
    """Floorplan of rows of the given kinds, bottom up, each `width_sites` wide."""
    if not kinds or set(kinds) - {"H", "F"}:
        raise FloorplanError(f"row kinds {kinds!r} are not a list of H and F")
    x0, y0 = MARGIN_X, MARGIN_Y
    x1, y1 = x0 + width_sites * SITE, y0 + len(kinds) * ROW_HEIGHT
    rows = [power.Row(index, kind, "R0" if index % 2 == 0 else "MX", x0,
                      y0 + index * ROW_HEIGHT, x1) for index, kind in enumerate(kinds)]
    placed = column_plan(width_sites)
    columns = [(kind, x0 + site * SITE) for kind, site in placed if kind != "S"]
    switch_x = [x0 + site * SITE for kind, site in placed if kind == "S"][0]
    result = Floorplan((0, 0, x1 + MARGIN_X, y1 + MARGIN_Y), (x0, y0, x1, y1), rows, columns,
                       switch_x)
    result.fixed = fixed_cells(result)
    return result


def fixed_cells(floorplan):
    """Taps, fill and switch arrays of the fixed columns, as (name, master, x, row)."""
    cells = []
    for row in floorplan.rows:
        for number, (kind, x) in enumerate(floorplan.columns):
            for site in range(power.COLUMN_SITES):
                master = TAP if site == power.COLUMN_TAP_SITE else FILL
                cells.append((f"column{number}_row{row.index}_site{site}", master,
                              x + site * SITE, row))
        master = SWITCH_MASTERS[row.kind]
        cells.append((f"switch_row{row.index}", master, floorplan.switch_x, row))
        if row.kind == "F":
            for site in range(20, SWITCH_SITES):
                cells.append((f"switch_row{row.index}_site{site}", FILL,
                              floorplan.switch_x + site * SITE, row))
    return cells
