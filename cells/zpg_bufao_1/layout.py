# zpg_bufao_1 layout

from layout import alwayson

# Input inverter and one output finger, (n, p) widths in um; both stages have the
# same widths, because three sites leave no room for a step in the diffusion
BUFFER = alwayson.Buffer(name="zpg_bufao_1", sites=3, inner=(0.52, 0.79), finger=(0.52, 0.79),
                         fingers=1, level=1.87)


def draw():
    return alwayson.draw(BUFFER)
