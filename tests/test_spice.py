# ------------------------------------------------------------------------------
# test_spice.py
# ngspice runner, parser and device data
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from jonmatchsizer import spice
from jonmatchsizer.sizing import devices

CASES = Path(__file__).parent / "cases"


def rc_deck(ohms=1000.0, expect_level=0.5):
    return f"""* rc step
V1 in 0 pulse(0 1 0 1p 1p 10n 20n)
R1 in out {ohms:g}
C1 out 0 1p
.control
tran 1p 5n
meas tran t50 when v(out)={expect_level:g} cross=1
.endc
.end
"""


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_parser_reads_figures():
    values = spice.figures((CASES / "spice_output.txt").read_text())

    assert values == {
        "idsat_n": 4.76884e-4,
        "v(out)":  1.8,
        "stack_n": 0.6114515,
        "vth_n":   0.6941522,
        "t50":     6.9314e-10,
        "tdelay":  1.21e-10,
        "vmax":    1.812,
        "cgate_n": 1.5e-15,
        "leak_n":  -2e-12,
        "count":   42.0,
    }


def test_parser_takes_no_garbled_line():
    values = spice.figures((CASES / "spice_output.txt").read_text())

    for name in ("vth_p", "cdrain_n", "gain", "noise", "slope", "vbad",
                 "TEMP", "Reference", "No."):
        assert name not in values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_rc_step_time(tmp_path):
    values = spice.run(rc_deck(), tmp_path / "rc", expect=("t50",))

    # 50 % of a step through RC is reached at R C ln 2
    assert values["t50"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.02)
    assert (tmp_path / "rc" / "deck.sp").read_text() == rc_deck()
    assert (tmp_path / "rc" / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=spe"]
    assert "t50" in (tmp_path / "rc" / "deck.log").read_text()


def test_hsa_start_up_file(tmp_path):
    spice.run(rc_deck(), tmp_path, expect=("t50",), hsa=True)

    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=hsa"]


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no t90"):
        spice.run(rc_deck(), tmp_path, expect=("t50", "t90"))


def test_failed_meas_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed!"):
        spice.run(rc_deck(expect_level=1.5), tmp_path)


def test_failed_meas_that_may_fail_is_taken(tmp_path):
    # the deck sets the value that a failed measure leaves
    deck = rc_deck(expect_level=1.5).replace(
        "meas tran t50", "let t50 = 5e-9\nmeas tran t50").replace(
        ".endc", 'echo "late = $&t50"\n.endc')
    assert spice.run(deck, tmp_path, expect=("late",), may_fail=("t50",))["late"] == 5e-9


def test_may_fail_names_only_its_own_measure(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed!"):
        spice.run(rc_deck(expect_level=1.5), tmp_path, may_fail=("t5",))


@pytest.mark.parametrize("element", ["X1 out 0 nosuch", "R2 out 0"])
def test_bad_element_fails(tmp_path, element):
    deck = rc_deck().replace("C1 out 0 1p", f"C1 out 0 1p\n{element}")

    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, expect=("t50",))


def test_exit_status_fails(tmp_path):
    deck = rc_deck().replace(".endc", "quit 3\n.endc")

    with pytest.raises(spice.SpiceError, match="status 3"):
        spice.run(deck, tmp_path, expect=("t50",))


def test_ngspice_absent(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))

    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(rc_deck(), tmp_path / "run")


def test_run_many_keeps_job_order(tmp_path):
    jobs = [(rc_deck(ohms), tmp_path / f"r{ohms:g}", ("t50",)) for ohms in (3000, 1000, 2000)]

    results = spice.run_many(jobs, workers=2)

    assert [round(values["t50"] / 0.693e-9) for values in results] == [3, 1, 2]


def test_run_many_limits(tmp_path):
    jobs = [(rc_deck(), tmp_path / "one", ("t50",))]

    assert len(spice.run_many(jobs, workers=1)) == 1
    with pytest.raises(ValueError):
        spice.run_many(jobs, workers=0)
    with pytest.raises(ValueError):
        spice.run_many(jobs * 2, workers=2)


def test_run_many_raises_after_all_finish(tmp_path):
    jobs = [(rc_deck(), tmp_path / "good", ("t50",)),
            (rc_deck(), tmp_path / "bad", ("t90",)),
            (rc_deck(), tmp_path / "last", ("t50",))]

    with pytest.raises(spice.SpiceError, match="t90"):
        spice.run_many(jobs, workers=3)
    assert (tmp_path / "last" / "deck.log").is_file()


# ------------------------------------------------------------------------------
# Deck header
# ------------------------------------------------------------------------------

def test_header_lines(monkeypatch, tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    assert spice.header("sky130", "ss").splitlines() == [
        f'.lib "{library}" ss', ".temp 100", ".param vdd=1.6", ".param corner_id=1"]
    assert spice.header("sky130", "ff").splitlines()[1:] == [
        ".temp -40", ".param vdd=1.95", ".param corner_id=2"]
    # a crossing keeps the corner's trim code
    assert spice.header("sky130", "ss", temp=-40).splitlines()[1:] == [
        ".temp -40", ".param vdd=1.6", ".param corner_id=1"]


def test_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(spice.SpiceError) as error:
        spice.header("sky130", "tt")
    assert "\n" not in str(error.value)
    assert "sky130.lib.spice" in str(error.value)


def test_header_needs_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(spice.SpiceError, match="sky130.lib.spice: model library not found"):
        spice.header("sky130", "tt")


def test_header_other_kits():
    with pytest.raises(spice.SpiceError, match="SG13G2 models are not wired"):
        spice.header("ihp-sg13g2", "tt")
    with pytest.raises(spice.SpiceError, match="no corner 'sf'"):
        spice.header("sky130", "sf")


# ------------------------------------------------------------------------------
# Device data
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    return devices.device_data("sky130", ["tt"], folder=folder)["tt"]


def test_device_ranges(typical):
    nfet, pfet = typical["nfet"], typical["pfet"]

    assert 300 < nfet["idsat_ua_per_um"] < 900
    assert 0.2 < pfet["idsat_ua_per_um"] / nfet["idsat_ua_per_um"] < 0.6
    for device in (nfet, pfet):
        assert 0.45 < device["stack_ratio"] < 0.75
        assert 0.1 < device["vdsat_v"] < 1.2
        assert 0.5 < device["cgate_ff_per_um"] < 3
        assert 0.2 < device["cdrain_ff_per_um"] < 2

    # The sky130 pfet_01v8 threshold is 0.77 V at L = 0.15 um and near 1 V at
    # long L, above the usual 0.7 V ceiling, so each polarity has its own band.
    assert 0.45 < nfet["vth_v"] < 0.9
    assert 0.55 < pfet["vth_v"] < 1.1


def test_drain_area_reaches_junction(tmp_path):
    drawn = devices._geometry()
    bare = f"w={devices.WIDTH:g} l={devices.LENGTH:g}"
    deck = "\n".join([
        "* drain junction with and without drawn diffusion",
        spice.header("sky130", "tt"),
        "Vd d 0 {vdd/2}",
        f"Xdrawn d 0 0 0 sky130_fd_pr__nfet_01v8 {drawn}",
        f"Xbare  d 0 0 0 sky130_fd_pr__nfet_01v8 {bare}",
        ".control",
        "op",
        "let drawn = @m.xdrawn.msky130_fd_pr__nfet_01v8[capbd]",
        "let bare = @m.xbare.msky130_fd_pr__nfet_01v8[capbd]",
        "print drawn bare",
        ".endc",
        ".end",
        "",
    ])

    values = spice.run(deck, tmp_path, expect=("drawn", "bare"))

    assert "ad=0.29" in drawn and "pd=2.58" in drawn
    assert values["drawn"] > 2 * values["bare"] > 0
