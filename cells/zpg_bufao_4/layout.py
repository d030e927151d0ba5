# zpg_bufao_4 layout

from layout import alwayson

# Input inverter and three output fingers, (n, p) widths in um. The p-fingers take
# all the height that the routing levels between the rows leave them, and every
# n-finger is wide enough for two contacts
BUFFER = alwayson.Buffer(name="zpg_bufao_4", sites=5, inner=(0.5, 1.2), finger=(0.63, 1.6),
                         fingers=3, level=1.585)


def draw():
    return alwayson.draw(BUFFER)
