# zpg_buf_4 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell

WIDTH = 6 * template.SITE_WIDTH

# Device widths of the schematic (um), the output stage in two fingers as
# tall as the row allows
FIRST_P, FIRST_N = 1.0, 0.75
OUTPUT_P, OUTPUT_N = 1.665, 1.35

# Columns (um). The first stage sits left of a diffusion break, the output
# stage right of it with its sources at SOURCES_X and its drain at DRAIN_X.
FIRST_SOURCE_X = 0.26
FIRST_DRAIN_X = 0.69
FIRST_GATE = (0.40, 0.55)
FIRST_DIFF = (0.135, 0.815)
OUTPUT_DIFF = (1.085, 2.195)
SOURCES_X = (1.21, 2.07)
DRAIN_X = 1.64
OUTPUT_GATES = ((1.35, 1.50), (1.78, 1.93))

# Rules that set the bands (um)
ENDCAP = 0.13
POLY_EDGE = 0.105
CONTACT = 0.17
END_ENCLOSURE = 0.06
INNER_ENCLOSURE = 0.04
LI_ENCLOSURE = 0.08
LI_SPACING = 0.17
PC_TO_NDIFF = 0.19
PC_TO_PDIFF = 0.235

# Device bands: n-devices rise from the bottom, p-devices hang from the top
N_BOTTOM = POLY_EDGE + ENDCAP
P_TOP = template.HEIGHT - POLY_EDGE - ENDCAP
FIRST_NBAND = (N_BOTTOM, N_BOTTOM + FIRST_N)
FIRST_PBAND = (P_TOP - FIRST_P, P_TOP)
OUTPUT_NBAND = (N_BOTTOM, N_BOTTOM + OUTPUT_N)
OUTPUT_PBAND = (P_TOP - OUTPUT_P, P_TOP)

# Poly contacts between the bands
GAP = (max(FIRST_NBAND[1], OUTPUT_NBAND[1]), min(FIRST_PBAND[0], OUTPUT_PBAND[0]))
GATE_CONTACT_Y = template.snap((GAP[0] + PC_TO_NDIFF + GAP[1] - PC_TO_PDIFF) / 2)
A_CONTACT_X = 0.35
XB_CONTACT_X = 1.26

# Landings on the always-on tracks and the rails
KAPWR_MCON = 3.48
KAGND_MCON = 0.60
VPWR_MCON = sum(template.VPWR_RAIL) / 2
VGND_MCON = sum(template.VGND_RAIL) / 2
LANDING = (0.145, 0.13)


def check_bands():
    """Fail when the bands leave no room for the poly contacts between them."""
    low = GATE_CONTACT_Y - CONTACT / 2 - PC_TO_NDIFF
    high = GATE_CONTACT_Y + CONTACT / 2 + PC_TO_PDIFF
    if low < GAP[0] - 1e-9 or high > GAP[1] + 1e-9:
        raise ValueError(f"zpg_buf_4: no room for the poly contacts between {GAP}")
    if template.NWELL_BOTTOM + 0.18 > min(FIRST_PBAND[0], OUTPUT_PBAND[0]) + 1e-9:
        raise ValueError("zpg_buf_4: p-diffusion reaches below the n-well's enclosure")
    if template.NWELL_BOTTOM - 0.34 < max(FIRST_NBAND[1], OUTPUT_NBAND[1]) - 1e-9:
        raise ValueError("zpg_buf_4: n-diffusion comes closer than 0.34 um to the n-well")


def stacked(low, high):
    """Centres of as many contacts at pitch as fit between two edges, centred."""
    count = int((high - low - CONTACT) / p.CONTACT_PITCH + 1e-9) + 1
    span = CONTACT + (count - 1) * p.CONTACT_PITCH
    start = (low + high - span) / 2
    return [template.snap(start + CONTACT / 2 + k * p.CONTACT_PITCH) for k in range(count)]


def contacts(cell, kind, x, band, enclosure, low=None, high=None):
    """Contacts in a band, kept between `low` and `high` where these are given."""
    bottom = band[0] + enclosure if low is None else max(band[0] + enclosure, low)
    top = band[1] - enclosure if high is None else min(band[1] - enclosure, high)
    centres = stacked(bottom, top)
    for y in centres:
        p.contact(cell, kind, x, y)
    return centres


def li_column(cell, x, low, high):
    cell.paint("locali", x - CONTACT / 2, low, x + CONTACT / 2, high)


def mcon(cell, x, y, half):
    """An mcon with its met1 landing of half sizes `half`."""
    p.contact(cell, "viali", x, y)
    cell.paint("metal1", x - half[0], y - half[1], x + half[0], y + half[1])


def draw():
    check_bands()
    cell = Cell("zpg_buf_4", WIDTH)
    # Let the n-well overhang both sides, so the p-diffusion 0.135 um from each side
    # stays enclosed at a row's end
    p.wells(cell, side_overhang=template.NWELL_OVERHANG)
    p.logic_implants(cell)
    p.rails(cell)
    y = GATE_CONTACT_Y

    # Diffusions of both stages
    cell.paint("ndiff", FIRST_DIFF[0], FIRST_NBAND[0], FIRST_DIFF[1], FIRST_NBAND[1])
    cell.paint("pdiff", FIRST_DIFF[0], FIRST_PBAND[0], FIRST_DIFF[1], FIRST_PBAND[1])
    cell.paint("ndiff", OUTPUT_DIFF[0], OUTPUT_NBAND[0], OUTPUT_DIFF[1], OUTPUT_NBAND[1])
    cell.paint("pdiff", OUTPUT_DIFF[0], OUTPUT_PBAND[0], OUTPUT_DIFF[1], OUTPUT_PBAND[1])

    # First-stage gate with the input contact on its left
    cell.paint("poly", FIRST_GATE[0], FIRST_NBAND[0] - ENDCAP, FIRST_GATE[1],
               FIRST_PBAND[1] + ENDCAP)
    cell.paint("pfethvt", FIRST_GATE[0], FIRST_PBAND[0], FIRST_GATE[1], FIRST_PBAND[1])
    cell.paint("poly", A_CONTACT_X - 0.135, y - 0.165, FIRST_GATE[1], y + 0.165)
    p.contact(cell, "polycont", A_CONTACT_X, y)

    # Output gates, joined by a poly bar with the inner node's contact on its left
    for left, right in OUTPUT_GATES:
        cell.paint("poly", left, OUTPUT_NBAND[0] - ENDCAP, right, OUTPUT_PBAND[1] + ENDCAP)
        cell.paint("pfethvt", left, OUTPUT_PBAND[0], right, OUTPUT_PBAND[1])
    cell.paint("poly", XB_CONTACT_X - 0.135, y - 0.165, OUTPUT_GATES[-1][1], y + 0.165)
    p.contact(cell, "polycont", XB_CONTACT_X, y)

    # First stage: sources at the ends nearest their tracks, drains on the inner node
    kagnd = contacts(cell, "ndiffc", FIRST_SOURCE_X, FIRST_NBAND, END_ENCLOSURE)
    kapwr = contacts(cell, "pdiffc", FIRST_SOURCE_X, FIRST_PBAND, END_ENCLOSURE)
    xb_n = contacts(cell, "ndiffc", FIRST_DRAIN_X, FIRST_NBAND, END_ENCLOSURE)
    xb_p = contacts(cell, "pdiffc", FIRST_DRAIN_X, FIRST_PBAND, END_ENCLOSURE)

    # Output stage: the first source column keeps its contacts clear of the inner node's li
    xb_li = (FIRST_DRAIN_X - CONTACT / 2, y - CONTACT / 2 - LI_ENCLOSURE,
             XB_CONTACT_X + CONTACT / 2, y + CONTACT / 2 + LI_ENCLOSURE)
    clear = {SOURCES_X[0]: (xb_li[3] + LI_SPACING + LI_ENCLOSURE,
                            xb_li[1] - LI_SPACING - LI_ENCLOSURE)}
    vgnd, vpwr = {}, {}
    for x in SOURCES_X:
        low, high = clear.get(x, (None, None))
        vgnd[x] = contacts(cell, "ndiffc", x, OUTPUT_NBAND, END_ENCLOSURE, high=high)
        vpwr[x] = contacts(cell, "pdiffc", x, OUTPUT_PBAND, END_ENCLOSURE, low=low)
    x_n = contacts(cell, "ndiffc", DRAIN_X, OUTPUT_NBAND, INNER_ENCLOSURE)
    x_p = contacts(cell, "pdiffc", DRAIN_X, OUTPUT_PBAND, INNER_ENCLOSURE)

    # First-stage sources to KAGND and KAPWR
    # Tracks 2 and 9 stay empty over the landings, which the LEF gives as pin shapes.
    li_column(cell, FIRST_SOURCE_X,
              min(KAGND_MCON - CONTACT / 2, kagnd[0] - CONTACT / 2 - LI_ENCLOSURE),
              kagnd[-1] + CONTACT / 2 + LI_ENCLOSURE)
    mcon(cell, FIRST_SOURCE_X, KAGND_MCON, LANDING)
    li_column(cell, FIRST_SOURCE_X, kapwr[0] - CONTACT / 2 - LI_ENCLOSURE,
              max(KAPWR_MCON + CONTACT / 2, kapwr[-1] + CONTACT / 2 + LI_ENCLOSURE))
    mcon(cell, FIRST_SOURCE_X, KAPWR_MCON, LANDING)

    # Output sources to the rails
    for x in SOURCES_X:
        li_column(cell, x, VGND_MCON - CONTACT / 2, vgnd[x][-1] + CONTACT / 2 + LI_ENCLOSURE)
        p.mcon_to_rail(cell, x, template.VGND_RAIL)
        li_column(cell, x, vpwr[x][0] - CONTACT / 2 - LI_ENCLOSURE, VPWR_MCON + CONTACT / 2)
        p.mcon_to_rail(cell, x, template.VPWR_RAIL)

    # Inner node: first-stage drains to the output gates' contact
    li_column(cell, FIRST_DRAIN_X, xb_n[0] - CONTACT / 2 - LI_ENCLOSURE,
              xb_p[-1] + CONTACT / 2 + LI_ENCLOSURE)
    cell.paint("locali", *xb_li)

    # Input pad
    a_li = (A_CONTACT_X - CONTACT / 2 - LI_ENCLOSURE, y - CONTACT / 2 - LI_ENCLOSURE,
            A_CONTACT_X + CONTACT / 2, y + CONTACT / 2 + LI_ENCLOSURE)
    cell.paint("locali", *a_li)

    # Output drain column
    x_li = (DRAIN_X - CONTACT / 2, x_n[0] - CONTACT / 2 - LI_ENCLOSURE,
            DRAIN_X + CONTACT / 2, x_p[-1] + CONTACT / 2 + LI_ENCLOSURE)
    cell.paint("locali", *x_li)

    # Ports in the schematic's order
    cell.port("A", "locali", *a_li, direction="input")
    cell.port("X", "locali", *x_li, direction="output")
    p.rail_ports(cell)
    p.body_ports(cell)

    # Name the inner node, so that benches can probe it
    cell.label("xb", "locali", FIRST_DRAIN_X - 0.05, y - 0.05, FIRST_DRAIN_X + 0.05, y + 0.05)
    return cell
