# zpg_ftr_end layout

from layout import primitives as p
from layout import switch
from layout.magic import Cell


def draw():
    """One end cell alone, drawn as the right-hand end of an array."""
    cell = Cell("zpg_ftr_end", switch.END_WIDTH)
    switch.draw_end(cell, switch.FOOTER)
    switch.gate_pin(cell, switch.FOOTER)
    p.rail_ports(cell)
    p.body_ports(cell)
    return cell
