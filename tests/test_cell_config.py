# One-cell configuration tests

import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "signoff" / "cell_config.py"

# Load the script as a module
spec = importlib.util.spec_from_file_location("cell_config", SCRIPT)
cell_config = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell_config)


def library():
    with open(ROOT / "signoff" / "zpg.toml", "rb") as handle:
        return tomllib.load(handle)


def written(cell):
    return tomllib.loads(cell_config.cell_config(library(), cell))


def test_inverter_is_judged_with_its_tap():
    config = written("zpg_inv_1")
    print(f"cells judged: {config['library']['cells']}")
    assert config["library"]["cells"] == ["zpg_inv_1", "zpg_tap_1"]
    assert config["name"] == "cell-zpg_inv_1"
    assert config["include"] == library()["include"]
    assert "cell" not in config and "bench" not in config and "fault" not in config


def test_tap_is_judged_alone():
    assert written("zpg_tap_1")["library"]["cells"] == ["zpg_tap_1"]


def test_array_keeps_its_cell_entry_and_bench():
    config = written("zpg_hdr_4")
    assert [entry["name"] for entry in config["cell"]] == ["zpg_hdr_4"]
    assert config["cell"][0]["parasitics"] == "rc"
    assert [bench["name"] for bench in config["bench"]] == ["switch"]


def test_rebuilt_views_are_the_cells_own():
    config = written("zpg_dff_d0q0_1")
    committed = {entry["committed"] for entry in config["rebuilt"]}
    assert committed == {"lef/zpg_dff_d0q0_1.lef", "cells/zpg_dff_d0q0_1/zpg_dff_d0q0_1.spice",
                         "lef/zpg_tap_1.lef", "cells/zpg_tap_1/zpg_tap_1.spice"}


def test_unknown_cell_fails_with_the_list():
    with pytest.raises(cell_config.ConfigError, match="unknown cell nokit_inv_1; the cells are: "
                                                      "zpg_inv_1 zpg_tap_1"):
        cell_config.cell_config(library(), "nokit_inv_1")


@pytest.mark.parametrize("key", ["include", "library"])
def test_configuration_without_a_key_fails(key):
    config = library()
    del config[key]
    with pytest.raises(cell_config.ConfigError, match=f"has no {key}"):
        cell_config.cell_config(config, "zpg_inv_1")


def test_strings_are_quoted_for_toml():
    text = 'a "b" c'
    assert tomllib.loads("x = " + cell_config.quoted(text))["x"] == text


def test_command_line_writes_the_file(tmp_path):
    out = tmp_path / "cell" / "zpg_inv_1.toml"
    result = subprocess.run([sys.executable, str(SCRIPT), "zpg_inv_1", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert tomllib.loads(out.read_text())["library"]["cells"] == ["zpg_inv_1", "zpg_tap_1"]


def test_command_line_of_unknown_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "nokit_inv_1", str(tmp_path / "x.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown cell nokit_inv_1" in result.stderr
    assert not (tmp_path / "x.toml").exists()
