# zpg_buf_1 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell

WIDTH = 3 * template.SITE_WIDTH

# Device widths of the schematic (um)
FIRST_P, FIRST_N = 0.65, 0.53
OUTPUT_P, OUTPUT_N = 0.715, 0.52

# Columns (um). The first stage fills the inner bands from SOURCE_X to
# INNER_X, and the output stage the outer bands from INNER_X to DRAIN_X.
SOURCE_X = 0.26
INNER_X = 0.69
DRAIN_X = 1.12
FIRST_GATE = (0.40, 0.55)
OUTPUT_GATE = (0.83, 0.98)
OUTPUT_JOG = (0.89, 1.04)
INNER_DIFF = (0.135, 0.815)
OUTER_DIFF = (0.565, 1.245)

# Rules that set the bands (um)
ENDCAP = 0.13
POLY_DIFF = 0.075
POLY_EDGE = 0.105
BAND_GAP = 0.30
CONTACT = 0.17
END_ENCLOSURE = 0.06
INNER_ENCLOSURE = 0.04
LI_ENCLOSURE = 0.08
PC_TO_NDIFF = 0.19
PC_TO_PDIFF = 0.235

# Device bands: the output stage next to the rails, the first stage next to the well edge
P_INNER = (template.NWELL_BOTTOM + 0.18, template.NWELL_BOTTOM + 0.18 + FIRST_P)
N_INNER_TOP = P_INNER[0] - PC_TO_PDIFF - CONTACT - PC_TO_NDIFF
N_INNER = (N_INNER_TOP - FIRST_N, N_INNER_TOP)
N_OUTER = (POLY_EDGE + ENDCAP, POLY_EDGE + ENDCAP + OUTPUT_N)
P_OUTER = (template.HEIGHT - POLY_EDGE - ENDCAP - OUTPUT_P,
           template.HEIGHT - POLY_EDGE - ENDCAP)

# Poly contacts between the n- and p-diffusions
GATE_CONTACT_Y = template.snap(N_INNER[1] + PC_TO_NDIFF + CONTACT / 2)
A_CONTACT_X = 0.35
XB_CONTACT_X = 0.965

# Landings on the always-on tracks and the rails
KAPWR_MCON = 3.48
KAGND_MCON = 0.60
VPWR_MCON = sum(template.VPWR_RAIL) / 2
VGND_MCON = sum(template.VGND_RAIL) / 2
LANDING = (0.145, 0.13)

# X on met1 from the n-drain to the p-drain
X_BOTTOM_MCON = 0.895
X_TOP_MCON = 3.185
X_STRIP = (0.75, 3.33)


def check_bands():
    """Fail when the device widths leave no room for the gaps the layout needs."""
    gaps = {"n-diffusion": N_INNER[0] - N_OUTER[1], "p-diffusion": P_OUTER[0] - P_INNER[1]}
    for name, gap in gaps.items():
        if gap < BAND_GAP - 1e-9:
            raise ValueError(f"zpg_buf_1: {name} bands {gap:.3f} um apart, under {BAND_GAP}")


def contacts(cell, kind, x, centres):
    for y in centres:
        p.contact(cell, kind, x, y)
    return centres


def stacked(band, count, enclosure, align):
    """Centres of `count` contacts at pitch in a band, pushed to one end or centred."""
    span = CONTACT + (count - 1) * p.CONTACT_PITCH
    low, high = band[0] + enclosure, band[1] - enclosure
    if span > high - low + 1e-9:
        raise ValueError(f"zpg_buf_1: {count} contacts do not fit in {band}")
    start = {"low": low, "high": high - span, "centre": (low + high - span) / 2}[align]
    return [template.snap(start + CONTACT / 2 + k * p.CONTACT_PITCH) for k in range(count)]


def fit(band, enclosure):
    """Most contacts at pitch that fit in a band."""
    return int((band[1] - band[0] - 2 * enclosure - CONTACT) / p.CONTACT_PITCH + 1e-9) + 1


def li_column(cell, x, low, high):
    cell.paint("locali", x - CONTACT / 2, low, x + CONTACT / 2, high)


def mcon(cell, x, y, half):
    """An mcon with its met1 landing of half sizes `half`."""
    p.contact(cell, "viali", x, y)
    cell.paint("metal1", x - half[0], y - half[1], x + half[0], y + half[1])


def draw():
    check_bands()
    cell = Cell("zpg_buf_1", WIDTH)
    # Let the n-well overhang both sides, so the p-diffusion 0.135 um from each side
    # stays enclosed at a row's end
    p.wells(cell, side_overhang=template.NWELL_OVERHANG)
    p.logic_implants(cell)
    p.rails(cell)

    # Diffusions
    cell.paint("ndiff", OUTER_DIFF[0], N_OUTER[0], OUTER_DIFF[1], N_OUTER[1])
    cell.paint("ndiff", INNER_DIFF[0], N_INNER[0], INNER_DIFF[1], N_INNER[1])
    cell.paint("pdiff", INNER_DIFF[0], P_INNER[0], INNER_DIFF[1], P_INNER[1])
    cell.paint("pdiff", OUTER_DIFF[0], P_OUTER[0], OUTER_DIFF[1], P_OUTER[1])

    # First-stage gate on the inner bands
    cell.paint("poly", FIRST_GATE[0], N_INNER[0] - ENDCAP, FIRST_GATE[1], P_INNER[1] + ENDCAP)
    cell.paint("pfethvt", FIRST_GATE[0], P_INNER[0], FIRST_GATE[1], P_INNER[1])

    # Output gate, stepped right past the inner bands' drain contacts
    cell.paint("poly", OUTPUT_GATE[0], N_OUTER[0] - ENDCAP, OUTPUT_GATE[1],
               N_OUTER[1] + POLY_DIFF + 0.15)
    cell.paint("poly", OUTPUT_JOG[0], N_OUTER[1] + POLY_DIFF, OUTPUT_JOG[1],
               P_OUTER[0] - POLY_DIFF)
    cell.paint("poly", OUTPUT_GATE[0], P_OUTER[0] - POLY_DIFF - 0.15, OUTPUT_GATE[1],
               P_OUTER[1] + ENDCAP)
    cell.paint("pfethvt", OUTPUT_GATE[0], P_OUTER[0], OUTPUT_GATE[1], P_OUTER[1])

    # Poly contacts of A and of the inner node
    y = GATE_CONTACT_Y
    cell.paint("poly", A_CONTACT_X - 0.135, y - 0.165, FIRST_GATE[1], y + 0.165)
    p.contact(cell, "polycont", A_CONTACT_X, y)
    cell.paint("poly", XB_CONTACT_X - 0.135, y - 0.165, XB_CONTACT_X + 0.135, y + 0.165)
    p.contact(cell, "polycont", XB_CONTACT_X, y)

    # First-stage sources, each contact at the end nearest its track
    kagnd = contacts(cell, "ndiffc", SOURCE_X, stacked(N_INNER, 1, END_ENCLOSURE, "low"))
    kapwr = contacts(cell, "pdiffc", SOURCE_X, stacked(P_INNER, 1, END_ENCLOSURE, "high"))

    # First-stage drains, the inner node xb
    xb_n = contacts(cell, "ndiffc", INNER_X,
                    stacked(N_INNER, fit(N_INNER, INNER_ENCLOSURE), INNER_ENCLOSURE, "centre"))
    xb_p = contacts(cell, "pdiffc", INNER_X,
                    stacked(P_INNER, fit(P_INNER, INNER_ENCLOSURE), INNER_ENCLOSURE, "centre"))

    # Output-stage sources and drains
    vgnd = contacts(cell, "ndiffc", INNER_X,
                    stacked(N_OUTER, fit(N_OUTER, INNER_ENCLOSURE), INNER_ENCLOSURE, "centre"))
    vpwr = contacts(cell, "pdiffc", INNER_X,
                    stacked(P_OUTER, fit(P_OUTER, INNER_ENCLOSURE), INNER_ENCLOSURE, "centre"))
    x_n = contacts(cell, "ndiffc", DRAIN_X,
                   stacked(N_OUTER, fit(N_OUTER, END_ENCLOSURE), END_ENCLOSURE, "centre"))
    x_p = contacts(cell, "pdiffc", DRAIN_X,
                   stacked(P_OUTER, fit(P_OUTER, END_ENCLOSURE), END_ENCLOSURE, "centre"))

    # First-stage sources to KAPWR and KAGND
    # Tracks 2 and 9 stay empty over the landings, which the LEF gives as pin shapes.
    li_column(cell, SOURCE_X, KAGND_MCON - CONTACT / 2, kagnd[-1] + CONTACT / 2 + LI_ENCLOSURE)
    mcon(cell, SOURCE_X, KAGND_MCON, LANDING)
    li_column(cell, SOURCE_X, kapwr[0] - CONTACT / 2 - LI_ENCLOSURE, KAPWR_MCON + CONTACT / 2)
    mcon(cell, SOURCE_X, KAPWR_MCON, LANDING)

    # Output-stage sources to the rails
    li_column(cell, INNER_X, VGND_MCON - CONTACT / 2, vgnd[-1] + CONTACT / 2 + LI_ENCLOSURE)
    p.mcon_to_rail(cell, INNER_X, template.VGND_RAIL)
    li_column(cell, INNER_X, vpwr[0] - CONTACT / 2 - LI_ENCLOSURE, VPWR_MCON + CONTACT / 2)
    p.mcon_to_rail(cell, INNER_X, template.VPWR_RAIL)

    # Inner node: both drains and the output gate's contact
    li_column(cell, INNER_X, xb_n[0] - CONTACT / 2 - LI_ENCLOSURE,
              xb_p[-1] + CONTACT / 2 + LI_ENCLOSURE)
    xb_li = (INNER_X - CONTACT / 2, y - CONTACT / 2 - LI_ENCLOSURE,
             XB_CONTACT_X + CONTACT / 2, y + CONTACT / 2 + LI_ENCLOSURE)
    cell.paint("locali", *xb_li)

    # Input pad
    a_li = (A_CONTACT_X - CONTACT / 2 - LI_ENCLOSURE, y - CONTACT / 2 - LI_ENCLOSURE,
            A_CONTACT_X + CONTACT / 2, y + CONTACT / 2 + LI_ENCLOSURE)
    cell.paint("locali", *a_li)

    # Output drains joined on met1
    li_column(cell, DRAIN_X, x_n[0] - CONTACT / 2 - LI_ENCLOSURE, X_BOTTOM_MCON + CONTACT / 2)
    li_column(cell, DRAIN_X, X_TOP_MCON - CONTACT / 2, x_p[-1] + CONTACT / 2 + LI_ENCLOSURE)
    p.contact(cell, "viali", DRAIN_X, X_BOTTOM_MCON)
    p.contact(cell, "viali", DRAIN_X, X_TOP_MCON)
    x_m1 = (DRAIN_X - 0.115, X_STRIP[0], DRAIN_X + 0.115, X_STRIP[1])
    cell.paint("metal1", *x_m1)

    # Ports in the schematic's order
    cell.port("A", "locali", *a_li, direction="input")
    cell.port("X", "metal1", *x_m1, direction="output")
    p.rail_ports(cell)
    p.body_ports(cell)

    # Name the inner node, so that benches can probe it
    cell.label("xb", "locali", INNER_X - 0.05, y - 0.05, INNER_X + 0.05, y + 0.05)
    return cell
