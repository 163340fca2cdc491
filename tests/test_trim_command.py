# ------------------------------------------------------------------------------
# test_trim_command.py
# jonmatchsizer trim: arguments, search, and the sweep of all codes
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jonmatchsizer import spice, trim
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

def fake(margins, target=184.5):
    visits = []

    def measure(code):
        visits.append(code)
        return target, {"se_ps": 800.0 + 50.0 * code, "miss_mv": margins[code],
                        "match_mv": 500.0}
    return measure, visits


@pytest.mark.parametrize("first", range(9))
def test_search_finds_the_least_code_that_meets(first):
    margins = [200.0 + 200.0 * (code - first) for code in range(8)]
    measure, visits = fake(margins)
    lines = []
    code, visited = trim.search(measure, progress=lines.append)
    assert code == figures.chosen_code(margins, 184.5) == first
    assert len(visits) == len(set(visits)) <= 4
    assert len(lines) == len(visits)
    assert sorted(visited) == sorted(visits)


def test_search_prints_every_code_it_visits():
    measure, visits = fake([50.0, 150.0, 250.0, 350.0, 450.0, 550.0, 650.0, 750.0])
    lines = []
    trim.search(measure, progress=lines.append)
    for code, line in zip(visits, lines):
        assert f"code {code}: SE {800.0 + 50.0 * code:.1f} ps" in line


# ------------------------------------------------------------------------------
# Against a sweep of all codes, on the sized netlists
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """Every code at ss, one run each, and the command's own search."""
    folder = tmp_path_factory.mktemp("trim")
    netlists = folder / "netlist"
    from jonmatchsizer import netlist
    netlist.write("sky130", netlists)
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        results = list(pool.map(
            lambda code: trim.evaluate("sky130", CORNER, netlists, folder / "sweep", code),
            range(figures.CODES)))
    target = results[0][0]
    table = {code: entry for code, (_, entry) in enumerate(results)}
    lines = []
    code, visited = trim.run("sky130", CORNER, progress=lines.append)
    return {"target": target, "table": table, "code": code, "visited": visited,
            "lines": lines}


def test_search_agrees_with_the_sweep(sweep):
    margins = [figures.margin(sweep["table"][code]) for code in range(figures.CODES)]
    assert sweep["code"] == figures.chosen_code(margins, sweep["target"])
    assert 0 <= sweep["code"] <= 7
    assert len(sweep["visited"]) < figures.CODES
    for code, entry in sweep["visited"].items():
        assert entry["se_ps"] == pytest.approx(sweep["table"][code]["se_ps"], abs=0.01)


def test_search_prints_a_line_per_run(sweep):
    runs = [line for line in sweep["lines"] if line.strip().startswith("code ")]
    assert len(runs) == len(sweep["visited"])


def test_one_load_unit_against_the_hand_calculation(sweep):
    # One unit's gate capacitance times the swing from VDD to the sense's trip
    # point, over the one-miss stack current, both from the committed device
    # data and figures at ss
    table = json.loads(SIZES.read_text())
    data = equations.Corner.from_table(1.6, table["device_data"][CORNER])
    unit = table[segen.DRIVER]["unit_cap"]
    compare = table["cam_bit"]["compare_search"]["w"]
    capacitance = data.nmos.cgate * unit["w"] * unit["l"] / 0.15
    swing = data.vdd - table["figures"]["ngspice"]["v_trip"]
    current = data.nmos.idsat * compare * data.nmos.stack
    hand = capacitance * swing / current
    simulated = (sweep["table"][1]["se_ps"] - sweep["table"][0]["se_ps"]) * 1e-12
    assert simulated == pytest.approx(hand, rel=0.3)
