# zpg_fill_1 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell


def draw():
    cell = Cell("zpg_fill_1", template.SITE_WIDTH, lef_class="CORE SPACER")
    p.wells(cell)
    p.logic_implants(cell)
    p.rails(cell)
    p.rail_ports(cell)
    p.body_ports(cell)
    return cell
