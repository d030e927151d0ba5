# zpg_ftr_4 layout

from layout import switch
from layout.magic import Cell

SLICES = 4


def draw():
    cell = Cell("zpg_ftr_4", switch.array_width(switch.FOOTER, SLICES))
    switch.draw_array(cell, switch.FOOTER, SLICES)
    return cell
