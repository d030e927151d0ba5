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
                  device="pfethvt", fingers=6, diff_y=(2.30, 3.80), gate_y=(GATE_BAR[1], 3.93),
                  supply_track=template.KAPWR_TRACK,
                  pad_y=(template.KAPWR_TRACK[1] - PAD, template.KAPWR_TRACK[1]),
                  rail=template.VPWR_RAIL)

# Footer: nfet_01v8 from KAGND (true VSS) to VGND, gate SLEEP_B
FOOTER = Polarity(name="ftr", gate_pin="SLEEP_B", diff="ndiff", contact="ndiffc",
                  device="nfet", fingers=4, diff_y=(0.50, 1.60), gate_y=(0.37, GATE_BAR[0]),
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


def contact_column(cell, polarity, x, source):
    """Contacts of one diffusion column, with li1 to a supply pad or to the rail."""
    low, high = polarity.diff_y
    centres = p.contact_column(cell, polarity.contact, x, low + 0.04, high - 0.04)
    bottom = centres[0] - p.CONTACT / 2 - 0.08
    top = centres[-1] + p.CONTACT / 2 + 0.08
    target = middle(polarity.pad_y if source else polarity.rail)
    above = target > middle(polarity.diff_y)
    if source and above:
        top = max(top, target + p.CONTACT / 2)
    elif source:
        bottom = min(bottom, target - p.CONTACT / 2)
    elif above:
        top = template.HEIGHT - template.LI_EDGE_MARGIN
    else:
        bottom = template.LI_EDGE_MARGIN
    cell.paint("locali", x - p.CONTACT / 2, bottom, x + p.CONTACT / 2, top)
    p.contact(cell, "viali", x, target)


def supply_pad(cell, polarity, left, right):
    """Widen the always-on track into a landing for mcon and via1."""
    cell.paint("metal1", left, polarity.pad_y[0], right, polarity.pad_y[1])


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
    for k in range(polarity.fingers):
        x = CONTACT_OFFSET + k * FINGER_PITCH
        gate = GATE_OFFSET + k * FINGER_PITCH
        cell.paint("poly", gate - GATE_LENGTH / 2, polarity.gate_y[0],
                   gate + GATE_LENGTH / 2, polarity.gate_y[1])
        cell.paint(polarity.device, gate - GATE_LENGTH / 2, low, gate + GATE_LENGTH / 2, high)
        source = k % 2 == 0
        contact_column(cell, polarity, x, source)
        if source:
            supply_pad(cell, polarity, x - CONTACT_OFFSET, x + VIA1 / 2)
            strap(cell, polarity, x)


def strap(cell, polarity, x):
    """Bring the true supply up to a met2 strap through via1."""
    y = middle(polarity.pad_y)
    cell.paint("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    cell.paint("metal2", x - STRAP_WIDTH / 2, STRAP_MARGIN,
               x + STRAP_WIDTH / 2, template.HEIGHT - STRAP_MARGIN)


def draw_end(cell, polarity):
    """End cell: the closing source contact on its inner (left) side and the gate pin."""
    background(cell, END_WIDTH)
    low, high = polarity.diff_y
    cell.paint(polarity.diff, 0, low, END_DIFF, high)
    contact_column(cell, polarity, END_CONTACT, True)
    supply_pad(cell, polarity, 0, END_CONTACT + VIA1 / 2)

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
