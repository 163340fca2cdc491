# ------------------------------------------------------------------------------
# test_targets.py
# Per-corner margin sigmas, trim codes and their deck table
# ------------------------------------------------------------------------------

import copy
import json
import subprocess
import sys
import tomllib

import pytest

from jonmatchsizer import kits, netlist, sizes, targets

LIMITS = sizes.ROOT / "signoff" / "cam16x10_sky130.limits.toml"
LABEL  = "sizes/sky130.json"


def run_text(corner, samples=20, bench="trim"):
    return (f"signoff sim signoff/cam16x10_sky130.toml {bench} --samples {samples} "
            f"--corner {corner}, on a day")


def table():
    return {
        "margin": {"corners": {corner: {"sigma_mv": sigma, "code": code, "run": run_text(corner)}
                               for corner, sigma, code in (("tt", 20.0, 2), ("ss", 41.5, 1),
                                                            ("ff", 47.0, 4))}},
        "trim": {"tt": 2, "ss": 1, "ff": 4},
    }


def refused(function, data, *words):
    with pytest.raises(sizes.SizesError) as error:
        function(data, "sky130", LABEL)
    message = str(error.value)
    assert "\n" not in message and message.startswith(f"{LABEL}: ")
    for word in words:
        assert word in message
    return message


# ------------------------------------------------------------------------------
# Corner numbers
# ------------------------------------------------------------------------------

def test_kit_corners_carry_the_locked_corner_id():
    limits = tomllib.loads(LIMITS.read_text())
    locked = {corner["name"]: corner["params"]["corner_id"] for corner in limits["corner"]}
    assert {name: corner.number for name, corner in kits.load("sky130").CORNERS.items()} == locked


# ------------------------------------------------------------------------------
# Sigmas
# ------------------------------------------------------------------------------

def test_targets_are_the_floor_and_three_sigmas():
    found = targets.sigmas(table(), "sky130", LABEL)
    assert found["ss"].target_mv == pytest.approx(60.0 + 3 * 41.5)
    assert found["ff"].target_mv == pytest.approx(201.0)
    assert (found["tt"].code, found["ss"].code, found["ff"].code) == (2, 1, 4)


def test_twenty_samples_are_enough():
    data = table()
    data["margin"]["corners"]["ss"]["run"] = run_text("ss", 20)
    assert targets.sigmas(data, "sky130", LABEL)["ss"].sigma_mv == 41.5


@pytest.mark.parametrize("change, words", [
    (lambda corners: corners.pop("ff"), ["margin.corners.ff is missing"]),
    (lambda corners: corners.update(fs=corners["tt"]), ["margin.corners.fs", "not a corner"]),
    (lambda corners: corners["ss"].pop("run"), ["margin.corners.ss", "no Monte Carlo run"]),
    (lambda corners: corners["ss"].update(run=run_text("ss", 19)), ["19 samples", "under 20"]),
    (lambda corners: corners["ss"].update(run=run_text("ss", 20, "row")), ["trim bench"]),
    (lambda corners: corners["ss"].update(run="area estimate, --samples 20 --corner ss"),
     ["trim bench"]),
    (lambda corners: corners["ss"].update(run=run_text("tt")), ["made at tt, not at ss"]),
    (lambda corners: corners["ss"].update(sigma_mv=0.0), ["sigma_mv = 0.0"]),
    (lambda corners: corners["ss"].update(sigma_mv="41.5"), ["sigma_mv = \"41.5\""]),
    (lambda corners: corners["ss"].pop("sigma_mv"), ["sigma_mv = null"]),
    (lambda corners: corners["ss"].pop("code"), ["margin.corners.ss.code is missing"]),
    (lambda corners: corners["ss"].update(code=8), ["code = 8", "not a trim code"]),
    (lambda corners: corners["ss"].update(code=-1), ["code = -1"]),
    (lambda corners: corners["ss"].update(code=True), ["code = true"]),
    (lambda corners: corners.update(ss="41.5"), ["margin.corners.ss is not a JSON object"]),
])
def test_a_bad_sigma_entry_is_refused_with_one_line(change, words):
    data = table()
    change(data["margin"]["corners"])
    refused(targets.sigmas, data, *words)


@pytest.mark.parametrize("margin, words", [
    ({}, ["margin.corners is missing"]),
    ({"corners": []}, ["margin.corners is not a JSON object"]),
    ({"sigma_mv": 41.5, "sigma_run": run_text("ss")}, ["margin.corners is missing"]),
])
def test_a_missing_or_garbled_sigma_table_is_refused(margin, words):
    data = table()
    data["margin"] = margin
    refused(targets.sigmas, data, *words)


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def test_codes_follow_the_corners():
    assert targets.codes(table(), "sky130", LABEL) == {"tt": 2, "ss": 1, "ff": 4}


@pytest.mark.parametrize("change, words", [
    (lambda codes: codes.pop("tt"), ["trim.tt is missing"]),
    (lambda codes: codes.update(sf=3), ["trim.sf", "not a corner"]),
    (lambda codes: codes.update(ss=8), ["trim.ss = 8"]),
    (lambda codes: codes.update(ss=1.0), ["trim.ss = 1.0"]),
    (lambda codes: codes.update(ss="1"), ["trim.ss = \"1\""]),
])
def test_a_bad_code_entry_is_refused_with_one_line(change, words):
    data = table()
    change(data["trim"])
    refused(targets.codes, data, *words)


def test_a_missing_code_table_is_refused():
    data = table()
    del data["trim"]
    refused(targets.codes, data, "trim is missing")


# ------------------------------------------------------------------------------
# Deck table
# ------------------------------------------------------------------------------

def test_deck_table_picks_by_corner_id_and_refuses_others():
    text = targets.by_corner("sky130", {"tt": 2, "ss": 1, "ff": 4}, -1)
    assert text == "{corner_id == 0 ? 2 : corner_id == 1 ? 1 : corner_id == 2 ? 4 : -1}"


def test_netlist_writes_both_tables(tmp_path):
    path = sizes.default_path("sky130")
    data = json.loads(path.read_text())
    found = targets.sigmas(data, "sky130", LABEL)
    netlist.write("sky130", tmp_path, path)
    lines = (tmp_path / netlist.ROW_PARAMETERS).read_text().splitlines()
    code = [line for line in lines if line.startswith(".param row_code")]
    target = [line for line in lines if line.startswith(".param row_target")]
    assert code == [".param row_code       = "
                    + targets.by_corner("sky130", targets.codes(data, "sky130", LABEL), -1)]
    assert target == [".param row_target     = " + targets.by_corner(
        "sky130", {corner: sigma.target_mv * 1e-3 for corner, sigma in found.items()}, -1)]


@pytest.mark.parametrize("change, words", [
    (lambda data: data["trim"].pop("ss"), "trim.ss is missing"),
    (lambda data: data["margin"]["corners"]["ff"].pop("run"), "margin.corners.ff"),
])
def test_netlist_command_refuses_an_incomplete_table(tmp_path, change, words):
    data = json.loads(sizes.default_path("sky130").read_text())
    change(data)
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, "-m", "jonmatchsizer.cli", "netlist", "--kit",
                             "sky130", "--sizes", str(path), "--out", str(tmp_path / "out")],
                            cwd=sizes.ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0]
