# zpg_tap_1 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell

WIDTH = template.SITE_WIDTH
TAP_LEFT, TAP_RIGHT = 0.145, 0.315
TAP_X = 0.23
PAD_LEFT, PAD_RIGHT = 0.07, 0.39


def draw():
    cell = Cell("zpg_tap_1", WIDTH, lef_class="CORE WELLTAP")
    # Let the well overhang both sides, because one site is too narrow to enclose the tie
    p.wells(cell, side_overhang=template.NWELL_OVERHANG)
    p.tap_implants(cell)
    p.rails(cell)

    # N-well tie under KAPWR
    cell.paint("nsubdiff", TAP_LEFT, 2.56, TAP_RIGHT, 3.36)
    p.contact_column(cell, "nsubdiffcont", TAP_X, 2.68, 3.24)
    cell.paint("locali", TAP_LEFT, 2.56, TAP_RIGHT, template.KAPWR_TRACK[1])

    # Substrate tie above KAGND
    cell.paint("psubdiff", TAP_LEFT, 0.72, TAP_RIGHT, 1.48)
    p.contact_column(cell, "psubdiffcont", TAP_X, 0.84, 1.36)
    cell.paint("locali", TAP_LEFT, template.KAGND_TRACK[0], TAP_RIGHT, 1.48)

    # Landings for mcon and the always-on straps' via1; tracks 2 and 9 stay empty here
    kapwr_bottom = template.KAPWR_TRACK[1] - template.VIA1_LANDING
    kagnd_top = template.KAGND_TRACK[0] + template.VIA1_LANDING
    cell.paint("metal1", PAD_LEFT, kapwr_bottom, PAD_RIGHT, template.KAPWR_TRACK[1])
    cell.paint("metal1", PAD_LEFT, template.KAGND_TRACK[0], PAD_RIGHT, kagnd_top)
    p.contact(cell, "viali", TAP_X, (kapwr_bottom + template.KAPWR_TRACK[1]) / 2)
    p.contact(cell, "viali", TAP_X, (template.KAGND_TRACK[0] + kagnd_top) / 2)

    p.rail_ports(cell)
    return cell
