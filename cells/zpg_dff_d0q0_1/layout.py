# zpg_dff_d0q0_1 layout

from layout import primitives as p
from layout import template
from layout.magic import Cell

WIDTH = 21 * template.SITE_WIDTH

# Device rows: n-diffusion rises from N_BOTTOM, p-diffusion hangs from P_TOP
N_BOTTOM = 0.55
P_TOP = 3.55

# Levels of met1 wires and pads (um)
ACCESS_N = 0.88
TRACK_3 = 1.19
PAD_N = 1.52
TRACK_5 = 1.875
TRACK_6 = 2.245
PAD_P = 2.59
ACCESS_P = 3.20
M1_TAP = 1.24
POLY_DIFF = 0.075
KAPWR_CONTACT = 3.245
KAGND_CONTACT = 0.835
KAPWR_MCON = 3.48
KAGND_MCON = 0.60
ENCLOSURE = 0.04
ENDCAP = 0.13

# Spacings used to place the columns
GATE_CONTACT = 0.055
CONTACT = 0.17
DIFF_END = 0.06
BREAK = 0.27
PAD_HALF = 0.135
PAD_TALL = 0.165
LANDING_MCON = (0.145, 0.115)
LANDING_VIA = (0.16, 0.13)
VIA2_HALF = (0.13, 0.16)

# Columns from left to right. A gate is (P gate, N gate), each (net, width, length)
# or None; a shared gate names one net. A contact is (P net, N net); "-" means
# an uncontacted junction and "|" on the n side a break with a contact each side.
COLUMNS = [
    ("end", "ckb", "ckb"),
    ("gate", "g1", ("CLK", 0.64, 0.15), ("CLK", 0.42, 0.15)),
    ("contact", "c1", "KAPWR", "VSSV", 0.395),
    ("gate", "g2", ("D", 0.64, 0.15), ("D", 0.42, 0.15)),
    ("contact", "c2", "db", "db", 0.62, "left"),
    ("gate", "g3", ("ck", 0.64, 0.15), ("ckb", 0.42, 0.15)),
    ("contact", "c3", "m1", "m1", 0.62, "right"),
    ("gate", "g4", ("ckb", 0.64, 0.15), ("ck", 0.42, 0.15)),
    ("contact", "u4", "-", "-", 0.395),
    ("gate", "g5", ("m2", 0.64, 0.15), ("m2", 0.42, 0.15)),
    ("contact", "c5", "KAPWR", "KAGND", 0.39),
    ("gate", "g6", ("m2", 0.64, 0.15), ("m2", 0.64, 0.25)),
    ("contact", "u6", "-", "-", 0.31),
    ("gate", "g7", ("ckb", 0.64, 0.15), ("ck", 0.64, 0.25)),
    ("contact", "c7", "s1", "s1", 0.33),
    ("gate", "g8k", ("-", 0.42, 0.0), ("ckb", 0.42, 0.15)),
    ("contact", "u8", "-", "-", 0.44),
    ("gate", "g8", ("s2", 0.42, 0.15), ("s2", 0.42, 0.15)),
    ("contact", "c8", "KAPWR", "KAGND", 0.395),
    ("gate", "g9", ("s1", 0.64, 0.15), ("s1", 0.42, 0.15)),
    ("end", "s2", "s2"),
    ("break",),
    ("end", "m2", "m2"),
    ("gate", "g10", ("m1", 0.64, 0.15), ("m1", 0.42, 0.15)),
    ("contact", "c11", "VDDV", "KAGND", 0.395),
    ("gate", "g11", ("ckb", 0.64, 0.15), ("ckb", 0.42, 0.15)),
    ("end", "ck", "ck"),
    ("break",),
    ("end", "VDDV", "KAGND"),
    ("gate", "g12", ("SLEEP", 0.64, 0.15), ("SLEEP", 0.65, 0.15)),
    ("contact", "c12", "-", "Q", 0.33),
    ("gate", "g13", ("s1", 0.64, 0.15), ("s1", 0.65, 0.15)),
    ("end", "Q", "KAGND"),
]

# Where each gate's poly contact sits: row and offset from the gate's middle
PADS = {
    "g1": [("N", 0.125)], "g2": [("P", -0.125)],
    "g3": [("N", -0.215), ("P", 0.215)], "g4": [("N", 0.125), ("P", 0.125)],
    "g5": [("P", 0.06)], "g6": [("P", -0.05)],
    "g7": [("N", -0.09), ("P", -0.125)], "g8k": [("N6", 0.10)], "g8": [("P", 0.0)],
    "g9": [("N", -0.125)],
    "g10": [("N", 0.125)], "g11": [("P", -0.125)],
    "g12": [("N", -0.125)], "g13": [("N", 0.125)],
}


class Plan:
    """Column positions of the two device rows."""

    def __init__(self, left=0.14):
        self.regions = []
        self.gates = {}
        x = left
        opening = True
        for column in COLUMNS:
            kind = column[0]
            if kind == "break":
                x += BREAK
                opening = True
                continue
            if kind == "end":
                size = DIFF_END + CONTACT + GATE_CONTACT
                centre = x + (DIFF_END if opening else GATE_CONTACT) + CONTACT / 2
                region = {"kind": "end", "span": (x, x + size), "centre": template.snap(centre),
                          "P": column[1], "N": column[2], "name": f"end{len(self.regions)}"}
            elif kind == "gate":
                length = max(column[2][2], column[3][2])
                region = {"kind": "gate", "span": (x, x + length),
                          "centre": template.snap(x + length / 2),
                          "P": column[2], "N": column[3], "name": column[1]}
                self.gates[column[1]] = region
                size = length
            else:
                size = column[4]
                bias = column[5] if len(column) > 5 else "centre"
                centre = {"left": x + GATE_CONTACT + CONTACT / 2,
                          "right": x + size - GATE_CONTACT - CONTACT / 2,
                          "centre": x + size / 2}[bias]
                region = {"kind": "contact", "span": (x, x + size),
                          "centre": template.snap(centre),
                          "P": column[2], "N": column[3], "name": column[1]}
            region["opening"] = opening
            self.regions.append(region)
            x += size
            opening = False
        self.right = x
        self.named = {region["name"]: region for region in self.regions}
        self.nets = {}
        for region in self.regions:
            if region["kind"] != "gate":
                for row in ("P", "N"):
                    self.nets.setdefault(region[row], []).append((row, region))

    def neighbours(self, region):
        """Gate regions on either side of a contact region, within its own diffusion."""
        index = self.regions.index(region)
        found = []
        for step in (-1, 1):
            other = index + step
            if 0 <= other < len(self.regions) and self.regions[other]["kind"] == "gate":
                if abs(self.regions[other]["span"][0] - region["span"][1]) < 1e-6 or \
                        abs(self.regions[other]["span"][1] - region["span"][0]) < 1e-6:
                    found.append(self.regions[other])
        return found


def row_span(row, width):
    return (P_TOP - width, P_TOP) if row == "P" else (N_BOTTOM, N_BOTTOM + width)


def contact_diffusion(cell, plan, region, row):
    """Diffusion of a contact region; return the y range its contacts may use.

    Where the gates on the two sides differ in width, the wider diffusion
    stops short of the narrower gate by the poly-to-diffusion spacing.
    """
    diff = "pdiff" if row == "P" else "ndiff"
    x1, x2 = region["span"]
    sides = {}
    for gate in plan.neighbours(region):
        sides["left" if gate["span"][1] <= x1 + 1e-6 else "right"] = gate[row][1]
    narrow = min(sides.values())
    low, high = row_span(row, narrow)
    cell.paint(diff, x1, low, x2, high)
    usable = (low, high)
    for side, width in sides.items():
        if width <= narrow + 1e-9:
            continue
        wide_low, wide_high = row_span(row, width)
        if len(sides) == 1:
            cell.paint(diff, x1, wide_low, x2, wide_high)
            usable = (wide_low, wide_high)
            continue
        if side == "left":
            cell.paint(diff, x1, wide_low, x2 - POLY_DIFF, wide_high)
            if region["centre"] + CONTACT / 2 + ENCLOSURE <= x2 - POLY_DIFF + 1e-9:
                usable = (wide_low, wide_high)
        else:
            cell.paint(diff, x1 + POLY_DIFF, wide_low, x2, wide_high)
            if region["centre"] - CONTACT / 2 - ENCLOSURE >= x1 + POLY_DIFF - 1e-9:
                usable = (wide_low, wide_high)
    return usable


def device_rows(cell, plan):
    """Diffusion, gate poly, poly contacts and diffusion contacts of both rows."""
    columns = {}
    for region in plan.regions:
        x1, x2 = region["span"]
        for row in ("P", "N"):
            diff = "pdiff" if row == "P" else "ndiff"
            if region["kind"] == "gate":
                low, high = row_span(row, region[row][1])
                cell.paint(diff, x1, low, x2, high)
                continue
            net = region[row]
            if net == "VSSV|KAGND":
                left, right = plan.neighbours(region)
                first = x1 + GATE_CONTACT + CONTACT / 2
                second = x2 - GATE_CONTACT - CONTACT / 2
                for x, gate, piece, name in ((first, left, (x1, first + CONTACT / 2 + DIFF_END), "VSSV"),
                                            (second, right, (second - CONTACT / 2 - DIFF_END, x2), "KAGND")):
                    low, high = row_span(row, gate[row][1])
                    cell.paint(diff, piece[0], low, piece[1], high)
                    centres = p.contact_column(cell, diff + "c", x, low + 0.04, high - 0.04)
                    columns.setdefault(name, []).append((row, x, centres))
                continue
            low, high = contact_diffusion(cell, plan, region, row)
            # Keep a supply's contacts at the end of the diffusion nearest its track
            if net == "KAPWR":
                low, high = KAPWR_CONTACT - 0.125, KAPWR_CONTACT + 0.125
            elif net == "KAGND":
                low, high = KAGND_CONTACT - 0.125, KAGND_CONTACT + 0.125
            elif net == "VDDV":
                low = high - 0.04 - CONTACT - 0.04
            elif net == "VSSV":
                high = low + 0.04 + CONTACT + 0.04
            if net != "-":
                centres = p.contact_column(cell, diff + "c", region["centre"], low + 0.04,
                                           high - 0.04)
                columns.setdefault(net, []).append((row, region["centre"], centres))

    # Gate poly of each row, joined through the middle where both rows share a net
    pads = {}
    for name, region in plan.gates.items():
        centre = region["centre"]
        top, bottom = region["P"], region["N"]
        p_low, _ = row_span("P", top[1])
        _, n_high = row_span("N", bottom[1])
        if top[0] != "-":
            cell.paint("poly", centre - top[2] / 2, p_low - ENDCAP, centre + top[2] / 2,
                       P_TOP + ENDCAP)
        if bottom[0] != "-":
            cell.paint("poly", centre - bottom[2] / 2, N_BOTTOM - ENDCAP, centre + bottom[2] / 2,
                       n_high + ENDCAP)
        if top[0] == bottom[0]:
            half = min(top[2], bottom[2]) / 2
            cell.paint("poly", centre - half, n_high, centre + half, p_low)
        for row, offset in PADS[name]:
            y = {"P": PAD_P, "N": PAD_N, "N6": TRACK_6}[row]
            row = row[0]
            x = centre + offset
            if top[0] != bottom[0]:
                length = top[2] if row == "P" else bottom[2]
                if row == "P":
                    cell.paint("poly", centre - length / 2, y, centre + length / 2, p_low)
                else:
                    cell.paint("poly", centre - length / 2, n_high, centre + length / 2, y)
            length = top[2] if row == "P" else bottom[2]
            cell.paint("poly", min(x - PAD_HALF, centre - length / 2), y - PAD_TALL,
                       max(x + PAD_HALF, centre + length / 2), y + PAD_TALL)
            p.contact(cell, "polycont", x, y)
            cell.paint("locali", x - CONTACT / 2, y - PAD_TALL, x + CONTACT / 2, y + PAD_TALL)
            net = top[0] if row == "P" else bottom[0]
            pads[(name, row)] = (x, y, net)
    return columns, pads


def mcon(cell, x, y):
    """An mcon with its met1 landing."""
    p.contact(cell, "viali", x, y)
    half_x, half_y = LANDING_MCON
    cell.paint("metal1", x - half_x, y - half_y, x + half_x, y + half_y)


def via(cell, x, y, direction="y"):
    """A via1 whose met1 and met2 reach 0.03 um further both ways along one axis."""
    cell.paint("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    grow_x, grow_y = (0.03, 0) if direction == "x" else (0, 0.03)
    for layer in ("metal1", "metal2"):
        cell.paint(layer, x - 0.13 - grow_x, y - 0.13 - grow_y, x + 0.13 + grow_x,
                   y + 0.13 + grow_y)


def wire(cell, y, x1, x2):
    """A horizontal met1 wire."""
    cell.paint("metal1", min(x1, x2), y - 0.07, max(x1, x2), y + 0.07)


def li_column(cell, x, low, high):
    cell.paint("locali", x - CONTACT / 2, low, x + CONTACT / 2, high)


def contact_span(centres):
    return centres[0] - CONTACT / 2 - 0.08, centres[-1] + CONTACT / 2 + 0.08


def routing(cell, plan, columns, pads):
    """Wire the nets on li1, met1 and two met2 jumpers."""
    gate = {name: region["centre"] for name, region in plan.gates.items()}
    pad = {key: (x, y) for key, (x, y, net) in pads.items()}

    # Contact columns, and the joins of each node's two rows
    spans = {}
    for net, entries in columns.items():
        for row, x, centres in entries:
            low, high = contact_span(centres)
            spans.setdefault(net, []).append((row, x, low, high))
    joins = {}
    for net, entries in spans.items():
        rows = {row: (x, low, high) for row, x, low, high in entries}
        for row, x, low, high in entries:
            if net == "KAPWR":
                li_column(cell, x, low, KAPWR_MCON + 0.085 + 0.025)
                mcon(cell, x, KAPWR_MCON)
                cell.paint("metal1", x - 0.145, 3.35, x + 0.145, template.KAPWR_TRACK[1])
            elif net == "KAGND":
                li_column(cell, x, KAGND_MCON - 0.085 - 0.025, high)
                mcon(cell, x, KAGND_MCON)
                cell.paint("metal1", x - 0.145, template.KAGND_TRACK[0], x + 0.145, 0.73)
            elif net == "VDDV":
                li_column(cell, x, ACCESS_P - 0.085, high)
            elif net == "VSSV":
                li_column(cell, x, low, ACCESS_N + 0.085)
            else:
                li_column(cell, x, low, high)
        if net in ("ckb", "db", "m1", "s1", "s2", "m2", "ck"):
            for x in {entry[1] for entry in entries}:
                bottom = min(e[2] for e in entries if e[1] == x)
                top = max(e[3] for e in entries if e[1] == x)
                li_column(cell, x, bottom, top)
                joins[net] = x

    # Supplies on the virtual rails, with their met2 pins
    vssv = sorted(x for row, x, low, high in spans["VSSV"])
    for x in vssv:
        mcon(cell, x, ACCESS_N)
    if len(vssv) > 1:
        wire(cell, ACCESS_N, vssv[0], vssv[-1])
    via(cell, vssv[0], ACCESS_N, "x")
    cell.paint("metal2", vssv[0] - 0.13, ACCESS_N - 0.16, vssv[0] + 0.13, ACCESS_P + 0.13)
    vddv = sorted(x for row, x, low, high in spans["VDDV"])
    for x in vddv:
        mcon(cell, x, ACCESS_P)
    wire(cell, ACCESS_P, vddv[0], vddv[-1])
    via(cell, vddv[-1], ACCESS_P, "x")
    cell.paint("metal2", vddv[-1] - 0.13, ACCESS_N - 0.16, vddv[-1] + 0.13, ACCESS_P + 0.16)

    # ckb on the upper middle track; the TG's n gate comes up on met2
    mcon(cell, pad[("g8k", "N")][0], TRACK_6)
    ckb_drops = [pad[("g4", "P")][0], pad[("g7", "P")][0], pad[("g11", "P")][0]]
    for x in ckb_drops:
        cell.paint("locali", x - CONTACT / 2, TRACK_6 - 0.085, x + CONTACT / 2, PAD_P)
        mcon(cell, x, TRACK_6)
    mcon(cell, joins["ckb"], TRACK_6)
    x3n = pad[("g3", "N")][0]
    mcon(cell, x3n, PAD_N)
    via(cell, x3n, PAD_N)
    via(cell, x3n, TRACK_6)
    cell.paint("metal2", x3n - 0.07, PAD_N, x3n + 0.07, TRACK_6)
    wire(cell, TRACK_6, joins["ckb"], max(ckb_drops))

    # ck on the lower middle track; the TG's p gate comes down on met2
    ck_drops = [pad[("g4", "N")][0], pad[("g7", "N")][0]]
    for x in ck_drops:
        cell.paint("locali", x - CONTACT / 2, PAD_N, x + CONTACT / 2, TRACK_5 + 0.085)
        mcon(cell, x, TRACK_5)
    mcon(cell, joins["ck"], TRACK_5)
    x3p = pad[("g3", "P")][0]
    mcon(cell, x3p, PAD_P)
    via(cell, x3p, PAD_P, "x")
    via(cell, x3p, TRACK_5, "x")
    cell.paint("metal2", x3p - 0.07, TRACK_5, x3p + 0.07, PAD_P)
    wire(cell, TRACK_5, x3p, joins["ck"])

    # m1 from the master node to the master inverter; it leaves the node below
    # the n pad level to keep clear of the transmission gate's met2 jumper
    x10 = pad[("g10", "N")][0]
    node = joins["m1"]
    mcon(cell, node, M1_TAP)
    cell.paint("metal1", node - 0.145, M1_TAP - 0.115, node + 0.145, PAD_N + 0.07)
    mcon(cell, x10, PAD_N)
    wire(cell, PAD_N, node - 0.07, x10)

    # m2 to the feedback and slave input gates, on the p pad level
    m2_pads = [pad[("g5", "P")][0], pad[("g6", "P")][0]]
    for x in m2_pads:
        mcon(cell, x, PAD_P)
    mcon(cell, joins["m2"], PAD_P)
    wire(cell, PAD_P, min(m2_pads), joins["m2"])

    # s1 to the slave forward inverter on li1, and to the output gate on met1
    x9 = pad[("g9", "N")][0]
    cell.paint("locali", joins["s1"], PAD_N - 0.085, x9, PAD_N + 0.085)
    x13 = pad[("g13", "N")][0]
    mcon(cell, joins["s1"], TRACK_3)
    mcon(cell, x13, PAD_N)
    wire(cell, TRACK_3, joins["s1"], x13)
    cell.paint("metal1", x13 - 0.07, TRACK_3 - 0.07, x13 + 0.07, PAD_N)

    # s2 back to the keeper gate on li1
    x8 = pad[("g8", "P")][0]
    cell.paint("locali", x8, PAD_P - 0.085, joins["s2"], PAD_P + 0.085)

    # Q from the output stage's two rows, on li1
    q = {row: x for row, x, low, high in spans["Q"]}
    n_low = [low for row, x, low, high in spans["Q"] if row == "N"][0]
    p_high = [high for row, x, low, high in spans["Q"] if row == "P"][0]
    li_column(cell, q["N"], n_low, TRACK_6 + 0.085)
    li_column(cell, q["P"], TRACK_6 - 0.085, p_high)
    cell.paint("locali", q["N"] - CONTACT / 2, TRACK_6 - 0.085, q["P"] + CONTACT / 2,
               TRACK_6 + 0.085)
    return joins, q, vssv[0], vddv[-1]


def draw():
    cell = Cell("zpg_dff_d0q0_1", WIDTH)
    p.wells(cell)
    p.logic_implants(cell)
    p.rails(cell)
    plan = Plan()
    columns, pads = device_rows(cell, plan)
    joins, q, vssv, vddv = routing(cell, plan, columns, pads)

    # Ports in the schematic's order
    for name, key in (("D", ("g2", "P")), ("CLK", ("g1", "N")), ("SLEEP", ("g12", "N"))):
        x, y, net = pads[key]
        cell.port(name, "locali", x - CONTACT / 2, y - PAD_TALL, x + CONTACT / 2, y + PAD_TALL,
                  direction="input")
    cell.port("Q", "locali", q["N"] - CONTACT / 2, TRACK_6 - 0.085, q["P"] + CONTACT / 2,
              TRACK_6 + 0.085, direction="output")
    p.rail_ports(cell)
    cell.port("VDDV", "metal2", vddv - 0.13, ACCESS_N, vddv + 0.13, ACCESS_P, use="power")
    cell.port("VSSV", "metal2", vssv - 0.13, ACCESS_N, vssv + 0.13, ACCESS_P, use="ground")
    p.body_ports(cell)

    # Name the latch nodes, so that benches can probe them
    for net, x in joins.items():
        cell.label(net, "locali", x - 0.05, (TRACK_5 + TRACK_6) / 2 - 0.05, x + 0.05,
                   (TRACK_5 + TRACK_6) / 2 + 0.05)
    return cell
