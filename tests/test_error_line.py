# ------------------------------------------------------------------------------
# test_error_line.py
# Wiring densities and the error-line wire load
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from jonmatchsizer.sizing import equations, size, word

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = ROOT / "signoff" / "cam16x10_sky130.toml"
EXTRACTED = ROOT / "build" / "extracted"
TOLERANCE = 0.03


@pytest.fixture(scope="module")
def extracted():
    """cam_bit and cam_word extracted from the built layouts by signoff."""
    assert shutil.which("signoff"), "signoff is not on the path"
    for cell in ("cam_bit", "cam_word"):
        assert (ROOT / "build" / "sky130" / "gds" / f"{cell}.gds").is_file(), \
            f"{cell}.gds is not built; run make build first"
    result = subprocess.run(["signoff", "extract", str(CONFIG), "cam_bit", "cam_word"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {cell: EXTRACTED / f"{cell}.spice" for cell in ("cam_bit", "cam_word")}


def net_capacitance(path, nets):
    """Sum of the extracted capacitors on each net in F, and device widths by gate net."""
    lines = Path(path).read_text().splitlines()
    if not lines or "extracted by" not in lines[0]:
        raise ValueError(f"{path}: the first line must name the extraction")
    totals = {net.lower(): 0.0 for net in nets}
    widths = {}
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].upper()
        if name.startswith("C"):
            if len(fields) < 4:
                raise ValueError(f"{path}: short capacitor line '{line}'")
            value = float(fields[3])
            for net in fields[1:3]:
                if net.lower() in totals:
                    totals[net.lower()] += value
        elif name.startswith("X") and len(fields) > 2:
            for field in fields:
                if field.startswith("w="):
                    widths[fields[2].lower()] = float(field[2:])
    empty = [net for net, total in totals.items() if total <= 0.0]
    if empty:
        raise ValueError(f"{path}: no capacitance on {', '.join(empty)}")
    return totals, widths


def check_density(name, constant, extracted):
    assert abs(constant / extracted - 1.0) <= TOLERANCE, (
        f"{name} = {constant:.4g} F, extraction gives {extracted:.4g} F")


def committed():
    table = json.loads((ROOT / "sizes" / "sky130.json").read_text())
    return table, equations.Corner.from_table(1.6, table["device_data"]["ss"])


# ------------------------------------------------------------------------------
# Densities against the extraction
# ------------------------------------------------------------------------------

def test_wiring_constants_follow_the_extraction(extracted):
    totals, _ = net_capacitance(extracted["cam_bit"], ("ML", "SL"))
    check_density("WIRE_ML_PER_CELL", word.WIRE_ML_PER_CELL, totals["ml"])
    check_density("WIRE_SL_PER_CELL", word.WIRE_SL_PER_CELL, totals["sl"])
    assert word.WIRE_COLUMN_PER_UM * word.ROW_PITCH == pytest.approx(word.WIRE_SL_PER_CELL)
    assert word.WIRE_ROW_PER_UM * word.CELL_WIDTH == pytest.approx(word.WIRE_ML_PER_CELL)


def test_row_wiring_follows_the_extraction(extracted):
    # the word testbench puts the drawn row's ML and PL wiring on the schematic rows
    totals, _ = net_capacitance(extracted["cam_word"], ("ML", "PL"))
    table, ss = committed()
    load = word.loads(ss, table)
    check_density("ML of the row", load.c_ml_wire, totals["ml"])
    check_density("WIRE_PL_ROW", load.c_pl_wire, totals["pl"])


def test_extraction_is_at_the_committed_compare_width(extracted):
    # a new compare width redraws the cell, so the constants must follow
    table, _ = committed()
    _, widths = net_capacitance(extracted["cam_bit"], ("ML", "SL"))
    assert widths["sl"] == pytest.approx(table["cam_bit"]["compare_search"]["w"])


@pytest.mark.parametrize("share, passes", [(0.029, True), (0.031, False),
                                           (-0.029, True), (-0.031, False)])
def test_density_check_just_inside_and_past_its_limit(share, passes):
    if passes:
        check_density("wire", 1e-15 * (1.0 + share), 1e-15)
    else:
        with pytest.raises(AssertionError):
            check_density("wire", 1e-15 * (1.0 + share), 1e-15)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        net_capacitance(tmp_path / "cam_bit_extracted.spice", ("ML", "SL"))


@pytest.mark.parametrize("text", [
    "",
    "* cam_bit\nCw1 ML SL 5e-17\n",
    "* cam_bit, extracted by Magic\nCw1 ML SL five\n",
    "* cam_bit, extracted by Magic\nCw1 ML\n",
    "* cam_bit, extracted by Magic\nCw1 BL SL 4e-16\n",
])
def test_garbled_extraction_fails(tmp_path, text):
    path = tmp_path / "cam_bit_extracted.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        net_capacitance(path, ("ML", "SL"))


# ------------------------------------------------------------------------------
# Error-line wire in the loads
# ------------------------------------------------------------------------------

# the longest line of 16 rows runs from the array's edge to the middle and two
# pitches into ctrl, whether it holds 8 rows or 4
@pytest.mark.parametrize("rows_per_line, pitches", [(8, 10), (4, 10)])
def test_error_wire_is_density_times_its_pitches(rows_per_line, pitches):
    table, ss = committed()
    load = word.loads(ss, table, error_rows=rows_per_line)
    assert load.c_err_wire == pytest.approx(word.WIRE_SL_PER_CELL * pitches)


@pytest.mark.parametrize("rows, rows_per_line", [(4, 8), (8, 4)])
def test_line_never_holds_more_rows_than_the_array(rows, rows_per_line):
    table, ss = committed()
    load = word.loads(ss, table, rows=rows, error_rows=rows_per_line)
    assert load.c_err_wire == pytest.approx(word.WIRE_SL_PER_CELL * 6)


def test_error_line_needs_a_row():
    assert word.error_wire(1, rows=2) == pytest.approx(3 * word.ROW_PITCH)
    with pytest.raises(word.WordError):
        word.error_wire(0)


def test_deck_and_hand_model_carry_the_wire():
    table, ss = committed()
    text = word.deck("", [], 1.6, table, ss, 1.0e-9, 0.105, final=True)
    wire = [line.split() for line in text.splitlines() if line.startswith("Cwire")]
    assert len(wire) == 1 and wire[0][1] == "err"
    assert float(wire[0][3]) == pytest.approx(word.WIRE_SL_PER_CELL * 10, rel=1e-3)

    # a shorter line discharges sooner in the hand model
    eight = size.hand_figures(ss, table, 8, 16, error_rows=8)["t_err"]
    four = size.hand_figures(ss, table, 8, 16, error_rows=4)["t_err"]
    assert four < eight
