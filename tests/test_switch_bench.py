# Switch bench hand check

import fcntl
import importlib.util
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import config
from layout import switch

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zpg.toml"
BENCH = "switch"
DECK = Path("benches") / "switch.sp"
FIGURES = ["header_ron_ohm", "footer_ron_ohm", "header_off_na", "footer_off_na"]

# Plant the doubled off current in a copy of the bench
FAULT_PATCH = ROOT / "tests" / "faults" / "switch_off_current_doubled.patch"
FAULT_BENCH = "switch_off_current_doubled"

# Name the message of a signoff run that finds its output folder in use
BUSY = "another run is using"

# Match the bench at tt
VDD = 1.8
ON_VOLTS = 0.05
TEMPERATURE = 25
GMIN = 1e-15
LOOSE_GMIN = 1e-12

# Bound each comparison
WIRING_LOW = 1.0
WIRING_HIGH = 1.4
OFF_FACTOR = 1.1
LINEAR_TOLERANCE = 0.2
GMIN_TOLERANCE = 0.2
WIDE = 10.0

# Map layout devices to kit models
MODELS = {"pfethvt": "sky130_fd_pr__pfet_01v8_hvt", "nfet": "sky130_fd_pr__nfet_01v8"}
ARRAYS = {"header": ("zpg_hdr_4", switch.HEADER), "footer": ("zpg_ftr_4", switch.FOOTER)}
OTHER = {"header": "footer", "footer": "header"}


def slices(cell):
    """SLICES of a cell's layout script."""
    script = ROOT / "cells" / cell / "layout.py"
    spec = importlib.util.spec_from_file_location(f"layout_{cell}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.SLICES


def array(kind):
    """Model, finger width, finger count and total width of an array, as drawn."""
    cell, polarity = ARRAYS[kind]
    finger = round(polarity.diff_y[1] - polarity.diff_y[0], 4)
    count = polarity.fingers * slices(cell)
    return {"model": MODELS[polarity.device], "finger": finger, "count": count,
            "width": finger * count}


def within_factor(value, reference, factor):
    return reference / factor <= value <= reference * factor


def simulate_bench(config, name, out):
    """Figures that signoff sim printed for one bench at tt, or why there are none.

    signoff writes into out, a folder of the test's own (--out), so another signoff run in
    the project tree does not block it. Should signoff still find another run using that
    folder, the tests that read these figures fail, say that they need the folder to
    themselves and show what signoff printed; nothing waits and retries.
    """
    if shutil.which("signoff") is None:
        return {}, "the signoff command is not on PATH"
    command = ["signoff", "sim", str(config), name, "--corner", "tt", "--out", str(out)]
    print(f"running {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    busy = [line for line in output.splitlines() if BUSY in line]
    if busy:
        return {}, (f"this test needs its signoff output folder {out} to itself, but another "
                    f"signoff run is using it; signoff printed: {busy[0]}")
    match = re.search(rf"^{name} tt: (.+)$", output, re.M)
    if not match:
        return {}, (f"{' '.join(command)} printed no figures "
                    f"(exit {result.returncode}):\n{output[-3000:]}")
    figures = {}
    for pair in match.group(1).split(","):
        figure, value = pair.strip().split("=")
        figures[figure] = float(value)
    return figures, output


# Run the bench once
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Figures that the bench printed, or why there are none."""
    return simulate_bench(CONFIG, BENCH, tmp_path_factory.mktemp("switch") / "signoff")


# Run a copy of the bench with the doubled off current once
@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    """Figures of a patched copy of the bench, or why there are none.

    The copy runs as one more bench of a configuration that includes the product's, so
    signoff gives it the same cells, models and options. The product's deck is not touched.
    """
    folder = tmp_path_factory.mktemp("switch_fault")
    if shutil.which("patch") is None:
        return {}, "the patch command is not on PATH"
    if not FAULT_PATCH.is_file():
        return {}, f"{FAULT_PATCH.relative_to(ROOT)} is missing"

    # Apply the fault to a copy of the deck
    copy = folder / DECK
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / DECK, copy)
    result = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch",
                             "-d", str(folder), "-i", str(FAULT_PATCH)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"patched a copy of {DECK}: {result.stdout.strip()}")
    if result.returncode != 0 or copy.read_text() == (ROOT / DECK).read_text():
        return {}, (f"{FAULT_PATCH.name} does not apply to a copy of {DECK} "
                    f"(exit {result.returncode}):\n{result.stdout}{result.stderr}")

    # Add the copy to a configuration that includes the product's
    config = folder / "fault.toml"
    config.write_text(f"include = {json.dumps(CONFIG)}\n\n[[bench]]\n"
                      f"name = {json.dumps(FAULT_BENCH)}\ndeck = {json.dumps(str(copy))}\n")
    return simulate_bench(config, FAULT_BENCH, folder / "signoff")


def bench_figure(bench, name):
    """One bench figure; a missing one fails the test rather than skipping it."""
    figures, output = bench
    if name not in figures:
        pytest.fail(f"no {name} from the switch bench: {output[-3000:]}")
    return figures[name]


def off_current_problem(kind, measured, device):
    """Why an array's off current misses its lone fingers, or None if it is within OFF_FACTOR."""
    print(f"{kind}: bench {measured:.4g} nA, lone fingers {device:.4g} nA, "
          f"ratio {measured / device:.3f}")
    if within_factor(measured, device, OFF_FACTOR):
        return None
    return (f"{kind} off current {measured:.4g} nA is {measured / device:.3f} times the "
            f"{device:.4g} nA of lone fingers, outside a factor of {OFF_FACTOR}")


# Simulate lone devices
def models():
    return config.model_library()


def device_lines(name, model, width, drain, gate, source, body):
    """A lone device with a source on each terminal; the drain source's current is read."""
    lines = [f"X{name} {name}_d {name}_g {name}_s {name}_b {model} W={width} L=0.15 nf=1"]
    for terminal, volts in (("d", drain), ("g", gate), ("s", source), ("b", body)):
        lines.append(f"V{name}_{terminal} {name}_{terminal} 0 {volts}")
    return lines


def run_devices(folder, devices, gmin):
    """Simulate lone devices at tt; return each drain current in A."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Lone switch devices", f".lib {models()} tt", f".temp {TEMPERATURE}",
             f".options gmin={gmin}"]
    for name, settings in devices.items():
        lines += device_lines(name, *settings)
    lines += [".control", "op"]
    lines += [f"let {name} = abs(i(v{name}_d))" for name in devices]
    lines += ["print " + " ".join(devices), ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Run in batch mode on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    currents = {}
    for name in devices:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"ngspice printed no {name}:\n{log[-3000:]}"
        currents[name] = float(match.group(1))
    return currents


def on_device(model):
    """Gate fully on, 50 mV across, body on the source, as in the bench."""
    if "pfet" in model:
        return (model, 1, VDD - ON_VOLTS, 0, VDD, VDD)
    return (model, 1, ON_VOLTS, VDD, 0, 0)


def off_device(model, width):
    """Gate at the off level, VDD across, body on the source, as in the bench."""
    if "pfet" in model:
        return (model, width, 0, VDD, VDD, VDD)
    return (model, width, VDD, 0, 0, 0)


@pytest.fixture(scope="module")
def lone(tmp_path_factory):
    """Currents of the lone devices at tt and gmin=1e-15."""
    devices = {}
    for kind in ARRAYS:
        drawn = array(kind)
        devices[f"{kind}_on"] = on_device(drawn["model"])
        devices[f"{kind}_off"] = off_device(drawn["model"], drawn["finger"])
    return run_devices(tmp_path_factory.mktemp("lone_devices"), devices, GMIN)


def device_ron(lone, kind):
    """Device-only on-resistance of the whole array: ohm um of a 1 um device over the drawn width."""
    ohm_um = ON_VOLTS / lone[f"{kind}_on"]
    return ohm_um / array(kind)["width"]


def device_off_na(lone, kind):
    """Off current of one drawn finger times the finger count, in nA."""
    return lone[f"{kind}_off"] * array(kind)["count"] * 1e9


def test_bench_prints_all_four_figures_at_tt(bench):
    for name in FIGURES:
        assert bench_figure(bench, name) > 0, f"{name} is not positive"


def test_output_folder_in_use_fails_with_a_plain_statement(tmp_path):
    # Hold the folder's lock as a running signoff does
    out = tmp_path / "signoff"
    out.mkdir()
    with open(out / ".signoff", "w") as mark:
        fcntl.flock(mark, fcntl.LOCK_EX | fcntl.LOCK_NB)
        figures, reason = simulate_bench(CONFIG, BENCH, out)
    print(reason)
    assert figures == {}
    assert f"needs its signoff output folder {out} to itself" in reason
    assert f"signoff printed: SIGNOFF ERROR: {BUSY} " in reason


def test_layout_draws_hvt_pfet_header_and_nfet_footer():
    assert array("header")["model"] == "sky130_fd_pr__pfet_01v8_hvt"
    assert array("footer")["model"] == "sky130_fd_pr__nfet_01v8"
    assert array("header")["width"] > 0 and array("footer")["width"] > 0


# The wiring adds series resistance to the devices; it can't take any away, so the
# bench may only lie above the device-only value, by at most 40%
@pytest.mark.parametrize("kind", ["header", "footer"])
def test_on_resistance_is_device_value_plus_wiring(bench, lone, kind):
    measured = bench_figure(bench, f"{kind}_ron_ohm")
    device = device_ron(lone, kind)
    ratio = measured / device
    print(f"{kind}: bench {measured:.4g} ohm, device only {device:.4g} ohm, ratio {ratio:.3f}")
    assert WIRING_LOW <= ratio <= WIRING_HIGH, \
        f"{kind} on-resistance {measured:.4g} ohm is {ratio:.3f} times the device-only {device:.4g} ohm"


@pytest.mark.parametrize("kind", ["header", "footer"])
def test_on_resistance_swapped_with_other_array_fails_the_bound(bench, lone, kind):
    measured = bench_figure(bench, f"{kind}_ron_ohm")
    ratio = measured / device_ron(lone, OTHER[kind])
    print(f"{kind} bench over {OTHER[kind]} device: ratio {ratio:.3f}")
    assert not WIRING_LOW <= ratio <= WIRING_HIGH, \
        f"{kind} on-resistance also fits the {OTHER[kind]} devices (ratio {ratio:.3f})"


# At tt the bench read 0.993 (header) and 0.980 (footer) times the lone fingers, a
# little below them, so no drain junction leakage of the extracted fingers shows. A
# factor of 1.1 either way leaves five times the larger deviation of 2%, and fails a
# doubled or halved figure. The kit's off current per um changes with width from one
# model bin to the next, so the lone device is a finger of the drawn width.
@pytest.mark.parametrize("kind", ["header", "footer"])
def test_off_current_within_factor_1_1_of_lone_fingers(bench, lone, kind):
    measured = bench_figure(bench, f"{kind}_off_na")
    problem = off_current_problem(kind, measured, device_off_na(lone, kind))
    assert problem is None, problem


@pytest.mark.parametrize("scale", [2.0, 0.5], ids=["doubled", "halved"])
@pytest.mark.parametrize("kind", ["header", "footer"])
def test_off_current_scaled_by_two_fails_the_window(bench, lone, kind, scale):
    measured = bench_figure(bench, f"{kind}_off_na") * scale
    assert off_current_problem(kind, measured, device_off_na(lone, kind)) is not None


# Run the same check on a copy of the bench with the fault patch applied
@pytest.mark.parametrize("kind", ["header", "footer"])
def test_off_current_of_the_doubled_bench_fails_the_window(bench, doubled, lone, kind):
    measured = bench_figure(doubled, f"{kind}_off_na")

    # Check that the patched copy ran and printed twice the product's figure
    product = bench_figure(bench, f"{kind}_off_na")
    assert measured / product == pytest.approx(2.0, rel=1e-3), \
        f"the patched bench printed {measured:.4g} nA, the product {product:.4g} nA"
    problem = off_current_problem(kind, measured, device_off_na(lone, kind))
    print(f"caught: {problem}")
    assert problem is not None, f"the doubled {kind} off current passes the check"


# The header array leaks several times the footer array at tt, so a swap shows
@pytest.mark.parametrize("kind", ["header", "footer"])
def test_off_current_swapped_with_other_array_fails_the_window(bench, lone, kind):
    measured = bench_figure(bench, f"{kind}_off_na")
    device = device_off_na(lone, OTHER[kind])
    print(f"{kind} bench over {OTHER[kind]} lone fingers: ratio {measured / device:.3f}")
    assert not within_factor(measured, device, OFF_FACTOR), \
        f"{kind} off current {measured:.4g} nA also fits the {OTHER[kind]} fingers ({device:.4g} nA)"


# At gmin=1e-12 the drain node's gmin carries VDD x 1e-12 S on top of the device
# Listed in signoff/pending: the kit's nfet_01v8 bins make the off current of a
# 10 um device about a third of ten 1 um devices, so this hand value misses
@pytest.mark.xfail(strict=True, reason="off current is not linear in width across the kit's model bins")
def test_ten_um_nfet_off_current_is_linear_at_low_gmin_and_shows_gmin_at_default(tmp_path):
    model = MODELS[switch.FOOTER.device]
    devices = {"narrow": off_device(model, 1), "wide": off_device(model, WIDE)}
    low = run_devices(tmp_path / "gmin_low", devices, GMIN)
    loose = run_devices(tmp_path / "gmin_loose", devices, LOOSE_GMIN)
    hand = WIDE * low["narrow"]
    gmin_current = VDD * LOOSE_GMIN
    added = loose["wide"] - low["wide"]
    print(f"1 um at gmin={GMIN:g}: {low['narrow']:.4g} A; 10 um: {low['wide']:.4g} A; "
          f"hand value 10 x 1 um: {hand:.4g} A")
    print(f"10 um at gmin={LOOSE_GMIN:g}: {loose['wide']:.4g} A; added {added:.4g} A; "
          f"VDD x gmin {gmin_current:.4g} A")

    # Collect both checks, so that one failing does not hide the other
    problems = []
    if abs(low["wide"] / hand - 1) > LINEAR_TOLERANCE:
        problems.append(f"10 um off current {low['wide']:.4g} A at gmin={GMIN:g} is "
                        f"{low['wide'] / hand:.3f} times the hand value {hand:.4g} A")
    if abs(added / gmin_current - 1) > GMIN_TOLERANCE:
        problems.append(f"gmin={LOOSE_GMIN:g} adds {added:.4g} A, not VDD x gmin "
                        f"{gmin_current:.4g} A")
    assert not problems, "; ".join(problems)


def test_ten_one_um_nfet_fingers_leak_ten_times_one_and_gmin_adds_vdd_times_gmin(tmp_path):
    model = MODELS[switch.FOOTER.device]
    devices = {"narrow": off_device(model, 1),
               "fingers": off_device(model, "1 m=10")}
    low = run_devices(tmp_path / "gmin_low", devices, GMIN)
    loose = run_devices(tmp_path / "gmin_loose", devices, LOOSE_GMIN)
    hand = 10 * low["narrow"]
    added = loose["fingers"] - low["fingers"]
    print(f"ten 1 um fingers at gmin={GMIN:g}: {low['fingers']:.4g} A; hand value {hand:.4g} A; "
          f"at gmin={LOOSE_GMIN:g} gmin adds {added:.4g} A")

    # Check the hand value within one model bin, and gmin's share, which m multiplies
    assert abs(low["fingers"] / hand - 1) < LINEAR_TOLERANCE
    assert abs(added / (10 * VDD * LOOSE_GMIN) - 1) < GMIN_TOLERANCE
