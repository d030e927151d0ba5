# Retention post script tests

import fcntl
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "retention_post.py"
CASES = ROOT / "tests" / "cases" / "retention"

# Match the synthetic waveforms, drawn at 1.8 V
VDD = "1.8"

# Load the script as a module
spec = importlib.util.spec_from_file_location("retention_post", SCRIPT)
retention_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(retention_post)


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


def judge_case(case, stored=1):
    path = CASES / f"{case}.txt"
    return retention_post.judge_run(retention_post.read_waveforms(path), float(VDD), stored,
                                    path)


def net(nets, name):
    return next(entry for entry in nets if entry["net"] == name)


# Count lost nets
def test_kept_run_loses_no_net(tmp_path):
    assert figures(run_post(tmp_path, ["kept:1"], {"kept": "kept"}))["lost_nets"] == 0


@pytest.mark.parametrize("case, name", [("band_outside", "s1"), ("band_outside_high", "m1")],
                         ids=["low-rail", "high-rail"])
def test_net_just_past_the_band_counts(tmp_path, case, name):
    result = run_post(tmp_path, [f"{case}:1"], {case: case})
    assert figures(result)["lost_nets"] == 1
    assert re.search(rf"^  {name} .*left its rail by 0\.1801 V", result.stdout, re.M)


def test_net_just_inside_the_band_does_not_count(tmp_path):
    result = run_post(tmp_path, ["band_inside:1"], {"band_inside": "band_inside"})
    assert figures(result)["lost_nets"] == 0
    assert net(judge_case("band_inside"), "s1")["deviation"] == pytest.approx(0.1799)


def test_net_that_comes_back_at_the_other_value_counts(tmp_path):
    result = run_post(tmp_path, ["came_back:1"], {"came_back": "came_back_other"})
    assert figures(result)["lost_nets"] == 1
    assert re.search(r"^  s2 .*came back at 0\.000 V, was 1\.800 V", result.stdout, re.M)


def test_net_between_levels_before_sleep_counts(tmp_path):
    result = run_post(tmp_path, ["between:1"], {"between": "between_before"})
    assert figures(result)["lost_nets"] == 1
    assert re.search(r"^  m2 .*at 0\.900 V before sleep", result.stdout, re.M)


def test_run_that_holds_the_other_value_counts_its_state_nets(tmp_path):
    # The file stores 1; judged as a run that stores 0, Q, s1 and s2 are wrong throughout
    result = run_post(tmp_path, ["kept:0"], {"kept": "kept"})
    assert figures(result)["lost_nets"] == 3
    lost = re.findall(r"^  (\w+) .*before sleep, not", result.stdout, re.M)
    assert sorted(lost) == ["Q", "s1", "s2"]


def test_lost_nets_add_up_over_runs(tmp_path):
    result = run_post(tmp_path, ["first:1", "second:1", "third:1"],
                      {"first": "band_outside", "second": "kept", "third": "came_back_other"})
    printed = figures(result)
    assert printed["lost_nets"] == 2
    assert (printed["lost_nets_first"], printed["lost_nets_second"],
            printed["lost_nets_third"]) == (1, 0, 1)


def test_band_follows_the_supply():
    # Scale the waveforms to 1.6 V; the band is then 0.16 V
    waveforms = retention_post.read_waveforms(CASES / "kept.txt")
    for name in retention_post.COLUMNS[1:]:
        waveforms[name] = [value * 1.6 / 1.8 for value in waveforms[name]]
    middle = waveforms["time"].index(6e-6)
    for volts, lost in ((0.1601, True), (0.1599, False)):
        waveforms["s1"][middle] = volts
        nets = retention_post.judge_run(waveforms, 1.6, 1, Path("scaled"))
        assert bool(net(nets, "s1")["reasons"]) is lost


# Judge each limit 1 ps or 0.1 mV inside and past it, with the cases of generate_limits.py
@pytest.mark.parametrize("case", ["wake_just_long", "rails_inside", "settle_just_before",
                                  "before_present"],
                         ids=["wake-up", "virtual-rails", "settle", "before-sleep"])
def test_run_just_inside_a_limit_is_judged_and_kept(tmp_path, case):
    result = run_post(tmp_path, ["run:1"], {"run": case})
    assert figures(result)["lost_nets"] == 0


@pytest.mark.parametrize("case, message", [
    ("wake_just_short", r"ends 49\.999 ns after SLEEP falls, before wake-up is judged at 50 ns"),
    ("vddv_outside", r"rails were not collapsed .*\(VDDV 0\.1801 V, VSSV 1\.6201 V\)"),
    ("vssv_outside", r"rails were not collapsed .*\(VDDV 0\.1799 V, VSSV 1\.6199 V\)"),
    ("before_missing", r"no sample 1 ns before SLEEP rises"),
], ids=["wake-up", "vddv", "vssv", "before-sleep"])
def test_run_just_past_a_limit_cannot_be_judged(tmp_path, case, message):
    result = run_post(tmp_path, ["run:1"], {"run": case})
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert "lost_nets" not in result.stdout


def test_net_out_of_its_band_just_before_the_settle_time_is_not_judged():
    # Q is 0.3 V high 1 ps before the sleep window opens and low from its first sample
    q = net(judge_case("settle_just_before"), "Q")
    assert q["deviation"] == 0
    assert not q["reasons"]


def test_net_out_of_its_band_just_after_the_settle_time_counts(tmp_path):
    result = run_post(tmp_path, ["run:1"], {"run": "settle_just_after"})
    assert figures(result)["lost_nets"] == 1
    assert re.search(r"^  Q .*left its rail by 0\.3000 V at 0\.0156 us", result.stdout, re.M)


def test_level_before_sleep_is_read_from_the_sample_just_present():
    # The only sample ahead of SLEEP's rise is 1 ps earlier than BEFORE asks
    q = net(judge_case("before_present"), "Q")
    assert q["before"] == pytest.approx(1.8)
    assert not q["reasons"]


# Pick the worst excursion and the worst net
@pytest.mark.parametrize("case, moment", [("peak_early", 3e-6), ("peak_late", 6e-6)],
                         ids=["larger-first", "larger-last"])
def test_worst_excursion_of_a_net_is_found_in_either_order(case, moment):
    worst = net(judge_case(case), "s1")
    assert worst["deviation"] == pytest.approx(0.15)
    assert worst["at"] == moment


@pytest.mark.parametrize("case, name, deviation", [("worst_m1", "m1", 0.15),
                                                   ("worst_s1", "s1", 0.16)],
                         ids=["worst-later", "worst-earlier"])
def test_worst_net_is_picked_in_either_order(case, name, deviation):
    run, worst = retention_post.worst_net([(case, judge_case(case))])
    assert (run, worst["net"]) == (case, name)
    assert worst["deviation"] == pytest.approx(deviation)


@pytest.mark.parametrize("order", [["worst_m1", "worst_s1"], ["worst_s1", "worst_m1"]],
                         ids=["worse-run-last", "worse-run-first"])
def test_worst_net_over_runs_is_picked_in_either_order(tmp_path, order):
    result = run_post(tmp_path, [f"{case}:1" for case in order],
                      {case: case for case in order})
    assert figures(result)["lost_nets"] == 0
    assert "worst net: s1 in worst_s1, 0.1600 V" in result.stdout


# Fail on what cannot be judged
@pytest.mark.parametrize("case, message", [
    (None, "missing"),
    ("empty", "empty"),
    ("garbled", r"run\.txt:10: not a number"),
    ("not_finite", r"run\.txt:20: a value is not finite"),
    ("truncated_row", r"run\.txt:26: 4 fields, expected 14"),
    ("truncated_sleep", "SLEEP never falls"),
    ("truncated_wake", "before wake-up is judged"),
    ("unparsed", r"run\.txt:13: 6 fields"),
    ("header", "header"),
    ("rails_not_held", "rails were not collapsed"),
], ids=["missing", "empty", "garbled", "not-finite", "truncated-row", "truncated-in-sleep",
        "truncated-at-wake", "unparsed-line", "header", "rails-not-held"])
def test_input_that_cannot_be_judged_fails(tmp_path, case, message):
    result = run_post(tmp_path, ["run:1"], {"run": case} if case else {})
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert "lost_nets" not in result.stdout


def test_one_missing_run_of_several_fails(tmp_path):
    result = run_post(tmp_path, ["first:1", "second:1"], {"first": "kept"})
    assert result.returncode == 1
    assert re.search(r"second\.txt: missing", result.stderr)
    assert "lost_nets" not in result.stdout


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_VDD": "-1.8"}, "not a positive voltage"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
], ids=["no-vdd", "vdd-not-a-number", "vdd-negative", "no-folder"])
def test_missing_environment_fails(tmp_path, environment, message):
    result = run_post(tmp_path, ["kept:1"], {"kept": "kept"}, environment)
    assert result.returncode == 1
    assert message in result.stderr
    assert "lost_nets" not in result.stdout


@pytest.mark.parametrize("arguments", [[], ["kept"], ["kept:2"], ["kept:1", "kept:0"],
                                       ["--help"]],
                         ids=["none", "no-value", "bad-value", "twice", "option"])
def test_malformed_arguments_fail(tmp_path, arguments):
    result = run_post(tmp_path, arguments, {"kept": "kept"})
    assert result.returncode == 2
    assert "usage" in result.stderr
    assert "lost_nets" not in result.stdout


# Show the two illegal clock phases losing the state (design review finding 2)
ILLEGAL_LEADS = [0, 100, 200, 300, 500, 1000]

# Name the message of a signoff run that finds its output folder in use
BUSY = "another run is using"


def simulate_illegal(corner, out):
    """Command and output of signoff sim on the illegal clock phases, written into out.

    A signoff run that finds another run using out fails the test with a plain statement.
    """
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not on PATH")
    command = ["signoff", "sim", "signoff/zpg.toml", "retention_illegal", "--corner", corner,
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


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_illegal_clock_phases_lose_the_state(corner, tmp_path):
    """Runs signoff sim on the illegal clock phases, and expects lost nets.

    signoff writes into a folder of the test's own (--out), so another signoff run in the
    project tree does not block it. Should signoff still find another run using that
    folder, the test fails, says that it needs the folder to itself and shows what
    signoff printed; it does not wait and retry.
    """
    command, code, output = simulate_illegal(corner, tmp_path / "signoff")
    match = re.search(rf"^retention_illegal {corner}: (.+)$", output, re.M)
    printed = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", match.group(1))) if match else {}
    if "lost_nets" not in printed:
        pytest.fail(f"{' '.join(command)} printed no figures (exit {code}):\n"
                    f"{output[-3000:]}")

    # Expect the clock that is high at wake-up to lose nets
    assert float(printed["lost_nets_clock_high_at_wake"]) > 0, output

    # Expect some clock edge at SLEEP's rise to lose nets
    edges = [float(printed[f"lost_nets_edge_at_sleep_{lead}ps"]) for lead in ILLEGAL_LEADS]
    assert max(edges) > 0, output


def test_output_folder_in_use_fails_with_a_plain_statement(tmp_path):
    # Hold the folder's lock as a running signoff does
    out = tmp_path / "signoff"
    out.mkdir()
    with open(out / ".signoff", "w") as mark:
        fcntl.flock(mark, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(pytest.fail.Exception) as failure:
            simulate_illegal("tt", out)
    message = str(failure.value)
    print(message)
    assert f"needs its signoff output folder {out} to itself" in message
    assert f"signoff printed: SIGNOFF ERROR: {BUSY} " in message
