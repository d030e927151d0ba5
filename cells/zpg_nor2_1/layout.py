# zpg_nor2_1 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell

WIDTH = 3 * template.SITE_WIDTH

# Contact columns and gates, left to right (um). B is the left gate, next to Y
# in the p-stack, and A the right one, next to VPWR, as in the kit's nor2_1.
DIFF_LEFT, DIFF_RIGHT = 0.135, 1.245
LEFT_X, MIDDLE_X, RIGHT_X = 0.26, 0.69, 1.12
B_X, A_X = 0.475, 0.905
GATE_LENGTH = 0.15

# Device rows: n-diffusion low in the cell, p-diffusion high in the n-well
NMOS = (0.60, 1.25)
PMOS = (2.55, 3.55)
ENDCAP = 0.13

# Input pads between the rows: poly contact on track 5, li1 over tracks 4 to 6.
# The poly contacts keep 0.32 um from the cell's side, so that the nitride poly
# cut that Magic grows 0.1 um around them keeps its 0.27 um spacing (npc.2) to a
# neighbour's, even to a mirrored copy of this cell.
CONTACT_Y = template.track_y(5)
B_CONTACT_X, A_CONTACT_X = 0.32, 1.06
PAD_EDGE = 0.085
PAD_LOW, PAD_HIGH = 1.445, 2.295
LI_HALF = 0.085
LI_ENCLOSURE = 0.08


def column_li(cell, x, bottom, top):
    cell.paint("locali", x - LI_HALF, bottom, x + LI_HALF, top)


def input_pad(cell, gate_x, contact_x):
    """Poly pad with one contact beside the gate, under an li1 pad that is the pin.

    The li1 pad spans tracks 4 to 6 and the column of the outer contacts, so a
    router has three tracks to land on.
    """
    gate_left, gate_right = gate_x - GATE_LENGTH / 2, gate_x + GATE_LENGTH / 2
    half = p.CONTACT / 2
    low, high = CONTACT_Y - half - 0.08, CONTACT_Y + half + 0.08
    if contact_x < gate_x:
        cell.paint("poly", contact_x - half - 0.05, low, gate_right, high)
        li = (PAD_EDGE, MIDDLE_X - LI_HALF - template.LI_SPACING)
    else:
        cell.paint("poly", gate_left, low, contact_x + half + 0.05, high)
        li = (MIDDLE_X + LI_HALF + template.LI_SPACING, WIDTH - PAD_EDGE)
    p.contact(cell, "polycont", contact_x, CONTACT_Y)
    cell.paint("locali", li[0], PAD_LOW, li[1], PAD_HIGH)
    return (li[0], PAD_LOW, li[1], PAD_HIGH)


def draw():
    cell = Cell("zpg_nor2_1", WIDTH)
    # Let the well overhang both sides, so the p-diffusion near the edges is enclosed
    # whatever sits beside the cell
    p.wells(cell, side_overhang=template.NWELL_OVERHANG)
    p.logic_implants(cell)
    p.rails(cell)

    # Diffusions and the two gates
    cell.paint("ndiff", DIFF_LEFT, NMOS[0], DIFF_RIGHT, NMOS[1])
    cell.paint("pdiff", DIFF_LEFT, PMOS[0], DIFF_RIGHT, PMOS[1])
    for x in (B_X, A_X):
        left, right = x - GATE_LENGTH / 2, x + GATE_LENGTH / 2
        cell.paint("poly", left, NMOS[0] - ENDCAP, right, PMOS[1] + ENDCAP)
        cell.paint("pfethvt", left, PMOS[0], right, PMOS[1])

    # Diffusion contacts: the p-stack node between the gates has none
    n_centres = {}
    for x in (LEFT_X, MIDDLE_X, RIGHT_X):
        n_centres[x] = p.contact_column(cell, "ndiffc", x, NMOS[0] + 0.04, NMOS[1] - 0.04)
    p_centres = {}
    for x in (LEFT_X, RIGHT_X):
        p_centres[x] = p.contact_column(cell, "pdiffc", x, PMOS[0] + 0.04, PMOS[1] - 0.04)
    n_low = n_centres[LEFT_X][0] - p.CONTACT / 2 - LI_ENCLOSURE
    n_high = n_centres[LEFT_X][-1] + p.CONTACT / 2 + LI_ENCLOSURE
    p_low = p_centres[LEFT_X][0] - p.CONTACT / 2 - LI_ENCLOSURE
    p_high = p_centres[LEFT_X][-1] + p.CONTACT / 2 + LI_ENCLOSURE

    # VGND: the outer n-contacts; VPWR: the right p-contacts
    for x in (LEFT_X, RIGHT_X):
        column_li(cell, x, template.LI_EDGE_MARGIN, n_high)
        p.mcon_to_rail(cell, x, template.VGND_RAIL)
    column_li(cell, RIGHT_X, p_low, template.HEIGHT - template.LI_EDGE_MARGIN)
    p.mcon_to_rail(cell, RIGHT_X, template.VPWR_RAIL)

    # Y: the left p-contacts across to the middle column, down to the middle n-contacts
    cell.paint("locali", LEFT_X - LI_HALF, p_low, MIDDLE_X + LI_HALF, p_high)
    column_li(cell, MIDDLE_X, n_low, p_high)

    # Inputs: B left of the left gate, A right of the right gate
    b_pad = input_pad(cell, B_X, B_CONTACT_X)
    a_pad = input_pad(cell, A_X, A_CONTACT_X)

    # Ports in the schematic's order
    cell.port("A", "locali", *a_pad, direction="input")
    cell.port("B", "locali", *b_pad, direction="input")
    cell.port("Y", "locali", MIDDLE_X - LI_HALF, n_high, MIDDLE_X + LI_HALF, p_low,
              direction="output")
    p.rail_ports(cell)
    p.body_ports(cell)
    return cell
