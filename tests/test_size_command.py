# ------------------------------------------------------------------------------
# test_size_command.py
# Limits and bad inputs of jonmatchsizer size
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GOOD = ["--kit", "sky130", "--words", "16", "--bits", "8", "--valid", "--parity"]


@pytest.fixture
def sizes_copy(tmp_path):
    path = tmp_path / "sky130.json"
    shutil.copy(ROOT / "sizes" / "sky130.json", path)
    return path


def size(arguments, sizes_path, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "jonmatchsizer.cli", "size", *arguments, "--sizes", str(sizes_path)],
        capture_output=True, text=True, cwd=ROOT, env=environment or dict(os.environ))


def replace(arguments, flag, value):
    arguments = list(arguments)
    arguments[arguments.index(flag) + 1] = value
    return arguments


def check_refused(result, sizes_path, before, words):
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("jonmatchsizer: ")
    for word in words:
        assert word in lines[0]
    assert sizes_path.read_bytes() == before


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flag, value", [
    ("--words", "1"), ("--words", "65"), ("--bits", "0"), ("--bits", "17")])
def test_value_just_past_a_bound_is_refused(sizes_copy, flag, value):
    before = sizes_copy.read_bytes()
    result = size(replace(GOOD, flag, value), sizes_copy)
    check_refused(result, sizes_copy, before, [flag, value])


def test_unknown_kit_is_refused(sizes_copy):
    before = sizes_copy.read_bytes()
    result = size(replace(GOOD, "--kit", "nokit"), sizes_copy)
    check_refused(result, sizes_copy, before, ["nokit", "sky130", "ihp-sg13g2"])


def test_word_without_its_valid_and_parity_cells_is_refused(sizes_copy):
    before = sizes_copy.read_bytes()
    arguments = [argument for argument in GOOD if argument != "--parity"]
    check_refused(size(arguments, sizes_copy), sizes_copy, before, ["--valid --parity"])


# ------------------------------------------------------------------------------
# Missing or garbled inputs
# ------------------------------------------------------------------------------

def test_garbled_sizes_file_is_refused_and_kept(sizes_copy):
    sizes_copy.write_text('{"kit": "sky130", "cam_bit": ')
    before = sizes_copy.read_bytes()
    check_refused(size(GOOD, sizes_copy), sizes_copy, before, ["sky130.json", "not valid JSON"])


def test_missing_ngspice_is_refused(sizes_copy, tmp_path):
    before = sizes_copy.read_bytes()
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    check_refused(size(GOOD, sizes_copy, environment), sizes_copy, before, ["ngspice"])


def test_missing_model_library_is_refused(sizes_copy, tmp_path):
    before = sizes_copy.read_bytes()
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nopdk"))
    check_refused(size(GOOD, sizes_copy, environment), sizes_copy, before,
                  ["sky130.lib.spice"])


def test_missing_error_line_section_is_refused(sizes_copy):
    data = json.loads(sizes_copy.read_text())
    del data["perr_merge"]["nand_p"]
    sizes_copy.write_text(json.dumps(data))
    before = sizes_copy.read_bytes()
    check_refused(size(GOOD, sizes_copy), sizes_copy, before, ["perr_merge.nand_p is missing"])


# ------------------------------------------------------------------------------
# Margin sigmas and trim codes
# ------------------------------------------------------------------------------

def run_text(corner, samples=20):
    return f"signoff sim signoff/cam16x10_sky130.toml trim --samples {samples} --corner {corner}"


@pytest.mark.parametrize("change, words", [
    (lambda data: data["margin"]["corners"]["ff"].pop("run"),
     ["margin.corners.ff names no Monte Carlo run"]),
    (lambda data: data["margin"]["corners"]["ss"].update(run=run_text("ss", 19)),
     ["19 samples", "under 20"]),
    (lambda data: data["margin"]["corners"]["tt"].update(run="Pelgrom estimate"),
     ["margin.corners.tt.run", "trim bench"]),
    (lambda data: data["margin"]["corners"]["ss"].update(sigma_mv=0.0),
     ["margin.corners.ss.sigma_mv = 0.0"]),
    (lambda data: data["margin"]["corners"].pop("tt"), ["margin.corners.tt is missing"]),
    (lambda data: data["margin"]["corners"].update(fs={}), ["margin.corners.fs"]),
    (lambda data: data["margin"].update(corners="ss"), ["margin.corners is not a JSON object"]),
    (lambda data: data["trim"].update(ss=9), ["trim.ss = 9"]),
    (lambda data: data.pop("trim"), ["trim is missing"]),
])
def test_a_corner_without_its_sigma_run_or_code_is_refused(sizes_copy, change, words):
    data = json.loads(sizes_copy.read_text())
    change(data)
    sizes_copy.write_text(json.dumps(data))
    before = sizes_copy.read_bytes()
    check_refused(size(GOOD, sizes_copy), sizes_copy, before, words)


def test_the_sizing_corner_sigma_sets_the_target(sizes_copy):
    from jonmatchsizer import targets
    data = json.loads(sizes_copy.read_text())
    data["margin"]["corners"]["ss"].update(sigma_mv=40.0, run=run_text("ss"))
    sigma = targets.sigmas(data, "sky130", "sizes/sky130.json")["ss"]
    assert sigma.target_mv == pytest.approx(180.0)


# ------------------------------------------------------------------------------
# Match after a miss in the word deck
# ------------------------------------------------------------------------------

class Point:
    def __init__(self, **figures):
        self.figures = figures


@pytest.mark.parametrize("figures, words", [
    (dict(match2_v=1.6, held2_v=1.6, pe2_v=0.0), ""),
    (dict(match2_v=0.79, held2_v=1.6, pe2_v=0.0), "MATCH of the match after a miss stays low"),
    (dict(match2_v=1.6, held2_v=0.79, pe2_v=0.0), "MATCH_H of the match after a miss reads a miss"),
    (dict(match2_v=1.6, held2_v=1.6, pe2_v=0.81), "PE rises in the match after a miss"),
    (dict(held2_v=1.6, pe2_v=0.0), "MATCH of the match after a miss stays low"),
])
def test_match_after_a_miss_just_past_half_supply(figures, words):
    from jonmatchsizer.sizing import size as command
    assert command.after_miss(Point(**figures), 1.6) == words
