# zpg12 row template

# Site and row
SITE_WIDTH = 0.46
HEIGHT = 4.08
GRID = 0.005

# Routing grid of the kit's technology LEF
MET1_PITCH = 0.34
MET1_OFFSET = 0.17
MET2_PITCH = 0.46
MET2_OFFSET = 0.23

# Horizontal met1 lines, bottom and top edge in um
VGND_RAIL = (0.07, 0.33)
KAGND_TRACK = (0.47, 0.61)
KAPWR_TRACK = (3.47, 3.61)
VPWR_RAIL = (3.75, 4.01)
FIRST_FREE_TRACK = 2
LAST_FREE_TRACK = 9

# Kit rules the template is held to (sky130 periphery rules)
MET1_WIDTH = 0.14
MET1_SPACING = 0.14
MCON_SIZE = 0.17
MCON_MET1_ENCLOSURE = 0.03
MCON_MET1_ENCLOSURE_ADJACENT = 0.06
VIA1_SIZE = 0.15
VIA1_MET1_ENCLOSURE = 0.055
VIA1_MET1_ENCLOSURE_ADJACENT = 0.085
VIA1_LANDING = VIA1_SIZE + 2 * VIA1_MET1_ENCLOSURE

# Wells and implant bands
NWELL_BOTTOM = 2.0
NWELL_OVERHANG = 0.19
NWELL = (NWELL_BOTTOM, HEIGHT + NWELL_OVERHANG)
IMPLANT_SPACING = 0.38
LOWER_BAND = (0.0, NWELL_BOTTOM)
UPPER_BAND = (NWELL_BOTTOM, HEIGHT)
EDGE_STRIP = IMPLANT_SPACING
TAP_LOWER_BAND = (EDGE_STRIP, NWELL_BOTTOM - IMPLANT_SPACING)
TAP_UPPER_BAND = (NWELL_BOTTOM + IMPLANT_SPACING, HEIGHT - EDGE_STRIP)

# li1 keeps half its spacing from the top and bottom edge
LI_SPACING = 0.17
LI_EDGE_MARGIN = 0.10


def track_y(index):
    """Centre of met1 track `index`, counted from the cell's bottom edge."""
    return MET1_OFFSET + MET1_PITCH * index


def free_track_span():
    """Lowest and highest edge of a minimum-width wire on the free tracks."""
    return (track_y(FIRST_FREE_TRACK) - MET1_WIDTH / 2,
            track_y(LAST_FREE_TRACK) + MET1_WIDTH / 2)


def on_grid(value):
    """True when `value` lies on the manufacturing grid."""
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    """Round `value` to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def width_in_sites(width):
    """Whole sites in `width`, or ValueError when it is not a multiple of the site."""
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise ValueError(f"width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return int(round(sites))
