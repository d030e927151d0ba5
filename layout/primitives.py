# Layout primitives of the zpg12 template

from layout import template

CONTACT = 0.17
CONTACT_PITCH = 0.34


def rails(cell):
    """Draw the four horizontal met1 lines across the whole cell."""
    for bottom, top in (template.VGND_RAIL, template.KAGND_TRACK,
                        template.KAPWR_TRACK, template.VPWR_RAIL):
        cell.paint("metal1", 0, bottom, cell.width, top)


def rail_ports(cell):
    """Label the rails and tracks as abutting supply ports."""
    lines = (("VPWR", template.VPWR_RAIL, "power"),
             ("VGND", template.VGND_RAIL, "ground"),
             ("KAPWR", template.KAPWR_TRACK, "power"),
             ("KAGND", template.KAGND_TRACK, "ground"))
    for name, (bottom, top), use in lines:
        cell.port(name, "metal1", 0, bottom, cell.width, top, use=use, shape="abutment")


def wells(cell, side_overhang=0.0):
    """Draw the n-well band, which overhangs the top edge, and the p-well below it."""
    bottom, top = template.NWELL
    cell.paint("nwell", -side_overhang, bottom, cell.width + side_overhang, top)
    cell.paint("pwell", 0, 0, cell.width, bottom)


def body_ports(cell):
    """Label the n-well as VPB and the p-well as VNB."""
    middle = cell.width / 2
    top = template.HEIGHT - 0.10
    cell.port("VPB", "nwell", middle - 0.05, top - 0.05, middle + 0.05, top + 0.05,
              use="power")
    cell.port("VNB", "pwell", middle - 0.05, 0.05, middle + 0.05, 0.15, use="ground")


def logic_implants(cell, width=None):
    """Run n+ below and p+ with high-Vt above the well edge, out to both sides."""
    width = cell.width if width is None else width
    lower, upper = template.LOWER_BAND, template.UPPER_BAND
    cell.hint("NSDM", 0, lower[0], width, lower[1])
    cell.hint("PSDM", 0, upper[0], width, upper[1])
    cell.hint("HVTP", 0, upper[0], width, upper[1])


def tap_implants(cell):
    """Put p+ on the substrate tie and n+ on the well tie, the reverse of a logic cell.

    The tie implants stop short of the well edge, so that they never meet a
    neighbour's implant of the same type at a corner. Strips of the logic
    cells' implant run along the top and bottom edge, so that the bands of
    the next row stay joined whatever sits beside or above the tap.
    """
    lower, upper = template.TAP_LOWER_BAND, template.TAP_UPPER_BAND
    cell.hint("NSDM", 0, 0, cell.width, lower[0])
    cell.hint("PSDM", 0, lower[0], cell.width, lower[1])
    cell.hint("NSDM", 0, upper[0], cell.width, upper[1])
    cell.hint("PSDM", 0, upper[1], cell.width, template.HEIGHT)
    hvtp = template.UPPER_BAND
    cell.hint("HVTP", 0, hvtp[0], cell.width, hvtp[1])


def contact(cell, kind, x, y):
    """Draw one contact cut of `kind` centred at (x, y)."""
    half = CONTACT / 2
    cell.paint(kind, x - half, y - half, x + half, y + half)


def contact_column(cell, kind, x, bottom, top):
    """Draw as many contacts at pitch as fit between bottom and top, centred at x."""
    count = int((top - bottom - CONTACT) / CONTACT_PITCH + 1e-9) + 1
    if count < 1:
        raise ValueError(f"{cell.name}: no {kind} fits between {bottom} and {top}")
    span = CONTACT + (count - 1) * CONTACT_PITCH
    first = (bottom + top - span) / 2 + CONTACT / 2
    centres = [template.snap(first + i * CONTACT_PITCH) for i in range(count)]
    for y in centres:
        contact(cell, kind, x, y)
    return centres


def mcon_to_rail(cell, x, rail):
    """Join li1 to a rail with one mcon centred on it."""
    contact(cell, "viali", x, (rail[0] + rail[1]) / 2)
