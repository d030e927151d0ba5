# ngspice run bound tests

import re

import pytest

from char import ngspice
from char.ngspice import SimulationError

STOP = 2.7e-8


def charging(extra=(), stop="27n"):
    """An RC deck whose pulse makes ngspice take a few hundred time points."""
    lines = ["* rc bound check", "V1 in 0 PULSE(0 1 1n 0.1n 0.1n 4n 10n)", "R1 in out 1k",
             "C1 out 0 1p", ".control", "set filetype=binary", f"tran 10p {stop} 0 0.1n",
             "write tran.raw v(out)", *extra, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    """Time points that the RC deck takes under the library's bound."""
    folder = tmp_path_factory.mktemp("measure")
    raws, log = ngspice.session(charging(), folder, ("tran.raw",))
    count = len(raws["tran.raw"]["time"])
    assert [line for line in log.splitlines() if line.startswith("POINTS")] == [
        f"POINTS 0 {count} 2.7E-08"]
    print(f"the RC deck takes {count} time points")
    return count


# Transient runs of real ngspice against the bound
def test_run_just_inside_its_bound_passes(tmp_path, points):
    raws = ngspice.run(charging(), tmp_path, ("tran.raw",), points=points)
    assert raws["tran.raw"]["time"][-1] == pytest.approx(STOP, rel=1e-9)


def test_run_just_past_its_bound_names_the_deck(tmp_path, points):
    with pytest.raises(SimulationError,
                       match=rf"ngspice run 'rc bound check' in {re.escape(str(tmp_path))}: "
                             rf"tran 0 passed its bound of {points - 1} time points"):
        ngspice.run(charging(), tmp_path, ("tran.raw",), points=points - 1)


def test_run_far_past_its_bound_stops_there(tmp_path):
    # The measurement after the run fails on the cut wave; the bound is named first
    deck = charging(["meas tran late find v(out) at=26n"])
    with pytest.raises(SimulationError, match=r"tran 0 passed its bound of 100 time points at "):
        ngspice.run(deck, tmp_path, ("tran.raw",), points=100)
    log = (tmp_path / "ngspice.log").read_text()
    assert "POINTS 0 101 " in log
    assert "condition met: stop  after 101" in log


def test_bound_counts_each_run_anew(tmp_path, points):
    deck = charging(["tran 10p 27n 0 0.1n", "write tran.raw v(out)"])
    _, log = ngspice.session(deck, tmp_path, ("tran.raw",), points=points)
    assert [line.split()[:3] for line in log.splitlines() if line.startswith("POINTS")] == [
        ["POINTS", "0", str(points)], ["POINTS", "1", str(points)]]


def test_loop_prints_one_line_a_pass(tmp_path, points):
    deck = charging(["repeat 3", "tran 10p 27n 0 0.1n", "end"])
    _, log = ngspice.session(deck, tmp_path, ("tran.raw",), points=points)
    stops = ngspice.bounded(deck, points)[1]
    assert ngspice.check_points(log, stops, points) == [[points], [points] * 3]


def test_counters_stay_out_of_the_raw_files(tmp_path, points):
    deck = charging().replace("write tran.raw v(out)", "write tran.raw")
    raws = ngspice.run(deck, tmp_path, ("tran.raw",))
    assert sorted(raws["tran.raw"]) == ["i(v1)", "time", "v(in)", "v(out)"]


def test_run_names_its_folder_as_it_starts(tmp_path, capsys, points):
    ngspice.run(charging(), tmp_path, ("tran.raw",))
    assert capsys.readouterr().out == f"ngspice: starts rc bound check in {tmp_path}\n"


# Operating points without a solution
def test_operating_point_steps_in_fixed_counts(tmp_path):
    # The current source flips its sign across the level that it drives
    deck = "\n".join(["* op without a solution", "V1 in 0 1", "R1 in out 1k",
                      "B1 out 0 I = v(out) > 0.5 ? 2m : -2m", ".control", "op", "quit", ".endc",
                      ".end"]) + "\n"
    with pytest.raises(SimulationError, match="operating point could not be simulated"):
        ngspice.run(deck, tmp_path, ())
    log = (tmp_path / "ngspice.log").read_text()
    assert "Starting spice3 gmin stepping" in log
    assert "Starting dynamic gmin stepping" not in log
    assert "Transient op started" not in log


# Printed lines read back
LOG = "Circuit: * rc bound check\nPOINTS 0 320 2.7E-08\nngspice-45 done\n"


def test_printed_points_within_the_bound_pass():
    assert ngspice.check_points(LOG, [STOP], 320) == [[320]]


def test_printed_points_past_the_bound_fail():
    with pytest.raises(SimulationError, match="tran 0 passed its bound of 319 time points"):
        ngspice.check_points(LOG, [STOP], 319)


@pytest.mark.parametrize("message", ["1 : condition met: stop  after 321",
                                     "tran simulation interrupted"], ids=["met", "interrupted"])
def test_ngspice_bound_message_fails_without_a_line_past_it(message):
    log = LOG + message + "\n"
    with pytest.raises(SimulationError, match="ngspice stopped a run at its bound of 320"):
        ngspice.check_points(log, [STOP], 320)


def test_missing_points_line_fails():
    with pytest.raises(SimulationError, match="tran 1 printed no POINTS line"):
        ngspice.check_points(LOG, [STOP, STOP], 320)


def test_run_that_ends_early_fails():
    with pytest.raises(SimulationError,
                       match=r"tran 0 ended at 2\.69e-08 s, before its stop time 2\.7e-08 s"):
        ngspice.check_points(LOG.replace("2.7E-08", "2.69E-08"), [STOP], 320)


def test_end_within_printed_digits_passes():
    assert ngspice.check_points(LOG.replace("2.7E-08", "2.69999E-08"), [STOP], 320) == [[320]]


@pytest.mark.parametrize("line", [
    "POINTS 0 32x 2.7E-08",
    "POINTS 0 nan 2.7E-08",
    "POINTS 0 320.5 2.7E-08",
    "POINTS 0 320",
    "POINTS 0 320 2.7E-08 extra",
    "POINTS 1 320 2.7E-08",
    "POINTS -1 320 2.7E-08",
    "POINTS 0 320 inf",
], ids=["letters", "not-a-number", "fraction", "no-end", "extra-word", "unknown-run",
        "negative-run", "endless"])
def test_garbled_points_line_fails(line):
    with pytest.raises(SimulationError, match="unreadable line"):
        ngspice.check_points(LOG.replace("POINTS 0 320 2.7E-08", line), [STOP], 320)


# Decks that the bound cannot hold
@pytest.mark.parametrize("command", ["run", "resume", "step 10", "delete all"])
def test_deck_running_outside_the_bound_fails(tmp_path, command):
    with pytest.raises(SimulationError, match=f"'{command}' runs outside the bound"):
        ngspice.run(charging([command]), tmp_path, ("tran.raw",))


@pytest.mark.parametrize("deck, count", [
    (charging().replace(".control\n", ""), 0),
    (charging().replace(".control\n", ".control\n.control\n"), 2),
], ids=["none", "two"])
def test_deck_without_one_control_block_fails(tmp_path, deck, count):
    with pytest.raises(SimulationError, match=f"the deck has {count} .control lines"):
        ngspice.run(deck, tmp_path, ("tran.raw",))


@pytest.mark.parametrize("stop", ["", "2.7.0n", "n27"], ids=["missing", "two-points", "letters"])
def test_tran_without_a_readable_stop_time_fails(tmp_path, stop):
    with pytest.raises(SimulationError, match="no stop time in 'tran 10p"):
        ngspice.run(charging(stop=stop).replace("tran 10p  0 0.1n", "tran 10p"), tmp_path,
                    ("tran.raw",))


@pytest.mark.parametrize("points", [0, -5, 2.5, "many", True])
def test_bound_that_is_not_a_whole_count_fails(tmp_path, points):
    with pytest.raises(ValueError, match="the bound must be a whole number of points"):
        ngspice.run(charging(), tmp_path, ("tran.raw",), points=points)


@pytest.mark.parametrize("word, value", [
    ("27n", 27e-9), ("29.200000n", 29.2e-9), ("1e+06n", 1e-3), ("0.1ns", 0.1e-9), ("10meg", 1e7),
    ("3M", 3e-3), ("5mil", 127e-6), (".5", 0.5), ("2", 2.0)])
def test_stop_times_read_as_ngspice_reads_them(word, value):
    assert ngspice.spice_number(word) == pytest.approx(value, rel=1e-12)


# Sweeps that count their own points
def sweeping():
    lines = ["* dc bound check", "V1 in 0 1", "R1 in out 1k", "R2 out 0 1k", ".control",
             "set filetype=binary", "dc v1 0 1 0.01", "write dc.raw v(out)", "quit", ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def test_sweep_inside_the_bound_passes(tmp_path):
    raws = ngspice.run(sweeping(), tmp_path, ("dc.raw",), points=101)
    assert len(raws["dc.raw"]["v(out)"]) == 101


def test_sweep_past_the_bound_fails(tmp_path):
    with pytest.raises(SimulationError, match="'dc bound check' in .*: ngspice stopped a run at "
                                              "its bound of 100 points"):
        ngspice.run(sweeping(), tmp_path, ("dc.raw",), points=100)
