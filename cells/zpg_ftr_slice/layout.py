# zpg_ftr_slice layout

from layout import primitives as p
from layout import switch
from layout.magic import Cell


def draw():
    """One slice alone; it is checked inside zpg_ftr_4, because its diffusion runs to both sides."""
    cell = Cell("zpg_ftr_slice", switch.FOOTER.slice_width)
    switch.draw_slice(cell, switch.FOOTER)
    p.rail_ports(cell)
    p.body_ports(cell)
    return cell
