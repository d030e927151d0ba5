# zpg_inv_1 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell

WIDTH = 3 * template.SITE_WIDTH

# Device columns (um)
GATE_X = 0.69
GATE_LENGTH = 0.15
DIFF_LEFT, DIFF_RIGHT = 0.35, 1.03
SOURCE_X, DRAIN_X = 0.475, 0.905
NMOS = (0.78, 1.43)
PMOS = (2.38, 3.38)


def draw():
    cell = Cell("zpg_inv_1", WIDTH)
    p.wells(cell)
    p.logic_implants(cell)
    p.rails(cell)

    # Diffusions and gate
    cell.paint("ndiff", DIFF_LEFT, NMOS[0], DIFF_RIGHT, NMOS[1])
    cell.paint("pdiff", DIFF_LEFT, PMOS[0], DIFF_RIGHT, PMOS[1])
    gate_left, gate_right = GATE_X - GATE_LENGTH / 2, GATE_X + GATE_LENGTH / 2
    cell.paint("poly", gate_left, NMOS[0] - 0.13, gate_right, PMOS[1] + 0.13)
    cell.paint("pfethvt", gate_left, PMOS[0], gate_right, PMOS[1])

    # Input contact on a poly pad left of the gate
    cell.paint("poly", 0.42, 1.74, gate_right, 2.07)
    p.contact(cell, "polycont", 0.555, 1.905)
    cell.paint("locali", 0.17, 1.61, 0.64, 2.20)

    # Source and drain contacts
    for kind, (bottom, top) in (("ndiffc", NMOS), ("pdiffc", PMOS)):
        p.contact_column(cell, kind, SOURCE_X, bottom + 0.04, top - 0.04)
        p.contact_column(cell, kind, DRAIN_X, bottom + 0.04, top - 0.04)

    # Sources to the rails
    cell.paint("locali", 0.39, template.LI_EDGE_MARGIN, 0.56, NMOS[1] + 0.01)
    p.mcon_to_rail(cell, SOURCE_X, template.VGND_RAIL)
    cell.paint("locali", 0.39, PMOS[0] - 0.01, 0.56, template.HEIGHT - template.LI_EDGE_MARGIN)
    p.mcon_to_rail(cell, SOURCE_X, template.VPWR_RAIL)

    # Output column
    cell.paint("locali", 0.82, NMOS[0] - 0.01, 1.21, PMOS[1] + 0.01)

    # Ports in the schematic's order
    cell.port("A", "locali", 0.17, 1.61, 0.64, 2.20, direction="input")
    cell.port("Y", "locali", 0.82, NMOS[0] - 0.01, 1.21, PMOS[1] + 0.01, direction="output")
    p.rail_ports(cell)
    p.body_ports(cell)
    return cell
