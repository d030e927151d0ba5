# SLEEP and SLEEP_B tree tests

from pathlib import Path

import pytest

from flow import block, netlist, sleeptree

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
PORTS = ("din", "CLK", "SLEEP", "SLEEP_B")


def flop(name, sleep_net):
    return (name, "zpg_dff_d0q0_1", {"D": "din", "CLK": "CLK", "SLEEP": sleep_net, "Q": f"q_{name}"})


def problems_of(instances, ports=PORTS):
    found = sleeptree.problems(instances, ports)
    print(f"sleep tree: {found or 'clean'}")
    return found


def test_flip_flop_on_the_port_passes():
    assert problems_of([flop("ff0", "SLEEP")]) == []


def test_chain_of_always_on_buffers_passes():
    instances = [("b1", "zpg_bufao_1", {"A": "SLEEP", "X": "s1"}),
                 ("b2", "zpg_bufao_4", {"A": "s1", "X": "s2"}), flop("ff0", "s2")]
    assert problems_of(instances) == []


@pytest.mark.parametrize("cell, pins", [
    ("zpg_buf_1", {"A": "SLEEP", "X": "s1"}),
    ("zpg_buf_4", {"A": "SLEEP", "X": "s1"}),
    ("zpg_inv_1", {"A": "SLEEP", "Y": "s1"}),
], ids=["buffer", "buffer-drive-4", "inverter"])
def test_gated_cell_on_the_sleep_net_fails(cell, pins):
    found = problems_of([("g1", cell, pins), flop("ff0", "s1")])
    assert len(found) == 1 and f"driven by g1 ({cell})" in found[0]


def test_gated_cell_behind_an_always_on_buffer_fails():
    instances = [("g1", "zpg_buf_1", {"A": "SLEEP", "X": "s1"}),
                 ("b1", "zpg_bufao_4", {"A": "s1", "X": "s2"}), flop("ff0", "s2")]
    found = problems_of(instances)
    assert len(found) == 1 and "ff0/SLEEP <- b1 <- s1: driven by g1" in found[0]


@pytest.mark.parametrize("cell, pin", [("zpg_hdr_4", "SLEEP"), ("zpg_ftr_4", "SLEEP_B")])
def test_switch_gate_on_a_gated_net_fails(cell, pin):
    instances = [("g1", "zpg_buf_1", {"A": pin, "X": "s1"}), ("sw0", cell, {pin: "s1"})]
    found = problems_of(instances)
    assert len(found) == 1 and f"sw0/{pin}" in found[0]


def test_switch_gate_on_its_port_through_an_always_on_buffer_passes():
    instances = [("b1", "zpg_bufao_4", {"A": "SLEEP_B", "X": "s1"}),
                 ("sw0", "zpg_ftr_4", {"SLEEP_B": "s1"})]
    assert problems_of(instances) == []


def test_sleep_pin_on_another_input_port_fails():
    found = problems_of([flop("ff0", "din")])
    assert len(found) == 1 and "port din, not SLEEP or SLEEP_B" in found[0]


def test_sleep_pin_on_an_undriven_net_fails():
    found = problems_of([flop("ff0", "floating")])
    assert len(found) == 1 and "driven by nothing" in found[0]


def test_loop_of_always_on_buffers_fails():
    instances = [("b1", "zpg_bufao_1", {"A": "s2", "X": "s1"}),
                 ("b2", "zpg_bufao_1", {"A": "s1", "X": "s2"}), flop("ff0", "s1")]
    found = problems_of(instances)
    assert len(found) == 1 and "no driver" in found[0]


def test_netlist_with_a_buffer_on_sleep_fails():
    circuit = netlist.read(CASES / "sleep_through_buffer.v")
    found = problems_of([(item.name, item.cell, item.pins) for item in circuit.instances],
                        circuit.inputs)
    assert len(found) == 1 and "driven by u1 (zpg_buf_1)" in found[0]


def test_netlist_with_always_on_buffers_on_sleep_passes():
    circuit = netlist.read(CASES / "sleep_through_always_on.v")
    assert problems_of([(item.name, item.cell, item.pins) for item in circuit.instances],
                       circuit.inputs) == []


def test_block_flow_refuses_a_buffer_on_sleep(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('netlist = "tests/cases/block/sleep_through_buffer.v"\n'
                      'top = "sleep_through_buffer"\npattern = "HF"\nutilisation = 0.5\n'
                      'density = 0.7\nmaximum_width_um = 100\n'
                      '[sleep]\ndin = 0\nCLK = 0\nSLEEP = 1\nSLEEP_B = 0\n')
    with pytest.raises(block.BlockError, match="reached through a cell other than an always-on "
                                               "buffer.*driven by u1 \\(zpg_buf_1\\)"):
        block.build(config, tmp_path / "run")
