# zpg_conb_1 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell

WIDTH = 3 * template.SITE_WIDTH

# Contact columns and gates, left to right (um). The n-row holds LO's pull-down
# and hi_gate's diode, the p-row lo_gate's diode and HI's pull-up, so that each
# gate line serves one net in both rows
DIFF_LEFT, DIFF_RIGHT = 0.135, 1.245
LEFT_X, MIDDLE_X, RIGHT_X = 0.26, 0.69, 1.12
LO_GATE_X, HI_GATE_X = 0.475, 0.905
GATE_LENGTH = 0.15
NMOS = (0.255, 1.255)
PMOS = (2.53, 3.83)
ENDCAP = 0.13

# Gate contacts: lo_gate's on track 4 near the n-row, hi_gate's on track 6 near
# the p-row; a poly contact keeps 0.19 um from n-diffusion and 0.235 um from
# p-diffusion (licon.9 with psdm.5a)
LO_GATE_Y = template.track_y(4)
HI_GATE_Y = template.track_y(6)
HALF = p.CONTACT / 2
POLY_SIDE = 0.05
POLY_END = 0.08
LI_ENCLOSURE = 0.08
CONTACT_END = 0.06

# Landings on the always-on tracks; tracks 2 and 9 stay empty beside them
KAGND_MCON = 0.60
KAPWR_MCON = 3.48
PAD_HALF_X = 0.145
KAGND_PAD = (template.KAGND_TRACK[0], 0.73)
KAPWR_PAD = (3.35, template.KAPWR_TRACK[1])


def li_column(cell, x, bottom, top):
    cell.paint("locali", x - HALF, bottom, x + HALF, top)


def gate_pad(cell, x, y):
    """A poly pad centred on a gate with one contact, under an li1 bar."""
    cell.paint("poly", x - HALF - POLY_SIDE, y - HALF - POLY_END, x + HALF + POLY_SIDE,
               y + HALF + POLY_END)
    p.contact(cell, "polycont", x, y)


def draw():
    cell = Cell("zpg_conb_1", WIDTH)
    # Let the well overhang both sides, so the p-diffusion near the edges is enclosed
    # whatever sits beside the cell
    p.wells(cell, side_overhang=template.NWELL_OVERHANG)
    p.logic_implants(cell)
    p.rails(cell)

    # Diffusions and the two gate lines
    cell.paint("ndiff", DIFF_LEFT, NMOS[0], DIFF_RIGHT, NMOS[1])
    cell.paint("pdiff", DIFF_LEFT, PMOS[0], DIFF_RIGHT, PMOS[1])
    for x in (LO_GATE_X, HI_GATE_X):
        left, right = x - GATE_LENGTH / 2, x + GATE_LENGTH / 2
        cell.paint("poly", left, NMOS[0] - ENDCAP, right, PMOS[1] + ENDCAP)
        cell.paint("pfethvt", left, PMOS[0], right, PMOS[1])
    gate_pad(cell, LO_GATE_X, LO_GATE_Y)
    gate_pad(cell, HI_GATE_X, HI_GATE_Y)

    # Source and drain contacts
    centres = {}
    for kind, (bottom, top) in (("ndiffc", NMOS), ("pdiffc", PMOS)):
        for x in (LEFT_X, MIDDLE_X, RIGHT_X):
            centres[(kind, x)] = p.contact_column(cell, kind, x, bottom + CONTACT_END,
                                                  top - CONTACT_END)

    def low_end(key):
        return centres[key][0] - HALF - LI_ENCLOSURE

    def high_end(key):
        return centres[key][-1] + HALF + LI_ENCLOSURE

    # Supplies: the middle columns to their tracks
    li_column(cell, MIDDLE_X, min(KAGND_MCON - HALF, low_end(("ndiffc", MIDDLE_X))),
              high_end(("ndiffc", MIDDLE_X)))
    p.contact(cell, "viali", MIDDLE_X, KAGND_MCON)
    cell.paint("metal1", MIDDLE_X - PAD_HALF_X, KAGND_PAD[0], MIDDLE_X + PAD_HALF_X,
               KAGND_PAD[1])
    li_column(cell, MIDDLE_X, low_end(("pdiffc", MIDDLE_X)),
              max(KAPWR_MCON + HALF, high_end(("pdiffc", MIDDLE_X))))
    p.contact(cell, "viali", MIDDLE_X, KAPWR_MCON)
    cell.paint("metal1", MIDDLE_X - PAD_HALF_X, KAPWR_PAD[0], MIDDLE_X + PAD_HALF_X,
               KAPWR_PAD[1])

    # lo_gate: the left p-contacts down to their own gate's contact
    li_column(cell, LEFT_X, LO_GATE_Y - HALF, high_end(("pdiffc", LEFT_X)))
    cell.paint("locali", LEFT_X - HALF, LO_GATE_Y - HALF, LO_GATE_X + HALF + LI_ENCLOSURE,
               LO_GATE_Y + HALF)

    # hi_gate: the right n-contacts up to their own gate's contact
    li_column(cell, RIGHT_X, low_end(("ndiffc", RIGHT_X)), HI_GATE_Y + HALF)
    cell.paint("locali", HI_GATE_X - HALF - LI_ENCLOSURE, HI_GATE_Y - HALF, RIGHT_X + HALF,
               HI_GATE_Y + HALF)

    # Outputs: LO on the left n-contacts up to track 3, HI on the right p-contacts
    # down to track 7, each as near the gate bars as the li1 spacing allows
    lo = (LEFT_X - HALF, low_end(("ndiffc", LEFT_X)), LEFT_X + HALF,
          LO_GATE_Y - HALF - template.LI_SPACING)
    hi = (RIGHT_X - HALF, HI_GATE_Y + HALF + template.LI_SPACING, RIGHT_X + HALF,
          high_end(("pdiffc", RIGHT_X)))
    cell.paint("locali", *lo)
    cell.paint("locali", *hi)

    # Ports in the schematic's order
    cell.port("HI", "locali", *hi, direction="output")
    cell.port("LO", "locali", *lo, direction="output")
    p.rail_ports(cell)
    p.body_ports(cell)

    # Name the gate nodes, so that benches can probe them
    cell.label("lo_gate", "locali", LEFT_X - 0.05, 2.0, LEFT_X + 0.05, 2.1)
    cell.label("hi_gate", "locali", RIGHT_X - 0.05, 1.7, RIGHT_X + 0.05, 1.8)
    return cell
