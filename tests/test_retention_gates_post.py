# Gate retention post script tests

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SCRIPT = BENCHES / "retention_gates_post.py"
CASES = ROOT / "tests" / "cases" / "retention" / "gates"

# Match the synthetic waveforms, drawn at 1.8 V
VDD = "1.8"

# Name the levels of the two kinds of case
BUFFER = "A=1,xb=0,X=1"
FOLLOWER = "A=0/1,ab=1/0,X=0/1"

# Load the script as a module; it imports retention_post from its own folder
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("retention_gates_post", SCRIPT)
retention_gates_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(retention_gates_post)


def run_post(folder, runs, cases=None, environment=None):
    """Run the post script on case files copied into folder as RUN.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    for run, case in (cases or {}).items():
        shutil.copy(CASES / f"{case}.txt", folder / f"{run}.txt")
    settings = {name: value for name, value in os.environ.items()
                if not name.startswith("SIGNOFF_")}
    settings.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": VDD})
    settings.update(environment or {})
    settings = {name: value for name, value in settings.items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT), *runs], cwd=ROOT, env=settings,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def figures(result):
    """Figures printed as name = number; a failed run fails the test."""
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def fails_to_judge(result, message):
    assert result.returncode == 1, result.stdout
    assert re.search(message, result.stderr), result.stderr
    assert "lost_nets" not in result.stdout


# Count lost nets
@pytest.mark.parametrize("case, levels", [("buffer_kept", BUFFER),
                                          ("follower_kept", FOLLOWER)],
                         ids=["one-level", "awake-and-asleep"])
def test_kept_run_loses_no_net(tmp_path, case, levels):
    result = run_post(tmp_path, [f"run:{levels}"], {"run": case})
    assert figures(result)["lost_nets"] == 0
    assert "run: 0 of 3 nets lost" in result.stdout


@pytest.mark.parametrize("case, name, lost", [
    ("low_inside", "xb", False), ("low_outside", "xb", True),
    ("high_inside", "X", False), ("high_outside", "X", True),
], ids=["low-inside", "low-past", "high-inside", "high-past"])
def test_net_in_sleep_is_judged_against_the_band(tmp_path, case, name, lost):
    result = run_post(tmp_path, [f"run:{BUFFER}"], {"run": case})
    assert figures(result)["lost_nets"] == int(lost)
    worst = "0.1801" if lost else "0.1799"
    verdict = f"left its rail by {worst} V at 6.0000 us" if lost else "kept"
    assert re.search(rf"^  {name} +rail .*worst {worst} V .*{verdict}$", result.stdout, re.M)


@pytest.mark.parametrize("case, lost, message", [
    ("before_inside", False, None),
    ("before_outside", True, r"^  ab .*at 1\.620 V before sleep, not 1\.800 V$"),
    ("after_inside", False, None),
    ("after_outside", True, r"^  X .*came back at 0\.180 V, was 0\.000 V$"),
], ids=["before-inside", "before-past", "after-inside", "after-past"])
def test_awake_level_is_judged_before_sleep_and_after_wake_up(tmp_path, case, lost, message):
    result = run_post(tmp_path, [f"run:{FOLLOWER}"], {"run": case})
    assert figures(result)["lost_nets"] == int(lost)
    if message:
        assert re.search(message, result.stdout, re.M), result.stdout


def test_net_that_follows_sleep_counts_when_taken_for_one_level(tmp_path):
    # A and X are low awake and high asleep, ab the other way round
    result = run_post(tmp_path, ["run:A=1,ab=0,X=1"], {"run": "follower_kept"})
    assert figures(result)["lost_nets"] == 3
    lost = re.findall(r"^  (\w+) .*before sleep, not", result.stdout, re.M)
    assert sorted(lost) == ["A", "X", "ab"]


def test_run_judged_at_the_other_levels_counts_every_net(tmp_path):
    result = run_post(tmp_path, ["run:A=0,xb=1,X=0"], {"run": "buffer_kept"})
    assert figures(result)["lost_nets"] == 3


def test_lost_nets_add_up_over_runs(tmp_path):
    result = run_post(tmp_path, [f"first:{BUFFER}", f"second:{FOLLOWER}", f"third:{BUFFER}"],
                      {"first": "low_outside", "second": "follower_kept",
                       "third": "high_outside"})
    printed = figures(result)
    assert printed["lost_nets"] == 2
    assert (printed["lost_nets_first"], printed["lost_nets_second"],
            printed["lost_nets_third"]) == (1, 0, 1)


def test_band_follows_the_supply():
    # Scale the waveforms to 1.6 V; the band is then 0.16 V
    path = CASES / "buffer_kept.txt"
    waveforms = retention_gates_post.read_waveforms(
        path, retention_gates_post.SHARED + ["A", "xb", "X"])
    for name in list(waveforms)[1:]:
        waveforms[name] = [value * 1.6 / 1.8 for value in waveforms[name]]
    middle = waveforms["time"].index(6e-6)
    levels = retention_gates_post.nets_of(BUFFER)
    for volts, lost in ((0.1601, True), (0.1599, False)):
        waveforms["xb"][middle] = volts
        nets = retention_gates_post.judge_nets(waveforms, 1.6, levels, path)
        assert bool(next(net for net in nets if net["net"] == "xb")["reasons"]) is lost


# Pick the worst net
@pytest.mark.parametrize("case, name", [("worst_xb", "xb"), ("worst_x", "X")],
                         ids=["worse-first", "worse-last"])
def test_worst_net_of_a_run_is_picked_in_either_order(tmp_path, case, name):
    result = run_post(tmp_path, [f"run:{BUFFER}"], {"run": case})
    assert figures(result)["lost_nets"] == 0
    assert f"worst net: {name} in run, 0.1600 V" in result.stdout


@pytest.mark.parametrize("order", [["low_inside", "worst_x"], ["worst_x", "low_inside"]],
                         ids=["worse-run-first", "worse-run-last"])
def test_worst_net_over_runs_is_picked_in_either_order(tmp_path, order):
    result = run_post(tmp_path, [f"{case}:{BUFFER}" for case in order],
                      {case: case for case in order})
    assert figures(result)["lost_nets"] == 0
    assert "worst net: xb in low_inside, 0.1799 V" in result.stdout


# Fail on what cannot be judged
@pytest.mark.parametrize("case, message", [
    (None, r"run\.txt: missing"),
    ("empty", "empty"),
    ("garbled", r"run\.txt:10: not a number"),
    ("nets_reordered", r"run\.txt:1: header 'time sleep vddv vssv xb A X'"),
    ("net_missing", r"run\.txt:1: header 'time sleep vddv vssv A xb', expected "
                    r"'time sleep vddv vssv A xb X'"),
    ("truncated_row", r"run\.txt:26: 4 fields, expected 7"),
    ("truncated_sleep", "SLEEP never falls"),
    ("rails_not_held", "rails were not collapsed"),
], ids=["missing", "empty", "garbled", "nets-reordered", "net-missing", "truncated-row",
        "truncated-in-sleep", "rails-not-held"])
def test_input_that_cannot_be_judged_fails(tmp_path, case, message):
    result = run_post(tmp_path, [f"run:{BUFFER}"], {"run": case} if case else {})
    fails_to_judge(result, message)


def test_net_that_the_file_lacks_fails(tmp_path):
    result = run_post(tmp_path, [f"run:{BUFFER},extra=0"], {"run": "buffer_kept"})
    fails_to_judge(result, r"header 'time sleep vddv vssv A xb X', expected "
                           r"'time sleep vddv vssv A xb X extra'")


def test_one_missing_run_of_several_fails(tmp_path):
    result = run_post(tmp_path, [f"first:{BUFFER}", f"second:{BUFFER}"],
                      {"first": "buffer_kept"})
    fails_to_judge(result, r"second\.txt: missing")


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_VDD": "-1.8"}, "not a positive voltage"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
], ids=["no-vdd", "vdd-not-a-number", "vdd-negative", "no-folder"])
def test_missing_environment_fails(tmp_path, environment, message):
    result = run_post(tmp_path, [f"run:{BUFFER}"], {"run": "buffer_kept"}, environment)
    fails_to_judge(result, message)


@pytest.mark.parametrize("arguments", [
    [], ["run"], ["run:"], ["run:A"], ["run:A=2"], ["run:A=0/0"], ["run:A=1/"],
    ["run:A=1,"], ["run:A=1,A=0"], ["run:sleep=1"], ["run:vddv=0"], ["run:A-B=1"],
    [f"run:{BUFFER}", f"run:{BUFFER}"], [":A=1"], ["1run:A=1"], ["--help"],
], ids=["none", "no-nets", "empty-nets", "no-level", "bad-level", "same-levels",
        "half-pair", "empty-entry", "net-twice", "reserved-sleep", "reserved-rail",
        "bad-net-name", "run-twice", "no-run-name", "bad-run-name", "option"])
def test_malformed_arguments_fail(tmp_path, arguments):
    result = run_post(tmp_path, arguments, {"run": "buffer_kept"})
    assert result.returncode == 2
    assert "usage" in result.stderr
    assert "lost_nets" not in result.stdout


def test_arguments_keep_their_order_and_levels():
    runs = retention_gates_post.runs_of(["b:X=1,A=0/1", "a:HI=1"])
    assert runs == [("b", {"X": (1, 1), "A": (0, 1)}), ("a", {"HI": (1, 1)})]
    assert list(runs[0][1]) == ["X", "A"]


# Hold the bench's count on one net by hand (signoff sim of the bench at tt)
#
# Net xb of zpg_buf_1 in the footer row, A high. By hand:
#   M2 (nfet_01v8, W 0.53 um, gate at VDD, source on KAGND) holds xb low, on in its
#   linear region: R_on = 845 ohm um / 0.53 um = 1.59 kohm ("Wakerail architecture",
#   Switch slices, tt at 50 mV).
#   Against it M1 (pfet_01v8_hvt, W 0.65 um, gate at VDD) is off; a few pA (design review
#   finding 9: 1.6 pA for zpg_inv_1's pair at tt), so at most 10 pA: xb <= 16 nV in
#   steady sleep.
#   The hold lifts VSSV to VDD. VSSV couples into xb through the output n-device M4's
#   gate-source overlap (W 0.52 um, cgso 0.245 fF/um in the kit's tt nfet_01v8 model:
#   0.127 fF) and the extracted wire between VGND and xb (0.017 fF): 0.144 fF. The peak
#   is C dV/dt R_on; at the 8.7e9 V/s that VSSV reached in the first run (0.35 V to
#   1.40 V in 0.121 ns), 2.0 mV.
# Both are far inside the 0.18 V band, so xb is kept; the run measured 2.5 mV.
ON_RESISTANCE = 845 / 0.53
COUPLING = 0.144e-15

# Look for VSSV's edge from SLEEP's rise until the hold has ramped
HOLD_EDGE = (15e-9, 20e-9)

# Bound the steady level by the hand value and ngspice's 1 uV node tolerance
STEADY_BOUND = 10e-6
SLEEP_END_SAMPLE = 10e-6

# Name the message of a signoff run that finds its output folder in use
BUSY = "another run is using"


def simulate_gates(corner, out):
    """Command and output of signoff sim on the gate retention bench, written into out."""
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not on PATH")
    command = ["signoff", "sim", "signoff/zpg.toml", "retention_gates", "--corner", corner,
               "--out", str(out)]
    print(f"running {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    busy = [line for line in output.splitlines() if BUSY in line]
    if busy:
        pytest.fail(f"this test needs its signoff output folder {out} to itself, but another "
                    f"signoff run is using it; signoff printed: {busy[0]}")
    return command, result.returncode, output


def steepest_rise(time, values, start, stop):
    """Largest slope between neighbouring samples from start to stop, in V/s."""
    return max((values[index] - values[index - 1]) / (time[index] - time[index - 1])
               for index in range(1, len(time)) if start <= time[index - 1] < stop)


def test_buffer_inner_node_in_the_footer_row_is_kept_as_worked_by_hand(tmp_path):
    command, code, output = simulate_gates("tt", tmp_path / "signoff")
    match = re.search(r"^retention_gates tt: (.+)$", output, re.M)
    printed = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", match.group(1))) if match else {}
    if "lost_nets_buf_1_footer" not in printed:
        pytest.fail(f"{' '.join(command)} printed no figures (exit {code}):\n"
                    f"{output[-3000:]}")
    run = tmp_path / "signoff" / "spec" / "retention_gates" / "tt"

    # Expect the bench to count the run kept, as the hand does
    assert float(printed["lost_nets_buf_1_footer"]) == 0, output
    post = (run / "post.log").read_text()
    line = re.search(r"^  xb +rail 0\.000 V +worst (\S+) V .*$",
                     post.split("buf_1_footer:")[1], re.M)
    assert line and line.group(0).endswith("kept"), post

    # Predict the peak from VSSV's edge in this run, and compare
    path = run / "buf_1_footer.txt"
    waveforms = retention_gates_post.read_waveforms(
        path, retention_gates_post.SHARED + ["A", "xb", "X"])
    time = waveforms["time"]
    slope = steepest_rise(time, waveforms["vssv"], *HOLD_EDGE)
    predicted = COUPLING * slope * ON_RESISTANCE
    measured = float(line.group(1))
    print(f"VSSV rises at up to {slope:.3g} V/s; xb peak by hand {predicted * 1e3:.2f} mV, "
          f"in the bench {measured * 1e3:.2f} mV")
    assert predicted / 2 <= measured <= predicted * 2

    # Expect the steady level near KAGND at the end of sleep
    settled = [value for moment, value in zip(time, waveforms["xb"])
               if SLEEP_END_SAMPLE - 1e-6 <= moment <= SLEEP_END_SAMPLE]
    assert settled, "no sample of xb in the last microsecond of sleep"
    print(f"xb in the last microsecond of sleep: at most {max(map(abs, settled)):.3g} V")
    assert max(map(abs, settled)) <= STEADY_BOUND
