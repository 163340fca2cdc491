# ------------------------------------------------------------------------------
# test_trim_command.py
# jonmatchsizer trim: arguments, search, and the sweep of all codes
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jonmatchsizer import sizes, spice, trim
from jonmatchsizer.measure import trim as figures
from jonmatchsizer.netlist import segen
from jonmatchsizer.sizing import equations

ROOT   = Path(__file__).resolve().parents[1]
SIZES  = ROOT / "sizes" / "sky130.json"
CORNER = "ss"


def command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "jonmatchsizer.cli", "trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, words", [
    (["--kit", "nokit", "--corner", "ss"], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--corner", "fs"], "unknown corner 'fs'"),
    (["--kit", "sky130", "--corner", "ss", "--sizes", "tests/cases/none.json"],
     "file not found"),
])
def test_bad_arguments_end_with_one_line_and_status_2(arguments, words):
    result = command(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0]


def test_missing_ngspice_ends_with_status_2(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = command("--kit", "sky130", "--corner", "ss", env=environment)
    assert result.returncode == 2
    assert result.stderr.strip() == "jonmatchsizer: ngspice not found on PATH"


# ------------------------------------------------------------------------------
# Search over the codes
# ------------------------------------------------------------------------------

def fake(passes, target=184.5, limit=1600.0, lows=None):
    visits = []
    lows = lows or [1200.0 + 50.0 * code for code in range(8)]

    def measure(code):
        visits.append(code)
        return target, limit, {"se_ps": 800.0 + 50.0 * code, "low_ps": lows[code],
                               "low_limit_ps": limit, "pass": float(passes[code])}
    return measure, visits


@pytest.mark.parametrize("first", range(9))
def test_search_finds_the_least_code_that_meets(first):
    passes = [code >= first for code in range(8)]
    measure, visits = fake(passes)
    lines = []
    code, visited = trim.search(measure, progress=lines.append)
    assert code == figures.chosen_code(passes) == first
    assert len(visits) == len(set(visits)) <= 4
    assert len(lines) == len(visits)
    assert sorted(visited) == sorted(visits)


def test_search_prints_every_code_it_visits():
    measure, visits = fake([code >= 3 for code in range(8)])
    lines = []
    trim.search(measure, progress=lines.append)
    for code, line in zip(visits, lines):
        assert f"code {code}: SE {800.0 + 50.0 * code:.1f} ps" in line


# ------------------------------------------------------------------------------
# Low phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, accepted", [(1600.0, True), (1600.1, False)])
def test_a_code_just_past_the_low_phase_is_refused(low, accepted):
    lows = [1200.0 + 50.0 * code for code in range(8)]
    lows[3] = low
    measure, _ = fake([code >= 3 for code in range(8)], lows=lows)
    code, visited = trim.search(measure, progress=lambda line: None)
    assert code == 3
    if accepted:
        assert trim.accept(code, visited, "ss", 184.5) == 3
    else:
        with pytest.raises(figures.TrimError) as error:
            trim.accept(code, visited, "ss", 184.5)
        assert "does not fit the low phase" in str(error.value)
        assert "1600.1 ps" in str(error.value)


def test_no_code_reaching_the_target_is_refused():
    measure, _ = fake([False] * 8)
    code, visited = trim.search(measure, progress=lambda line: None)
    with pytest.raises(figures.TrimError) as error:
        trim.accept(code, visited, "ss", 184.5)
    assert "no code reaches the 184.5 mV margin target at ss" == str(error.value)


# ------------------------------------------------------------------------------
# Stored code
# ------------------------------------------------------------------------------

def test_store_writes_the_corner_and_keeps_the_rest(tmp_path):
    path = tmp_path / "sky130.json"
    path.write_text(SIZES.read_text())
    before = json.loads(path.read_text())
    code = (before["trim"]["ff"] + 1) % figures.CODES
    trim.store("sky130", "ff", code, path)
    after = json.loads(path.read_text())
    assert after["trim"] == dict(before["trim"], ff=code)
    assert {key: value for key, value in after.items() if key != "trim"} == \
        {key: value for key, value in before.items() if key != "trim"}


def test_store_refuses_a_table_missing_a_corner(tmp_path):
    path = tmp_path / "sky130.json"
    data = json.loads(SIZES.read_text())
    del data["trim"]["tt"]
    path.write_text(json.dumps(data))
    with pytest.raises(sizes.SizesError) as error:
        trim.store("sky130", "ss", 1, path)
    assert "trim.tt is missing" in str(error.value)
    assert json.loads(path.read_text()) == data


def test_missing_sigma_run_ends_with_status_2(tmp_path):
    path = tmp_path / "sky130.json"
    data = json.loads(SIZES.read_text())
    del data["margin"]["corners"]["ff"]["run"]
    path.write_text(json.dumps(data))
    result = command("--kit", "sky130", "--corner", "ff", "--sizes", str(path))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "margin.corners.ff names no Monte Carlo run" in lines[0]


# ------------------------------------------------------------------------------
# Against a sweep of all codes, on the sized netlists
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep(trim_sweep):
    return trim_sweep


def test_search_agrees_with_the_sweep(sweep):
    decisions = [figures.passes(sweep["table"][code]) for code in range(figures.CODES)]
    assert sweep["code"] == figures.chosen_code(decisions)
    assert 0 <= sweep["code"] <= 7
    assert len(sweep["visited"]) < figures.CODES
    for code, entry in sweep["visited"].items():
        assert entry["se_ps"] == pytest.approx(sweep["table"][code]["se_ps"], abs=0.01)


def test_command_stores_its_code(sweep):
    assert sweep["stored"] == sweep["code"]


def test_search_prints_a_line_per_run(sweep):
    runs = [line for line in sweep["lines"] if line.strip().startswith("code ")]
    assert len(runs) == len(sweep["visited"])


def test_every_sense_resets_before_clk_falls(sweep):
    # finding R19: the row senses are back under a tenth of VDD before the
    # next search at every code
    for code, entry in sweep["table"].items():
        assert figures.reserve(entry) > 0.0, code


def test_one_load_unit_against_the_hand_calculation(sweep):
    # One unit's gate capacitance, with the junctions that its switch and its
    # precharge add to the line and the unit node, times the swing from VDD to
    # the sense's trip point, over the one-miss stack current, from the
    # committed device data and figures at ss
    table = json.loads(SIZES.read_text())
    data = equations.Corner.from_table(1.6, table["device_data"][CORNER])
    driver = table[segen.DRIVER]
    unit = driver["unit_cap"]
    gate = data.nmos.cgate * unit["w"] * unit["l"] / 0.15
    junctions = 2 * data.nmos.cdrain * driver["switch_n"]["w"] \
        + data.pmos.cdrain * (2 * driver["switch_p"]["w"] + driver["unit_pre"]["w"])
    compare = table["cam_bit"]["compare_search"]["w"]
    swing = data.vdd - table["figures"]["ngspice"]["v_trip"]
    current = data.nmos.idsat * compare * data.nmos.stack
    hand = (gate + junctions) * swing / current
    simulated = (sweep["table"][1]["se_ps"] - sweep["table"][0]["se_ps"]) * 1e-12
    assert simulated == pytest.approx(hand, rel=0.3)


# ------------------------------------------------------------------------------
# A deck at a corner with no stored code
# ------------------------------------------------------------------------------

def test_trim_bench_refuses_a_corner_without_a_code(tmp_path):
    from jonmatchsizer import netlist
    netlists = tmp_path / "netlist"
    netlist.write("sky130", netlists)
    text = trim.deck("sky130", CORNER, netlists, 0).replace(".param corner_id=1",
                                                             ".param corner_id=3")
    with pytest.raises(spice.SpiceError) as error:
        spice.run(text, tmp_path / "run", expect=("se_ps_0",))
    assert "status 1" in str(error.value)
    log = (tmp_path / "run" / spice.LOG).read_text()
    assert "no trim code is stored for this corner" in log


@pytest.mark.parametrize("measured, chosen, noted", [(2, 2, False), (2, 1, True), (1, 2, True)])
def test_a_code_away_from_the_sigma_run_is_noted(measured, chosen, noted):
    from jonmatchsizer import targets
    sigma = targets.Sigma(50.0, measured, "signoff sim x trim --samples 20 --corner ss")
    note = trim.sigma_note(sigma, chosen, "ss")
    assert bool(note) == noted
    if noted:
        assert f"measured at code {measured}, not at code {chosen}" in note


# ------------------------------------------------------------------------------
# Schematic run of the bench
# ------------------------------------------------------------------------------

def test_trim_bench_runs_on_the_schematic(schematic_trim, sweep):
    # signoff's --schematic run of the bench stops on subcircuits written
    # twice; this run of the same deck on the project's schematic netlists
    # stands in. Without the wiring SE comes earlier. The schematic's decision
    # is not held, because the code is chosen on the drawn cells.
    entry = schematic_trim["entry"]
    code = schematic_trim["code"]
    assert schematic_trim["target"] == pytest.approx(sweep["target"])
    assert 0.0 < entry["se_ps"] < sweep["table"][code]["se_ps"]
    assert figures.fits(entry, schematic_trim["limit"])
    assert figures.reserve(entry) > 0.0
    assert entry["pass"] in (0.0, 1.0)
