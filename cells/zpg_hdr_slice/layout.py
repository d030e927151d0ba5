# zpg_hdr_slice layout

from layout import primitives as p
from layout import switch
from layout.magic import Cell


def draw():
    """One slice alone; it is checked inside zpg_hdr_4, because its diffusion runs to both sides."""
    cell = Cell("zpg_hdr_slice", switch.HEADER.slice_width)
    switch.draw_slice(cell, switch.HEADER)
    p.rail_ports(cell)
    p.body_ports(cell)
    return cell
