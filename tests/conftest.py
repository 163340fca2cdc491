# ------------------------------------------------------------------------------
# conftest.py
# Long runs that several test files share, started together
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jonmatchsizer import kits, netlist, spice, targets, trim
from jonmatchsizer.measure import trim as figures
from jonmatchsizer.sizing import drawn, equations, refine, size, word

ROOT  = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "sky130.json"
TRIM_CORNER = "ss"


def _word_points(folder):
    """The committed sizes on the drawn and extracted row at ss, once with the
    offsets bisected and once at -40 C without, run side by side."""
    table = json.loads(SIZES.read_text())
    corner = equations.Corner.from_table(kits.load("sky130").CORNERS[size.CORNER].vdd,
                                         table["device_data"][size.CORNER], size.CORNER)
    se_delay = table["clock"]["se_delay_ns"] * 1e-9
    target = targets.sigmas(table, "sky130", "sizes/sky130.json")[size.CORNER].target_mv * 1e-3
    points = {"ss": dict(temp=None, bisect=True), "ss_cold": dict(temp=-40.0, bisect=False)}

    def run(label):
        return label, refine.final_run("sky130", size.CORNER, corner, table, se_delay, target,
                                       folder / label, **points[label])
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        results = dict(pool.map(run, points))
    return {"table": table, "corner": corner, "target": target, **results}


def _trim(folder):
    """The trim command at ss on a copy of the sizes file, then every code on the
    cells that it drew and extracted, one run each."""
    copy = folder / "sky130.json"
    shutil.copy(SIZES, copy)
    lines = []
    code, visited = trim.run("sky130", TRIM_CORNER, copy, progress=lines.append)
    work = ROOT / "build" / "sky130" / "trim" / TRIM_CORNER
    netlists = work / "netlist"
    extracted = {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in trim.DRAWN}
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        results = list(pool.map(
            lambda value: trim.evaluate("sky130", TRIM_CORNER, netlists, folder / "sweep", value,
                                        extracted), range(figures.CODES)))
    return {"target": results[0][0], "code": code, "visited": visited, "lines": lines,
            "table": {value: entry for value, (_, _, entry) in enumerate(results)},
            "stored": json.loads(copy.read_text())["trim"][TRIM_CORNER]}


LONG_FIXTURES = ("word_points", "trim_sweep", "schematic_trim", "periphery_runs", "case_runs")
LONG_KEY = pytest.StashKey[bool]()


# Tests that wait for a long run go last, so the others run meanwhile. The
# hook runs after -k and -m have deselected, so a subset starts only its own.
@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    waiting = [item for item in items
               if any(name in item.fixturenames for name in LONG_FIXTURES)]
    config.stash[LONG_KEY] = bool(waiting)
    items[:] = [item for item in items if item not in waiting] + waiting


# The long runs start with the first test, so they overlap the serial tests,
# but only when a collected test needs them.
@pytest.fixture(scope="session", autouse=True)
def start_long_runs(request):
    if request.config.stash.get(LONG_KEY, False):
        request.getfixturevalue("long_runs")


def _schematic_trim(folder):
    """The trim bench on the schematic netlists at ss and its stored code, the
    check that stands in for signoff's schematic run of the bench."""
    netlists = folder / "netlist"
    netlist.write("sky130", netlists, SIZES)
    code = json.loads(SIZES.read_text())["trim"][TRIM_CORNER]
    target, limit, entry = trim.evaluate("sky130", TRIM_CORNER, netlists, folder / "run", code)
    return {"code": code, "target": target, "limit": limit, "entry": entry}


def _signoff_sim(bench, *options):
    """One corner of a periphery bench by signoff, at ss."""
    return subprocess.run(["signoff", "sim", "signoff/cam16x10_sky130.toml", bench, "--samples", "0",
                           "--corner", "ss", *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


def _schematic_bench(folder, bench, cells, expect):
    """A periphery bench at ss on the schematic netlists, through the project's runner."""
    netlists = folder / "netlist"
    netlist.write("sky130", netlists, SIZES)
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    includes = [f'.include "{netlists / name}"' for name in ("row_params.spice", *cells)]
    deck = "\n".join([lines[0], spice.header("sky130", "ss"), *includes, *lines[1:]]) + "\n"
    return spice.run(deck, folder / "run", expect=expect)


WORD_CELLS = ("cam_bit", "cam_vbit", "cam_pbit", "ml_pre", "ml_sense", "perr_gate", "cam_word")


def _word_bench(folder, bench, corner, expect):
    """A review-case bench on the schematic word row."""
    paths = {path.stem: path for path in netlist.write("sky130", folder / "netlist")}
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    includes = "".join(f'.include "{paths[cell]}"\n' for cell in WORD_CELLS)
    deck = f"{title}\n{spice.header('sky130', corner)}{includes}{body}"
    return spice.run(deck, folder, expect=expect)


def _early_sense_enable(folder):
    """The sizing's word deck at ss with SE one trim step early, on schematic rows."""
    table = json.loads(SIZES.read_text())
    vdd = kits.load("sky130").CORNERS["ss"].vdd
    corner = equations.Corner.from_table(vdd, table["device_data"]["ss"], "ss")
    se_delay = table["clock"]["se_delay_ns"] * 1e-9 * (1.0 - word.TRIM_STEP)
    paths = netlist.write("sky130", folder / "netlist")
    target = targets.sigmas(table, "sky130", "sizes/sky130.json")["ss"].target_mv * 1e-3
    text = word.deck(spice.header("sky130", "ss"), paths, vdd, table, corner, se_delay,
                     target, clean=True)
    figures = spice.run(text, folder / "run",
                        expect=("matcha_max", "err_min", "perr_max", "pea_max"))
    return vdd, figures


@pytest.fixture(scope="session")
def long_runs(tmp_path_factory):
    """The long runs, started at once in the background on first use."""
    pool = ThreadPoolExecutor(max_workers=12)
    runs = {"word": pool.submit(_word_points, tmp_path_factory.mktemp("word")),
            "trim": pool.submit(_trim, tmp_path_factory.mktemp("trim")),
            "schematic": pool.submit(_schematic_trim, tmp_path_factory.mktemp("schematic")),
            "par_gen": pool.submit(_signoff_sim, "par_gen", "--schematic"),
            "clk_buf": pool.submit(_signoff_sim, "clk_buf"),
            "sl_drv": pool.submit(_schematic_bench, tmp_path_factory.mktemp("sl_drv"), "sl_drv",
                                  ("sl_drv.spice", "slr_drv.spice"), ("sl_ps",)),
            "err_merge": pool.submit(_schematic_bench, tmp_path_factory.mktemp("err_merge"),
                                     "err_merge", ("perr_gate.spice", "err_merge.spice"),
                                     ("input_ps", "perr_ps", "match_ps", "setup_ps", "hold_mv",
                                      "trip_mv")),
            "early": pool.submit(_early_sense_enable, tmp_path_factory.mktemp("early"))}
    for corner in ("ss", "ff"):
        runs[f"vrst_{corner}"] = pool.submit(
            _word_bench, tmp_path_factory.mktemp(f"vrst_{corner}"), "word_vrst.sp", corner,
            ("parity_left", "pe_share", "match_share"))
        runs[f"share_{corner}"] = pool.submit(
            _word_bench, tmp_path_factory.mktemp(f"share_{corner}"), "err_share.sp", corner,
            ("err_share", "held_share"))
    yield runs
    pool.shutdown(wait=True)


@pytest.fixture(scope="session")
def word_points(long_runs):
    return long_runs["word"].result()


@pytest.fixture(scope="session")
def trim_sweep(long_runs):
    return long_runs["trim"].result()


@pytest.fixture(scope="session")
def schematic_trim(long_runs):
    return long_runs["schematic"].result()


@pytest.fixture(scope="session")
def periphery_runs(long_runs):
    """The periphery benches at ss, each waited for when a test asks for it."""
    return {name: long_runs[name] for name in ("par_gen", "clk_buf", "sl_drv", "err_merge")}


@pytest.fixture(scope="session")
def case_runs(long_runs):
    """The review-case runs on the schematic word row."""
    return {name: run for name, run in long_runs.items()
            if name == "early" or name.startswith(("vrst_", "share_"))}
