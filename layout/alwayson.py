# Always-on buffer layout

from dataclasses import dataclass

from layout import primitives as p
from layout import template
from layout.magic import Cell

# Device columns: a contact column and a gate alternate at this pitch
PITCH = 0.43
GATE_LENGTH = 0.15
CONTACT = p.CONTACT
HALF = CONTACT / 2
DIFF_ENCLOSURE = 0.04
CONTACT_END = 0.06
POLY_DIFF = 0.075
ENDCAP = 0.13

# Levels in the gap between the rows, counted from the A level; a poly contact
# keeps further from p-diffusion than from n-diffusion (licon.9 with psdm.5a)
LEVEL_STEP = 0.34
N_CONTACT_DIFF = 0.19
P_CONTACT_DIFF = 0.235
GATE_CONTACT = 0.055
STEPPED_GAP = 0.075 + 0.25

# li1 and met1 around contacts
LI_ENCLOSURE = 0.08
LI_SPACING = template.LI_SPACING
MCON_SIDE = 0.03
MCON_END = 0.06
PAD_HALF_X = 0.145
KAGND_MCON = 0.60
KAPWR_MCON = 3.48
KAGND_PAD = (template.KAGND_TRACK[0], 0.73)
KAPWR_PAD = (3.35, template.KAPWR_TRACK[1])

# X's columns meet on met1 two tracks above A's access track 5, so that a via
# landing on A keeps the met1 spacing to them
X_JOIN_TRACK = 7

# The output gates' contacts sit right of the A pad's poly by the poly spacing
POLY_SPACING = 0.21
POLY_PAD_SIDE = 0.05
POLY_PAD_END = 0.08

# A's bar stops short of the output gates' pad, off the poly of ab
A_BAR_CLEARANCE = 0.045

# Limits of the rows: well edge, and the gate's end cap clear of the next row
NDIFF_TOP_LIMIT = template.NWELL_BOTTOM - 0.34
PDIFF_BOTTOM_LIMIT = template.NWELL_BOTTOM + 0.18
PDIFF_TOP_LIMIT = template.HEIGHT - 0.235


@dataclass(frozen=True)
class Buffer:
    """Sizes of a two-stage buffer: the input inverter and the output fingers."""
    name: str
    sites: int
    inner: tuple
    finger: tuple
    fingers: int
    level: float

    @property
    def width(self):
        return self.sites * template.SITE_WIDTH


class Plan:
    """Positions of the columns, gates and levels of one buffer."""

    def __init__(self, buffer):
        self.buffer = buffer
        width = buffer.width
        count = buffer.fingers + 2
        self.roles = ["ab"] + ["KA" if i % 2 else "X" for i in range(1, count)]
        self.widths = [buffer.inner] + [buffer.finger] * buffer.fingers

        # Widen a column between gates of unequal width, so that the wider
        # diffusion runs past its gate by the overhang rule
        gaps = []
        for index in range(1, count - 1):
            stepped = self.widths[index - 1] != self.widths[index]
            gaps.append(STEPPED_GAP if stepped else PITCH - GATE_LENGTH)
        span = 2 * (DIFF_ENCLOSURE + CONTACT) + sum(gaps) + (count - 1) * GATE_LENGTH \
            + 2 * GATE_CONTACT
        self.diff_left = template.snap((width - span) / 2)
        self.diff_right = template.snap(self.diff_left + span)
        x = self.diff_left + DIFF_ENCLOSURE + HALF
        self.columns = [template.snap(x)]
        self.gates = []
        edge = x + HALF + GATE_CONTACT
        for gap in gaps + [None]:
            self.gates.append(template.snap(edge + GATE_LENGTH / 2))
            edge += GATE_LENGTH
            if gap is None:
                self.columns.append(template.snap(edge + GATE_CONTACT + HALF))
            else:
                self.columns.append(template.snap(edge + gap / 2))
                edge += gap

        # Levels of the gap: ab reaches the output gates below and above A
        self.middle = buffer.level
        self.lower = template.snap(self.middle - LEVEL_STEP)
        self.upper = template.snap(self.middle + LEVEL_STEP)
        self.n_top = template.snap(self.lower - HALF - N_CONTACT_DIFF)
        self.p_bottom = template.snap(self.upper + HALF + P_CONTACT_DIFF)
        self.check(width, span)

        # The output gates' contacts, right of the A pad
        a_pad_right = self.gates[0] + HALF + POLY_PAD_SIDE
        self.gate_contact = template.snap(a_pad_right + POLY_SPACING + POLY_PAD_SIDE + HALF)

    def check(self, width, span):
        name = self.buffer.name
        if self.diff_left < 0.135:
            raise ValueError(f"{name}: {span:.3f} um of diffusion does not fit {width:.3f} um")
        if self.n_top > NDIFF_TOP_LIMIT or self.p_bottom < PDIFF_BOTTOM_LIMIT:
            raise ValueError(f"{name}: level {self.middle} leaves the rows inside the well edge")
        tallest = max(p_width for _, p_width in self.widths)
        if self.p_bottom + tallest > PDIFF_TOP_LIMIT + 1e-9:
            raise ValueError(f"{name}: a {tallest} um p-device does not fit above {self.p_bottom}")

    def n_span(self, gate):
        return (template.snap(self.n_top - self.widths[gate][0]), self.n_top)

    def p_span(self, gate):
        return (self.p_bottom, template.snap(self.p_bottom + self.widths[gate][1]))


def row_diffusion(cell, plan, row):
    """Diffusion of one row and its contact columns; return each column's contact centres.

    Where the gates on the two sides of a column differ in width, the wider
    part stops short of the narrower gate by the poly-to-diffusion spacing,
    and the column's contacts keep to the narrower part.
    """
    layer = "ndiff" if row == "n" else "pdiff"
    span = plan.n_span if row == "n" else plan.p_span
    last = len(plan.columns) - 1

    # Gates
    for gate, x in enumerate(plan.gates):
        low, high = span(gate)
        cell.paint(layer, x - GATE_LENGTH / 2, low, x + GATE_LENGTH / 2, high)
        if row == "p":
            cell.paint("pfethvt", x - GATE_LENGTH / 2, low, x + GATE_LENGTH / 2, high)

    # Contact columns
    centres = {}
    for index, x in enumerate(plan.columns):
        left = plan.diff_left if index == 0 else plan.gates[index - 1] + GATE_LENGTH / 2
        right = plan.diff_right if index == last else plan.gates[index] + GATE_LENGTH / 2
        sides = [gate for gate in (index - 1, index) if 0 <= gate < len(plan.gates)]
        spans = [span(gate) for gate in sides]
        narrow = min(spans, key=lambda pair: pair[1] - pair[0])
        cell.paint(layer, left, narrow[0], right, narrow[1])
        for gate, wide in zip(sides, spans):
            if wide == narrow:
                continue
            if gate == index:
                cell.paint(layer, left + POLY_DIFF if index > 0 else left, wide[0], right, wide[1])
            else:
                cell.paint(layer, left, wide[0], right - POLY_DIFF if index < last else right,
                           wide[1])
        usable = narrow if len(sides) > 1 else spans[0]
        centres[index] = p.contact_column(cell, layer + "c", x, usable[0] + CONTACT_END,
                                          usable[1] - CONTACT_END)
    return centres


def li_column(cell, x, bottom, top):
    cell.paint("locali", x - HALF, bottom, x + HALF, top)


def mcon(cell, x, y):
    """An mcon with its met1 landing, longer along y."""
    p.contact(cell, "viali", x, y)
    cell.paint("metal1", x - HALF - MCON_SIDE, y - HALF - MCON_END, x + HALF + MCON_SIDE,
               y + HALF + MCON_END)


def gates(cell, plan):
    """Gate poly, the A pad and the output gates' pad with its two contacts to ab."""
    for gate, x in enumerate(plan.gates):
        bottom = plan.n_span(gate)[0] - ENDCAP
        top = plan.p_span(gate)[1] + ENDCAP
        cell.paint("poly", x - GATE_LENGTH / 2, bottom, x + GATE_LENGTH / 2, top)

    # A: one contact on its gate at the middle level
    a = plan.gates[0]
    cell.paint("poly", a - HALF - POLY_PAD_SIDE, plan.middle - HALF - POLY_PAD_END,
               a + HALF + POLY_PAD_SIDE, plan.middle + HALF + POLY_PAD_END)
    p.contact(cell, "polycont", a, plan.middle)

    # Output gates: a pad from the lower to the upper level beside the first one,
    # and a bar along the lower level that joins the others
    x = plan.gate_contact
    first = plan.gates[1] - GATE_LENGTH / 2
    right = x + HALF + POLY_PAD_SIDE
    if len(plan.gates) > 2 and plan.gates[2] - GATE_LENGTH / 2 < right + POLY_SPACING:
        right = plan.gates[2] - GATE_LENGTH / 2
    cell.paint("poly", min(first, x - HALF - POLY_PAD_SIDE), plan.lower - HALF - POLY_PAD_END,
               right, plan.upper + HALF + POLY_PAD_END)
    if len(plan.gates) > 2:
        cell.paint("poly", first, plan.lower - GATE_LENGTH / 2,
                   plan.gates[-1] + GATE_LENGTH / 2, plan.lower + GATE_LENGTH / 2)
    for y in (plan.lower, plan.upper):
        p.contact(cell, "polycont", x, y)


def routing(cell, plan, n_centres, p_centres):
    """li1 for ab, A and the supplies; met1 for X; return the pin shapes."""
    x_gate = plan.gate_contact
    band_right = x_gate + HALF + LI_ENCLOSURE
    shapes = {}

    def low_end(centres):
        return centres[0] - HALF - LI_ENCLOSURE

    def high_end(centres):
        return centres[-1] + HALF + LI_ENCLOSURE

    # ab: each row's drain column reaches the output gates' pad on its own level
    x = plan.columns[0]
    li_column(cell, x, low_end(n_centres[0]), plan.lower + HALF)
    li_column(cell, x, plan.upper - HALF, high_end(p_centres[0]))
    for y in (plan.lower, plan.upper):
        cell.paint("locali", x - HALF, y - HALF, band_right, y + HALF)

    # Supplies: each KA column on its track through one mcon each way
    for index, role in enumerate(plan.roles):
        if role != "KA":
            continue
        x = plan.columns[index]
        li_column(cell, x, min(KAGND_MCON - HALF, low_end(n_centres[index])),
                  high_end(n_centres[index]))
        li_column(cell, x, low_end(p_centres[index]),
                  max(KAPWR_MCON + HALF, high_end(p_centres[index])))
        p.contact(cell, "viali", x, KAGND_MCON)
        p.contact(cell, "viali", x, KAPWR_MCON)
        cell.paint("metal1", x - PAD_HALF_X, KAGND_PAD[0], x + PAD_HALF_X, KAGND_PAD[1])
        cell.paint("metal1", x - PAD_HALF_X, KAPWR_PAD[0], x + PAD_HALF_X, KAPWR_PAD[1])

    # X: each column's two rows joined on met1; columns clear of ab's levels stay
    # whole on li1 too
    strips = []
    for index, role in enumerate(plan.roles):
        if role != "X":
            continue
        x = plan.columns[index]
        n_low, p_high = low_end(n_centres[index]), high_end(p_centres[index])
        n_high = plan.lower - HALF - LI_SPACING
        p_low = plan.upper + HALF + LI_SPACING
        if x - HALF < band_right + LI_SPACING:
            li_column(cell, x, n_low, n_high)
            li_column(cell, x, p_low, p_high)
        else:
            li_column(cell, x, n_low, p_high)
        n_mcon = template.snap(n_high - HALF)
        p_mcon = template.track_y(X_JOIN_TRACK)
        if p_mcon < p_low + HALF:
            raise ValueError(f"{plan.buffer.name}: X's upper mcon falls below its li1")
        mcon(cell, x, n_mcon)
        mcon(cell, x, p_mcon)
        cell.paint("metal1", x - HALF - MCON_SIDE, n_mcon, x + HALF + MCON_SIDE, p_mcon)
        strips.append((x, n_mcon, p_mcon))
    if len(strips) > 1:
        y = strips[0][2]
        cell.paint("metal1", strips[0][0], y - HALF - MCON_SIDE, strips[-1][0],
                   y + HALF + MCON_SIDE)
    x, n_mcon, p_mcon = strips[0]
    shapes["X"] = (x - HALF - MCON_SIDE, n_mcon, x + HALF + MCON_SIDE, p_mcon)

    # A: an li1 bar on the middle level, and where there is room right of ab's
    # levels, a block up to the upper level over access track 5
    a_left = plan.columns[0] - HALF
    a_right = x_gate - HALF - POLY_PAD_SIDE - A_BAR_CLEARANCE
    block = None
    if len(strips) > 1:
        block_left = band_right + LI_SPACING
        block_right = strips[1][0] - HALF - LI_SPACING
        if block_right - block_left >= CONTACT:
            a_right = block_right
            block = (block_left, plan.middle - HALF, block_right, plan.upper + HALF)
    cell.paint("locali", a_left, plan.middle - HALF, a_right, plan.middle + HALF)
    if block:
        cell.paint("locali", *block)
    shapes["A"] = (a_left, plan.middle - HALF, a_right, plan.middle + HALF)
    return shapes


def draw(buffer):
    """Draw an always-on buffer: every device on KAPWR and KAGND."""
    cell = Cell(buffer.name, buffer.width)
    plan = Plan(buffer)
    # Let the well overhang both sides, so the p-diffusion near the edges is enclosed
    # whatever sits beside the cell
    p.wells(cell, side_overhang=template.NWELL_OVERHANG)
    p.logic_implants(cell)
    p.rails(cell)

    n_centres = row_diffusion(cell, plan, "n")
    p_centres = row_diffusion(cell, plan, "p")
    gates(cell, plan)
    shapes = routing(cell, plan, n_centres, p_centres)

    # Ports in the schematic's order
    cell.port("A", "locali", *shapes["A"], direction="input")
    cell.port("X", "metal1", *shapes["X"], direction="output")
    p.rail_ports(cell)
    p.body_ports(cell)

    # Name the inner node, so that benches can probe it
    x = plan.columns[0]
    cell.label("ab", "locali", x - 0.05, plan.lower - 0.05, x + 0.05, plan.lower + 0.05)
    return cell
