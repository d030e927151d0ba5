# Library cells and their functions

import itertools
from dataclasses import dataclass, field

POWER_TYPES = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "KAPWR": "backup_power",
    "KAGND": "backup_ground",
    "VDDV": "internal_power",
    "VSSV": "internal_ground",
    "VPB": "nwell",
    "VNB": "pwell",
}
POWER_PINS = {"VPWR", "KAPWR", "VDDV", "VPB"}
GROUND_PINS = {"VGND", "KAGND", "VSSV", "VNB"}


@dataclass(frozen=True)
class Output:
    name: str
    liberty: str
    verilog: str
    evaluate: object


@dataclass(frozen=True)
class FlipFlop:
    """How a positive-edge flip-flop stores and forces its state.

    `next_state` is the Liberty expression stored at the rising edge of
    `clock`. While `forcing` is high the output shows `forced` instead of the
    stored state.
    """
    clock: str
    data: str
    next_state: str
    forcing: str
    forced: bool
    state: tuple = ("IQ", "IQN")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: tuple = ()
    pg_pins: tuple = ()
    footprint: str = ""
    physical: bool = False
    switch: bool = False
    input_supplies: tuple = ("VPWR", "VGND")
    attributes: dict = field(default_factory=dict)
    flip_flop: FlipFlop = None
    pin_supplies: dict = field(default_factory=dict)

    def supplies(self, pin):
        """Related power and ground pin of a signal pin."""
        return self.pin_supplies.get(pin, self.input_supplies)


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple
    sense: str


CELLS = {
    "zpg_inv_1": Cell(
        name="zpg_inv_1",
        inputs=("A",),
        outputs=(Output("Y", "(!A)", "~A", lambda state: not state["A"]),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_inv",
    ),
    "zpg_tap_1": Cell(
        name="zpg_tap_1",
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND"),
        physical=True,
        attributes={"dont_touch": "true", "dont_use": "true", "is_physical_only": "true"},
    ),
    "zpg_fill_1": Cell(
        name="zpg_fill_1",
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        physical=True,
        attributes={"dont_touch": "true", "dont_use": "true", "is_physical_only": "true"},
    ),
    "zpg_hdr_4": Cell(
        name="zpg_hdr_4",
        inputs=("SLEEP",),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        switch=True,
        input_supplies=("KAPWR", "KAGND"),
        attributes={"dont_touch": "true", "dont_use": "true"},
    ),
    "zpg_ftr_4": Cell(
        name="zpg_ftr_4",
        inputs=("SLEEP_B",),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        switch=True,
        input_supplies=("KAPWR", "KAGND"),
        attributes={"dont_touch": "true", "dont_use": "true"},
    ),
    "zpg_dff_d0q0_1": Cell(
        name="zpg_dff_d0q0_1",
        inputs=("D", "CLK", "SLEEP"),
        outputs=(Output("Q", "(IQ&!SLEEP)", "iq & ~SLEEP",
                        lambda state: state["IQ"] and not state["SLEEP"]),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VDDV", "VSSV", "VPB", "VNB"),
        footprint="zpg_dff_d0q0",
        flip_flop=FlipFlop(clock="CLK", data="D", next_state="D", forcing="SLEEP", forced=False),
        # Relate each pin to the rails of the stage it drives or comes from
        pin_supplies={"D": ("KAPWR", "VSSV"), "CLK": ("KAPWR", "VSSV"),
                      "SLEEP": ("VDDV", "KAGND"), "Q": ("VDDV", "KAGND")},
    ),
    "zpg_buf_1": Cell(
        name="zpg_buf_1",
        inputs=("A",),
        outputs=(Output("X", "(A)", "A", lambda state: state["A"]),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_buf",
        # Hold the inner node from both true rails, so one layout serves both row types
        pin_supplies={"A": ("KAPWR", "KAGND")},
    ),
    "zpg_buf_4": Cell(
        name="zpg_buf_4",
        inputs=("A",),
        outputs=(Output("X", "(A)", "A", lambda state: state["A"]),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_buf",
        pin_supplies={"A": ("KAPWR", "KAGND")},
    ),
    "zpg_bufao_1": Cell(
        name="zpg_bufao_1",
        inputs=("A",),
        outputs=(Output("X", "(A)", "A", lambda state: state["A"]),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_bufao",
        input_supplies=("KAPWR", "KAGND"),
    ),
    "zpg_bufao_4": Cell(
        name="zpg_bufao_4",
        inputs=("A",),
        outputs=(Output("X", "(A)", "A", lambda state: state["A"]),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_bufao",
        input_supplies=("KAPWR", "KAGND"),
    ),
    "zpg_conb_1": Cell(
        name="zpg_conb_1",
        outputs=(Output("HI", "1", "1'b1", lambda state: True),
                 Output("LO", "0", "1'b0", lambda state: False)),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_conb",
        input_supplies=("KAPWR", "KAGND"),
    ),
    "zpg_nand2_1": Cell(
        name="zpg_nand2_1",
        inputs=("A", "B"),
        outputs=(Output("Y", "(!(A&B))", "~(A & B)", lambda state: not (state["A"] and state["B"])),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_nand2",
    ),
    "zpg_nor2_1": Cell(
        name="zpg_nor2_1",
        inputs=("A", "B"),
        outputs=(Output("Y", "(!(A|B))", "~(A | B)", lambda state: not (state["A"] or state["B"])),),
        pg_pins=("VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"),
        footprint="zpg_nor2",
    ),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"{name} is not a library cell; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]


def states(inputs):
    """Every assignment of the inputs, as dicts, in counting order."""
    for values in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def arcs(cell):
    """Each input-to-output arc, once for every side state that lets the input through."""
    result = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            for side in states(others):
                low = output.evaluate({**side, pin: False})
                high = output.evaluate({**side, pin: True})
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                result.append(Arc(pin, output.name, tuple(sorted(side.items())), sense))
    return result


def reaches(cell, pin, output):
    """Whether an input moves an output in some side state."""
    return any(arc.pin == pin and arc.output == output for arc in arcs(cell))


def sense_of(cell, pin, output):
    """Liberty timing sense of an input for an output, over every side state."""
    senses = {arc.sense for arc in arcs(cell) if arc.pin == pin and arc.output == output}
    if not senses:
        raise ValueError(f"{cell.name}: {pin} does not reach {output}")
    return senses.pop() if len(senses) == 1 else "non_unate"


def when(state):
    """Liberty condition of an input state."""
    return " & ".join(name if value else f"!{name}" for name, value in state.items())
