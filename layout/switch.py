# Switch slices, end cells and arrays

from dataclasses import dataclass

from layout import primitives as p
from layout import template

FINGER_PITCH = template.SITE_WIDTH
CONTACT_OFFSET = 0.14
GATE_OFFSET = 0.37
GATE_LENGTH = 0.15
END_WIDTH = 2 * template.SITE_WIDTH
END_CONTACT = 0.225
END_DIFF = 0.35
GATE_BAR = (1.74, 2.07)
GATE_PIN = (0.48, 1.70, 0.82, 2.09)
PAD = 0.32
VIA1 = 0.26
STRAP_WIDTH = 0.26
STRAP_MARGIN = 0.14
JUMPER_WIDTH = 0.32
MCON_END = 0.06
MCON_PITCH = 0.36
VIA1_END = 0.03
VIA1_PITCH = 0.40


@dataclass(frozen=True)
class Polarity:
    """What sets a header apart from a footer."""
    name: str
    gate_pin: str
    diff: str
    contact: str
    device: str
    fingers: int
    diff_y: tuple
    gate_y: tuple
    supply_track: tuple
    pad_y: tuple
    rail: tuple

    @property
    def slice_width(self):
        return self.fingers * FINGER_PITCH


# Header: pfet_01v8_hvt from KAPWR (true VDD) to VPWR, gate SLEEP
HEADER = Polarity(name="hdr", gate_pin="SLEEP", diff="pdiff", contact="pdiffc",
                  device="pfethvt", fingers=6, diff_y=(2.18, 3.84), gate_y=(GATE_BAR[1], 3.97),
                  supply_track=template.KAPWR_TRACK,
                  pad_y=(template.KAPWR_TRACK[1] - PAD, template.KAPWR_TRACK[1]),
                  rail=template.VPWR_RAIL)

# Footer: nfet_01v8 from KAGND (true VSS) to VGND, gate SLEEP_B
FOOTER = Polarity(name="ftr", gate_pin="SLEEP_B", diff="ndiff", contact="ndiffc",
                  device="nfet", fingers=4, diff_y=(0.24, 1.66), gate_y=(0.11, GATE_BAR[0]),
                  supply_track=template.KAGND_TRACK,
                  pad_y=(template.KAGND_TRACK[0], template.KAGND_TRACK[0] + PAD),
                  rail=template.VGND_RAIL)


def middle(span):
    return (span[0] + span[1]) / 2


def background(cell, width):
    """Wells, implant bands and rails of the row template over one part."""
    cell.paint("nwell", 0, template.NWELL[0], width, template.NWELL[1])
    cell.paint("pwell", 0, 0, width, template.NWELL_BOTTOM)
    p.logic_implants(cell, width)
    for bottom, top in (template.VGND_RAIL, template.KAGND_TRACK,
                        template.KAPWR_TRACK, template.VPWR_RAIL):
        cell.paint("metal1", 0, bottom, width, top)


def row(span, size, pitch):
    """Centres of as many contacts of `size` at `pitch` as fit in a span, centred in it."""
    count = int((span[1] - span[0] - size) / pitch + 1e-9) + 1
    first = (span[0] + span[1] - size - (count - 1) * pitch) / 2 + size / 2
    return [template.snap(first + i * pitch) for i in range(count)]


def source_strip(polarity):
    """Lowest and highest edge of a source's met1, from the diffusion to the pad."""
    low, high = polarity.diff_y
    if middle(polarity.pad_y) > middle(polarity.diff_y):
        return min(low, polarity.pad_y[0]), polarity.pad_y[1]
    return polarity.pad_y[0], max(high, polarity.pad_y[1])


def contact_column(cell, polarity, x, source, strapped=True):
    """One diffusion column: contacts, li1 to the rail or pad, and a met1 strip over it.

    li1 alone would add tens of ohms, so met1 strips with rows of mcon carry
    the current over the diffusion. Only the short hop of a drain under the
    always-on track stays on li1.
    """
    low, high = polarity.diff_y
    centres = p.contact_column(cell, polarity.contact, x, low + 0.04, high - 0.04)
    bottom = centres[0] - p.CONTACT / 2 - 0.08
    top = centres[-1] + p.CONTACT / 2 + 0.08
    rail = middle(polarity.rail)
    above = rail > middle(polarity.diff_y)
    if not source:
        if above:
            top = template.HEIGHT - template.LI_EDGE_MARGIN
        else:
            bottom = template.LI_EDGE_MARGIN
    cell.paint("locali", x - p.CONTACT / 2, bottom, x + p.CONTACT / 2, top)

    # Strip over the diffusion, kept off the always-on bus for a drain
    if source:
        strip = source_strip(polarity)
        left, right = x - CONTACT_OFFSET, x + STRAP_WIDTH / 2
    else:
        bus = polarity.pad_y
        strip = (low, bus[0] - template.MET1_SPACING) if above else \
            (bus[1] + template.MET1_SPACING, high)
        left, right = x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2
        p.contact(cell, "viali", x, rail)
    cell.paint("metal1", left, strip[0], right, strip[1])
    inner = (max(strip[0], bottom) + MCON_END, min(strip[1], top) - MCON_END)
    for y in row(inner, p.CONTACT, MCON_PITCH):
        p.contact(cell, "viali", x, y)

    # Take the source up to its met2 strap, and the drain over the bus to its rail on met2
    if source and not strapped:
        return
    for y in row((strip[0] + VIA1_END, strip[1] - VIA1_END), VIA1, VIA1_PITCH):
        cell.paint("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    if source:
        cell.paint("metal2", x - STRAP_WIDTH / 2, STRAP_MARGIN,
                   x + STRAP_WIDTH / 2, template.HEIGHT - STRAP_MARGIN)
        return
    rail_bottom, rail_top = polarity.rail
    cell.paint("via1", x - VIA1 / 2, rail_bottom, x + VIA1 / 2, rail_top)
    jumper = (strip[0], rail_top) if above else (rail_bottom, strip[1])
    cell.paint("metal2", x - JUMPER_WIDTH / 2, jumper[0], x + JUMPER_WIDTH / 2, jumper[1])


def draw_slice(cell, polarity):
    """One slice: fingers whose first contact is a source and whose last gate ends near the right side.

    The diffusion runs to both sides, so that the next slice's first source
    contact closes the last finger of this one.
    """
    width = polarity.slice_width
    background(cell, width)
    low, high = polarity.diff_y
    cell.paint(polarity.diff, 0, low, width, high)
    cell.paint("poly", 0, GATE_BAR[0], width, GATE_BAR[1])

    # Widen the always-on track into a bus along the whole slice
    cell.paint("metal1", 0, polarity.pad_y[0], width, polarity.pad_y[1])
    for k in range(polarity.fingers):
        x = CONTACT_OFFSET + k * FINGER_PITCH
        gate = GATE_OFFSET + k * FINGER_PITCH
        cell.paint("poly", gate - GATE_LENGTH / 2, polarity.gate_y[0],
                   gate + GATE_LENGTH / 2, polarity.gate_y[1])
        cell.paint(polarity.device, gate - GATE_LENGTH / 2, low, gate + GATE_LENGTH / 2, high)
        source = k % 2 == 0
        contact_column(cell, polarity, x, source)


def draw_end(cell, polarity):
    """End cell: the closing source contact on its inner (left) side and the gate pin."""
    background(cell, END_WIDTH)
    low, high = polarity.diff_y
    cell.paint(polarity.diff, 0, low, END_DIFF, high)
    cell.paint("metal1", 0, *source_strip(polarity)[:1], END_CONTACT + STRAP_WIDTH / 2,
               source_strip(polarity)[1])
    contact_column(cell, polarity, END_CONTACT, True, strapped=False)

    # Gate bar and its pin
    cell.paint("poly", 0, GATE_BAR[0], 0.75, GATE_BAR[1])
    p.contact(cell, "polycont", 0.585, middle(GATE_BAR))
    cell.paint("locali", *GATE_PIN)


def gate_pin(cell, polarity):
    cell.port(polarity.gate_pin, "locali", *GATE_PIN, direction="input")


def array_width(polarity, slices):
    return 2 * END_WIDTH + slices * polarity.slice_width


def draw_array(cell, polarity, slices):
    """End, slices and a mirrored end, drawn flat into one cell."""
    with cell.placed(0, END_WIDTH, mirror=True):
        draw_end(cell, polarity)
        gate_pin(cell, polarity)
    for index in range(slices):
        with cell.placed(END_WIDTH + index * polarity.slice_width, polarity.slice_width):
            draw_slice(cell, polarity)
    with cell.placed(END_WIDTH + slices * polarity.slice_width, END_WIDTH):
        draw_end(cell, polarity)
        gate_pin(cell, polarity)
    p.rail_ports(cell)
    p.body_ports(cell)
