# Characteriser input tests

import struct
from pathlib import Path

import pytest

from char import config, ngspice
from char.ngspice import SimulationError
from char.raw import read_raw

CASES = Path(__file__).resolve().parent / "cases" / "char"


# Corner table
def test_real_corners_load():
    table = config.corners()
    assert sorted(table) == ["ss", "tt"]
    assert (table["tt"].process, table["tt"].vdd, table["tt"].temp) == ("tt", 1.8, 25.0)
    assert (table["ss"].process, table["ss"].vdd, table["ss"].temp) == ("ss", 1.6, 100.0)


@pytest.mark.parametrize("name, vdd", [("tt", 1.8), ("ss", 1.6)])
def test_real_corner_by_name(name, vdd):
    assert config.corner(name).vdd == vdd


def test_missing_corner_names_known_corners():
    with pytest.raises(KeyError, match=r"corner 'ff' is not in .*zpg.limits.toml; it has ss, tt"):
        config.corner("ff")


def test_corner_without_vdd_raises():
    with pytest.raises(ValueError,
                       match=r"limits_no_vdd.toml: corner entry .* is incomplete: 'vdd'"):
        config.corners(CASES / "limits_no_vdd.toml")


def test_limits_without_corners_raise():
    with pytest.raises(ValueError, match=r"limits_no_corner.toml: no \[\[corner\]\] table"):
        config.corners(CASES / "limits_no_corner.toml")


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="configuration not found: .*absent.toml"):
        config.corners(tmp_path / "absent.toml")


# Sign-off ngspice options
def test_real_spice_options_hold_gmin():
    assert "gmin=1e-15" in config.spice_options().split()


def test_missing_config_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="configuration not found: .*absent.toml"):
        config.spice_options(tmp_path / "absent.toml")


@pytest.mark.parametrize("name", ["config_no_spice.toml", "config_empty_options.toml"])
def test_config_without_spice_options_raises(name):
    with pytest.raises(ValueError, match=rf"{name}: \[spice\] has no options"):
        config.spice_options(CASES / name)


# Kit models
def test_model_library_without_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        config.model_library()


def test_model_library_of_empty_kit_folder_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="kit models not found: .*sky130.lib.spice"):
        config.model_library()


# Extracted netlists
def test_missing_netlist_names_signoff_extract(tmp_path):
    with pytest.raises(FileNotFoundError,
                       match="no extracted netlist .*zpg_inv_1.spice; "
                             "run 'signoff extract signoff/zpg.toml zpg_inv_1' first"):
        config.extracted_netlist("zpg_inv_1", tmp_path)


def test_subckt_ports_in_order():
    assert config.subckt_ports(CASES / "netlist_without_subckt.spice", "zpg_inv_12") == [
        "A", "Y", "VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"]


@pytest.mark.parametrize("name", ["netlist_without_subckt.spice", "netlist_no_ports.spice"])
def test_netlist_without_the_subckt_raises(name):
    with pytest.raises(ValueError, match=rf"{name}: no .subckt zpg_inv_1 with ports"):
        config.subckt_ports(CASES / name, "zpg_inv_1")


def test_subckt_ports_continued_on_next_line():
    # ngspice joins a line that starts with + to the one before it
    assert config.subckt_ports(CASES / "netlist_continued_ports.spice", "zpg_inv_1") == [
        "A", "Y", "VPWR", "VGND", "KAPWR", "KAGND", "VPB", "VNB"]


# Binary raw files in ngspice's format
def raw_bytes(names, rows, count=None, listed=None, points=None, marker="Binary:\n",
              flags="real"):
    """A raw file of one plot; `listed` names the variables the header lists."""
    listed = names if listed is None else listed
    lines = ["Title: * test deck", "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage"
             for name in listed]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(listed, kinds))]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(lines) + "\n" + marker).encode("ascii") + body


NAMES = ["time", "V(A)", "i(v1)"]
ROWS = [(0.0, 0.0, -1e-12), (1e-9, 0.9, -2.5e-4), (2e-9, 1.8, 3e-15)]


def test_raw_round_trip(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(NAMES, ROWS))
    vectors = read_raw(path)
    assert sorted(vectors) == ["i(v1)", "time", "v(a)"]
    for index, name in enumerate(["time", "v(a)", "i(v1)"]):
        assert vectors[name].tolist() == [row[index] for row in ROWS]


def test_raw_of_one_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(raw_bytes(["v(out)", "i(v1)"], [(0.9, -9e-4)]))
    vectors = read_raw(path)
    assert {name: vector.tolist() for name, vector in vectors.items()} == {
        "v(out)": [0.9], "i(v1)": [-9e-4]}


@pytest.mark.parametrize("cut", [8, 1])
def test_truncated_raw_raises(tmp_path, cut):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(NAMES, ROWS)[:-cut])
    with pytest.raises(ValueError,
                       match=f"tran.raw: truncated, {72 - cut} bytes for 3 points of 3"):
        read_raw(path)


def test_raw_header_listing_fewer_variables_than_counted_raises(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(NAMES, ROWS, listed=NAMES[:2]))
    with pytest.raises(ValueError, match="tran.raw: header lists 2 of 3 variables"):
        read_raw(path)


def test_raw_header_listing_more_variables_than_counted_raises(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(NAMES, ROWS, count=2))
    with pytest.raises(ValueError, match="tran.raw: header lists 3 of 2 variables"):
        read_raw(path)


@pytest.mark.parametrize("marker", ["", "Values:\n"], ids=["no-marker", "ascii-values"])
def test_raw_without_binary_marker_raises(tmp_path, marker):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(NAMES, ROWS, marker=marker))
    with pytest.raises(ValueError, match="tran.raw: not a binary raw file"):
        read_raw(path)


@pytest.mark.parametrize("points", ["", "many"], ids=["empty", "not-a-number"])
def test_raw_with_garbled_point_count_raises(tmp_path, points):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(NAMES, ROWS, points=points))
    with pytest.raises(ValueError, match="tran.raw: header lacks variable or point count"):
        read_raw(path)


def test_raw_of_complex_data_raises(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_bytes(raw_bytes(NAMES, ROWS, flags="complex"))
    with pytest.raises(ValueError, match="ac.raw: complex data is not supported"):
        read_raw(path)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="ngspice wrote no raw file .*tran.raw"):
        read_raw(tmp_path / "tran.raw")


# ngspice runs of small decks without the kit
def divider(extra="", transient=True):
    """A resistor divider deck; `extra` adds lines to the circuit."""
    lines = ["* divider", "V1 in 0 1.8", "R1 in out 1k", "R2 out 0 1k", extra,
             ".control", "set filetype=binary", "op", "write op.raw"]
    if transient:
        lines += ["tran 1n 10n", "write tran.raw v(in) v(out) i(v1)"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def test_run_reads_both_raw_files(tmp_path):
    raws = ngspice.run(divider(), tmp_path)
    assert ngspice.voltage(raws["op.raw"], "out")[0] == pytest.approx(0.9, rel=1e-9)
    assert ngspice.current(raws["op.raw"], "v1")[0] == pytest.approx(-0.9e-3, rel=1e-9)
    assert raws["tran.raw"]["time"][-1] == pytest.approx(10e-9, rel=1e-9)
    assert ngspice.voltage(raws["tran.raw"], "out") == pytest.approx(0.9, rel=1e-9)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


@pytest.mark.parametrize("extra", [
    ".foo bar",
    "X1 in out nosuchcell",
    "R3 in out 1k 2k 3k",
    "M1 out in 0 0 nosuchmodel W=1u L=0.15u",
    ".param broken={1+}",
    "C1 out 0",
], ids=["unknown-dot-command", "unknown-subcircuit", "unknown-parameter", "missing-model",
        "broken-expression", "capacitor-without-value"])
def test_run_of_broken_deck_raises(tmp_path, extra):
    with pytest.raises(SimulationError):
        ngspice.run(divider(extra), tmp_path)


def test_run_that_writes_no_tran_raw_raises(tmp_path):
    # Leave a stale tran.raw of an earlier run, which must not be read
    ngspice.run(divider(), tmp_path)
    with pytest.raises((SimulationError, FileNotFoundError), match="tran.raw"):
        ngspice.run(divider(transient=False), tmp_path)


def test_run_with_truncated_raw_raises(tmp_path):
    # Cut the raw file inside its body, as a killed ngspice leaves it
    deck = divider().replace("quit", "shell truncate -s 400 tran.raw\nquit")
    with pytest.raises((SimulationError, ValueError), match="tran.raw: truncated"):
        ngspice.run(deck, tmp_path)


@pytest.mark.parametrize("pick, name", [(ngspice.current, "vnone"), (ngspice.voltage, "none")],
                         ids=["current", "voltage"])
def test_missing_vector_raises(tmp_path, pick, name):
    raws = ngspice.run(divider(), tmp_path)
    with pytest.raises(SimulationError, match=f"no .* {name} in the simulation output"):
        pick(raws["op.raw"], name)
