# zpg_hdr_4 layout

from layout import switch
from layout.magic import Cell

SLICES = 4


def draw():
    cell = Cell("zpg_hdr_4", switch.array_width(switch.HEADER, SLICES))
    switch.draw_array(cell, switch.HEADER, SLICES)
    return cell
