# ZPG power network

from dataclasses import dataclass, field

from flow.lef import DBU

# Row nets by row type; KAPWR and KAGND stay on the true supplies in both
ROW_NETS = {"H": {"VPWR": "VDDV", "VGND": "VSS", "KAPWR": "VDD", "KAGND": "VSS"},
            "F": {"VPWR": "VDD", "VGND": "VSSV", "KAPWR": "VDD", "KAGND": "VSS"}}

# Horizontal met1 lines of the zpg12 template, bottom and top in DBU of an R0 row
ROW_HEIGHT = 4080
SITE = 460
GRID = 5
LINES = {"VGND": (70, 330), "KAGND": (470, 610), "KAPWR": (3470, 3610), "VPWR": (3750, 4010)}

# Tap landings for via1 onto the always-on tracks, centre in DBU of an R0 tap
TAP_LANDING = {"KAPWR": (230, 3480), "KAGND": (230, 600)}

# Vias of the technology LEF, bottom metal to top metal
VIA_UP = {"met1": "M1M2_PR", "met2": "M2M3_PR", "met3": "M3M4_PR", "met4": "M4M5_PR"}
METALS = ("met1", "met2", "met3", "met4", "met5")

# Least spacing on each metal, kit rules for wires under 3 um wide
SPACING = {"met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}

# Power columns: 8 sites with the tap on the third, two met4 straps 1.84 um apart;
# a column starts on an even site, so that its straps lie on the met4 tracks
COLUMN_SITES = 8
COLUMN_TAP_SITE = 2
COLUMN_STRAPS = (460, 2300)
COLUMN_NETS = {"A": ("VDD", "VSS"), "B": ("VDDV", "VSSV")}

# Straps and bars
MET4_STRAP = 1200
MET5_STRAP = 1600
MET5_PITCH = 3400
MET5_OVERHANG = 2000
BAR = 700

# Switch arrays: source strips on met2 and the band where no drain strip runs, R0 DBU
SWITCH_SOURCE_PIN = {"zpg_hdr_4": "KAPWR", "zpg_ftr_4": "KAGND"}
SWITCH_NET = {"zpg_hdr_4": "VDD", "zpg_ftr_4": "VSS"}
SWITCH_BAND = {"zpg_hdr_4": (850, 1550), "zpg_ftr_4": (2300, 3000)}
SWITCH_STRAP_PITCH = 1840


class PowerError(ValueError):
    """The power network cannot be drawn as asked."""


@dataclass(frozen=True)
class Row:
    """A placement row: its type, orientation and extent in DBU."""
    index: int
    kind: str
    orient: str
    x0: int
    y0: int
    x1: int

    @property
    def nets(self):
        return ROW_NETS[self.kind]

    def line(self, name):
        """Bottom and top of a met1 line of the row, in DBU."""
        low, high = LINES[name]
        if self.orient == "R0":
            return self.y0 + low, self.y0 + high
        if self.orient == "MX":
            return self.y0 + ROW_HEIGHT - high, self.y0 + ROW_HEIGHT - low
        raise PowerError(f"row {self.index}: orientation {self.orient} is not R0 or MX")

    def local_y(self, y):
        """A y of the R0 template, placed in this row."""
        return self.y0 + (y if self.orient == "R0" else ROW_HEIGHT - y)


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    x0: int
    y0: int
    x1: int
    y1: int
    role: str = "strap"

    def grown(self, margin):
        return (self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


@dataclass(frozen=True)
class Via:
    name: str
    net: str
    x: int
    y: int
    role: str = "stack"


@dataclass
class Network:
    shapes: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    def add(self, other):
        self.shapes += other.shapes
        self.vias += other.vias


def overlaps(a, b):
    """Whether two (x0, y0, x1, y1) boxes share area or touch."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def via_shapes(via, definitions):
    """Metal rectangles of a placed via, as (layer, box)."""
    return [(layer, (via.x + x0, via.y + y0, via.x + x1, via.y + y1))
            for layer, x0, y0, x1, y1 in definitions[via.name] if layer in METALS]


# met3 pad where a stack passes met3; the two vias alone give less than the 0.24 um2 minimum
MET3_PAD = (300, 400)


def stack(net, x, y, bottom, top, role="stack"):
    """Vias from one metal up to another at one point."""
    start, end = METALS.index(bottom), METALS.index(top)
    if start >= end:
        raise PowerError(f"a stack from {bottom} to {top} goes nowhere")
    return [Via(VIA_UP[METALS[level]], net, x, y, role) for level in range(start, end)]


def stack_pads(vias):
    """A met3 pad wherever a stack passes through met3."""
    down = {(via.net, via.x, via.y) for via in vias if via.name == "M2M3_PR"}
    up = {(via.net, via.x, via.y) for via in vias if via.name == "M3M4_PR"}
    half_x, half_y = MET3_PAD
    return [Shape("met3", net, x - half_x, y - half_y // 2 - 50, x + half_x, y + half_y // 2 + 50,
                  "stack pad") for net, x, y in sorted(down & up)]


# First pass: row lines
def row_lines(rows):
    """met1 lines over every rail and track of every row, with the row's nets."""
    network = Network()
    for row in rows:
        for name in LINES:
            y0, y1 = row.line(name)
            network.shapes.append(Shape("met1", row.nets[name], row.x0, y0, row.x1, y1,
                                        f"row {row.index} {name}"))
    return network


# First pass: power columns
def column_network(kind, x, rows, top):
    """Stacks and bars of one power column at x, up to a metal, for every row.

    An A column joins VDD and VSS rails and the taps' KAPWR and KAGND landings
    to its straps; a B column joins the VDDV and VSSV rails.
    """
    network = Network()
    straps = {net: x + offset for net, offset in zip(COLUMN_NETS[kind], COLUMN_STRAPS)}
    tap_x = x + COLUMN_TAP_SITE * SITE + TAP_LANDING["KAPWR"][0]
    for row in rows:
        # Land on each rail of this column's nets
        for name in ("VPWR", "VGND"):
            net = row.nets[name]
            if net in straps:
                y0, y1 = row.line(name)
                network.vias += stack(net, straps[net], (y0 + y1) // 2, "met1", top)
        if kind != "A":
            continue

        # Join the always-on tracks through the tap's landings
        for name in ("KAPWR", "KAGND"):
            net = row.nets[name]
            y = row.local_y(TAP_LANDING[name][1])
            network.vias += stack(net, tap_x, y, "met1", "met3")
            low, high = sorted((tap_x, straps[net]))
            network.shapes.append(Shape("met3", net, low - 190, y - BAR // 2, high + 190,
                                        y + BAR // 2, f"row {row.index} {name} bar"))
            network.vias += stack(net, straps[net], y, "met3", top)
    return network


def column_straps(kind, x, y0, y1):
    """The two met4 straps of a power column from y0 to y1."""
    return [Shape("met4", net, x + offset - MET4_STRAP // 2, y0, x + offset + MET4_STRAP // 2, y1,
                  f"column {kind} strap")
            for net, offset in zip(COLUMN_NETS[kind], COLUMN_STRAPS)]


# First pass: switch arrays
def switch_network(arrays, rows, macros, strap_xs):
    """Bars over each array's source strips, with via2 onto each strip and via3 up to the straps.

    `arrays` holds (master, x, row) of each placed array in R0 or MX, and
    `strap_xs` the met4 straps of each true net over the switch column.
    """
    network = Network()
    for master, x, row in arrays:
        macro = macros[master]
        net = SWITCH_NET[master]
        low, high = SWITCH_BAND[master]
        y0, y1 = sorted((row.local_y(low), row.local_y(high)))
        middle = (y0 + y1) // 2

        # Land a via2 on every source strip
        strips = [rect for layer, *rect in macro.pins[SWITCH_SOURCE_PIN[master]]
                  if layer == "met2"]
        if not strips:
            raise PowerError(f"{master}: no met2 source strip in its LEF")
        centres = sorted(x + (rect[0] + rect[2]) // 2 for rect in strips)
        network.vias += [Via("M2M3_PR", net, centre, middle, "switch") for centre in centres]

        # Join the strips with a met3 bar and climb to each strap of the net above the array
        above = [strap for strap in strap_xs[net] if x + 190 <= strap <= x + macro.width - 190]
        if not above:
            raise PowerError(f"{master} at x {x / DBU:g} um: no {net} strap over it")
        left = min(centres[0], above[0]) - 190
        right = max(centres[-1], above[-1]) + 190
        network.shapes.append(Shape("met3", net, left, middle - BAR // 2, right,
                                    middle + BAR // 2, f"row {row.index} {master} bar"))
        network.vias += [Via("M3M4_PR", net, strap, middle, "switch") for strap in above]
    return network


def switch_straps(x, width, y0, y1):
    """met4 straps over a switch column, VDD and VSS in turn, and their x by net."""
    shapes, xs = [], {"VDD": [], "VSS": []}
    offset, nets = COLUMN_STRAPS[0], ("VDD", "VSS")
    k = 0
    while offset + MET4_STRAP // 2 <= width:
        net = nets[k % 2]
        centre = x + offset
        shapes.append(Shape("met4", net, centre - MET4_STRAP // 2, y0, centre + MET4_STRAP // 2,
                            y1, "switch strap"))
        xs[net].append(centre)
        offset += SWITCH_STRAP_PITCH
        k += 1
    return shapes, xs


# First pass: met5
def met5_straps(nets, x0, x1, y0, y1):
    """Horizontal met5 straps, the nets in turn, between y0 and y1."""
    shapes = []
    y = y0 + MET5_STRAP // 2
    k = 0
    while y + MET5_STRAP // 2 <= y1:
        net = nets[k % len(nets)]
        shapes.append(Shape("met5", net, x0, y - MET5_STRAP // 2, x1, y + MET5_STRAP // 2,
                            "met5 strap"))
        y += MET5_PITCH
        k += 1
    missing = set(nets) - {shape.net for shape in shapes}
    if missing:
        raise PowerError(f"no room for a met5 strap of {', '.join(sorted(missing))} "
                         f"between {y0 / DBU:g} and {y1 / DBU:g} um")
    return shapes


def crossings(met4, met5):
    """A via4 wherever a met5 strap crosses a met4 strap of its own net."""
    vias = []
    for upper in met5:
        for lower in met4:
            if upper.net != lower.net:
                continue
            if lower.x0 <= (lower.x0 + lower.x1) // 2 <= lower.x1 and \
                    lower.y0 <= (upper.y0 + upper.y1) // 2 <= lower.y1 and \
                    upper.x0 <= (lower.x0 + lower.x1) // 2 <= upper.x1:
                vias.append(Via("M4M5_PR", upper.net, (lower.x0 + lower.x1) // 2,
                                (upper.y0 + upper.y1) // 2, "met5"))
    return vias


# Same-net gaps
def bridges(network, definitions):
    """Rectangles that fill gaps below spacing between shapes of one net on one layer.

    Magic and the kit's DRC deck judge spacing without nets, so two stacks of
    one net that come closer than the spacing must be merged. A bridge is the
    bounding box of the two shapes.
    """
    boxes = {}
    for shape in network.shapes:
        boxes.setdefault((shape.layer, shape.net), []).append((shape.x0, shape.y0, shape.x1,
                                                                shape.y1))
    for via in network.vias:
        for layer, box in via_shapes(via, definitions):
            boxes.setdefault((layer, via.net), []).append(box)
    found = []
    for (layer, net), group in boxes.items():
        # A gap of exactly the spacing is legal, so grow by one unit less
        gap = SPACING[layer] - 1
        for i, a in enumerate(group):
            for b in group[i + 1:]:
                if overlaps(a, b):
                    continue
                grown = (a[0] - gap, a[1] - gap, a[2] + gap, a[3] + gap)
                if overlaps(grown, b):
                    found.append(Shape(layer, net, min(a[0], b[0]), min(a[1], b[1]),
                                       max(a[2], b[2]), max(a[3], b[3]), "bridge"))
    return found


# Placed cells
@dataclass(frozen=True)
class Placed:
    """A placed instance: master, lower-left corner of its placed box, orientation, pin nets."""
    name: str
    master: str
    x: int
    y: int
    orient: str
    nets: dict = field(default_factory=dict)


def place_box(box, instance, macro):
    """A box of the master's own coordinates, moved to where the instance sits."""
    x0, y0, x1, y1 = box
    if instance.orient in ("MY", "R180"):
        x0, x1 = macro.width - x1, macro.width - x0
    if instance.orient in ("MX", "R180"):
        y0, y1 = macro.height - y1, macro.height - y0
    if instance.orient not in ("R0", "MX", "MY", "R180"):
        raise PowerError(f"{instance.name}: orientation {instance.orient} is not supported")
    return (instance.x + x0, instance.y + y0, instance.x + x1, instance.y + y1)


def cell_shapes(instances, macros, layer):
    """Every pin and obstruction box on a layer, placed, as (instance, pin, box)."""
    found = []
    for instance in instances:
        macro = macros[instance.master]
        for pin, box in macro.shapes(layer):
            found.append((instance.name, pin, place_box(box, instance, macro)))
    return found


# Second pass: flip-flop stubs
STUB_PINS = {"VDDV": ("H", "VPWR"), "VSSV": ("F", "VGND")}


def pin_strip(instance, macro, pin):
    """The tallest met2 box of a pin, placed: the strip that a stub extends."""
    boxes = [box for layer, *box in macro.pins.get(pin, []) if layer == "met2"]
    if not boxes:
        raise PowerError(f"{instance.master}: pin {pin} has no met2 shape")
    tallest = max(boxes, key=lambda box: (box[3] - box[1], box[2] - box[0]))
    return place_box(tuple(tallest), instance, macro)


def rail_targets(rows, net):
    """(bottom, top) of every rail that carries a virtual net, bottom up."""
    kind, name = STUB_PINS[net]
    return sorted(row.line(name) for row in rows if row.kind == kind)


def stub_candidates(strip, rails):
    """The nearest rail below and the nearest above a pin strip, nearest first."""
    middle = (strip[1] + strip[3]) / 2
    below = [rail for rail in rails if (rail[0] + rail[1]) / 2 <= middle]
    above = [rail for rail in rails if (rail[0] + rail[1]) / 2 > middle]
    found = []
    if below:
        found.append(below[-1])
    if above:
        found.append(above[0])
    return sorted(found, key=lambda rail: abs((rail[0] + rail[1]) / 2 - middle))


def stub_for(instance, macro, pin, rail):
    """The met2 stub and via1 that join a pin strip to a rail."""
    strip = pin_strip(instance, macro, pin)
    centre_x = (strip[0] + strip[2]) // 2
    centre_y = (rail[0] + rail[1]) // 2
    y0, y1 = min(strip[1], centre_y - 160), max(strip[3], centre_y + 160)
    net = instance.nets.get(pin)
    if net != pin:
        raise PowerError(f"{instance.name}: pin {pin} is on net {net}, not {pin}")
    return (Shape("met2", net, strip[0], y0, strip[2], y1, f"stub {instance.name} {pin}"),
            Via("M1M2_PR", net, centre_x, centre_y, f"stub {instance.name} {pin}"))


def crossings_of(shape, obstacles, own):
    """Obstacles of another net or cell that a met2 shape comes closer to than the spacing."""
    grown = shape.grown(SPACING["met2"] - 1)
    return [(name, pin, box) for name, pin, box in obstacles
            if overlaps(grown, box) and not (name == own and pin == shape.net)]


def stubs_of(instance, macro, rows, obstacles, definitions):
    """Stubs and vias of one flip-flop at its place, or the reason that one is blocked."""
    network = Network()
    for pin in STUB_PINS:
        strip = pin_strip(instance, macro, pin)
        tried = []
        for rail in stub_candidates(strip, rail_targets(rows, pin)):
            shape, via = stub_for(instance, macro, pin, rail)
            pad = [Shape(layer, pin, *box) for layer, box in via_shapes(via, definitions)
                   if layer == "met2"]
            blocked = [hit for piece in [shape] + pad
                       for hit in crossings_of(piece, obstacles, instance.name)]
            if not blocked:
                network.shapes.append(shape)
                network.vias.append(via)
                break
            tried.append(f"rail at {rail[0] / DBU:g} um is blocked by "
                         f"{blocked[0][0]} {blocked[0][1] or 'OBS'}")
        else:
            return None, (f"{instance.name}: no stub for {pin}: "
                          f"{'; '.join(tried) or 'no rail of that net'}")
    return network, None


def stub_obstacles(network, definitions):
    """The met2 boxes of drawn stubs, as obstacles for the stubs that follow."""
    found = [(f"stub of {shape.role.split()[1]}", shape.net,
              (shape.x0, shape.y0, shape.x1, shape.y1)) for shape in network.shapes]
    found += [(f"stub of {via.role.split()[1]}", via.net, box) for via in network.vias
              for layer, box in via_shapes(via, definitions) if layer == "met2"]
    return found


def flop_stubs(flops, rows, macros, obstacles, definitions):
    """A stub from each flip-flop's VDDV and VSSV pin to the nearest rail of its net that it can reach.

    `obstacles` are the placed met2 boxes of every cell and of the first
    pass, as (owner, pin or net, box). A stub may not come within spacing of
    any of them but its own pin, nor of a stub already drawn, so the other
    direction is tried when the nearest rail is blocked.
    """
    network = Network()
    for instance in flops:
        found, reason = stubs_of(instance, macros[instance.master], rows,
                                 obstacles + stub_obstacles(network, definitions), definitions)
        if found is None:
            raise PowerError(reason)
        network.add(found)
    return network
