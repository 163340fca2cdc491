# ------------------------------------------------------------------------------
# test_kits.py
# Kit lookup and the unknown-kit error
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from jonmatchsizer import kits

KNOWN_LINE = "unknown kit 'nokit' (known: sky130, ihp-sg13g2)"


@pytest.mark.parametrize("name", kits.KNOWN)
def test_known_kit_loads(name):
    kit = kits.load(name)

    assert kit.NAME == name
    assert kit.BOUNDS.w_min < kit.BOUNDS.w_max
    assert kit.BOUNDS.l_min < kit.BOUNDS.l_max
    assert set(kit.CORNERS) == {"tt", "ss", "ff"}
    assert kit.CORNERS["tt"].vdd == kit.VDD


def test_kit_data():
    sky130 = kits.load("sky130")
    sg13g2 = kits.load("ihp-sg13g2")

    assert (sky130.PDK_FOLDER, sky130.NMOS, sky130.PMOS) == (
        "sky130A", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    assert (sg13g2.PDK_FOLDER, sg13g2.NMOS, sg13g2.PMOS) == (
        "ihp-sg13g2", "sg13_lv_nmos", "sg13_lv_pmos")
    assert sky130.MODEL_LIBRARY == "sky130A/libs.tech/combined/sky130.lib.spice"

    assert [(c.vdd, c.temp) for c in sky130.CORNERS.values()] == [
        (1.80, 25.0), (1.60, 100.0), (1.95, -40.0)]
    assert [(c.vdd, c.temp) for c in sg13g2.CORNERS.values()] == [
        (1.20, 25.0), (1.08, 125.0), (1.32, -40.0)]


def test_unknown_kit_api():
    with pytest.raises(kits.KitError) as error:
        kits.load("nokit")

    assert str(error.value) == KNOWN_LINE


def test_unknown_kit_cli():
    result = subprocess.run(
        [sys.executable, "-m", "jonmatchsizer.cli", "netlist", "--kit", "nokit"],
        capture_output=True, text=True,
    )

    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"jonmatchsizer: {KNOWN_LINE}"]
