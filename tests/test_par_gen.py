# ------------------------------------------------------------------------------
# test_par_gen.py
# Parity tree sizes, logic, load and hand delay
# ------------------------------------------------------------------------------

import copy
import itertools
import json
import os
import re
import subprocess
import sys

import pytest

from jonmatchsizer import sizes
from jonmatchsizer.netlist import pargen
from jonmatchsizer.sizing import par_gen, word

ROOT   = sizes.ROOT
TABLE  = json.loads((ROOT / "sizes" / "sky130.json").read_text())
DECK   = ROOT / "benches" / "par_gen.sp"
SS_VDD = 1.6


# ------------------------------------------------------------------------------
# Switch-level model of the netlist
# ------------------------------------------------------------------------------

def _conducts(kind, gate):
    return gate if kind == "n" else not gate


def _evaluate(inputs):
    """Settle every node of the device table from the port values."""
    levels = dict(inputs, VDD=True, VSS=False)
    for _ in range(len(pargen.DEVICES)):
        changed = False
        outputs = {row[2] for row in pargen.DEVICES if row[2] not in levels and not row[2].endswith(("_s0", "_s1", "_m"))}
        for node in sorted(outputs):
            value = _drive(node, levels)
            if value is not None:
                levels[node] = value
                changed = True
        if not changed:
            break
    return levels


def _drive(node, levels):
    # search for an on path from node to VDD and to VSS
    def reaches(start, rail, kind, seen):
        if start == rail:
            return True
        for name, device, drain, gate, source, bulk, size in pargen.DEVICES:
            if device != kind or gate not in levels or not _conducts(kind, levels[gate]):
                continue
            for here, there in ((drain, source), (source, drain)):
                if here == start and there not in seen and there not in pargen.PORTS[:-2] \
                        and (there == rail or there.endswith(("_s0", "_s1", "_m"))):
                    if reaches(there, rail, kind, seen | {there}):
                        return True
        return False
    for _, _, drain, gate, _, _, _ in pargen.DEVICES:
        if drain == node and gate not in levels:
            return None
    up = reaches(node, "VDD", "p", {node})
    down = reaches(node, "VSS", "n", {node})
    assert up != down, f"{node} is driven both ways or floats"
    return up


def _ports(search, write, srch):
    values = {f"SD{bit}": bool(search >> bit & 1) for bit in range(pargen.BITS)}
    values.update({f"WD{bit}": bool(write >> bit & 1) for bit in range(pargen.BITS)})
    values["SRCH"] = srch
    return values


def test_netlist_gives_stored_parity_for_every_search_word():
    for value in range(256):
        bits = [value >> bit & 1 for bit in range(8)]
        levels = _evaluate(_ports(value, value ^ 0x01, True))
        assert levels["P"] == bool(word.parity(bits + [1])), value


def test_select_picks_write_word_when_srch_is_low():
    for search, write in itertools.product((0x00, 0x01, 0x5a, 0xff), (0x00, 0x80, 0x3c, 0xfe)):
        bits = [write >> bit & 1 for bit in range(8)]
        levels = _evaluate(_ports(search, write, False))
        assert levels["P"] == bool(word.parity(bits + [1])), (search, write)


# ------------------------------------------------------------------------------
# Sizes and load
# ------------------------------------------------------------------------------

def test_committed_section_is_computed():
    assert TABLE[par_gen.SECTION] == par_gen.section(TABLE)


def test_section_keys_match_netlist():
    assert set(par_gen.section(TABLE)) == set(pargen.size_keys())


def test_widths_clamped_to_kit_bounds():
    assert par_gen._grid(0.41) == pytest.approx(0.42)
    assert par_gen._grid(0.43) == pytest.approx(0.43)
    assert par_gen._grid(20.01) == pytest.approx(20.0)
    assert par_gen._grid(19.99) == pytest.approx(19.99)


def test_deck_load_matches_sizing():
    found = re.search(r"^\.param c_load\s*=\s*([0-9.]+)f", DECK.read_text(), re.MULTILINE)
    assert found, "c_load is not in the deck"
    assert float(found.group(1)) == pytest.approx(par_gen.load(TABLE), abs=0.05)


def test_missing_corner_fails():
    table = copy.deepcopy(TABLE)
    del table["device_data"]["ss"]
    with pytest.raises(par_gen.ParityError, match="device_data.ss"):
        par_gen.section(table)


def test_garbled_gate_capacitance_fails():
    table = copy.deepcopy(TABLE)
    table["device_data"]["ss"]["nfet"]["cgate_ff_per_um"] = "1.4"
    with pytest.raises(par_gen.ParityError, match="nfet.cgate_ff_per_um"):
        par_gen.load(table)


def test_missing_width_fails():
    table = copy.deepcopy(TABLE)
    del table[par_gen.SECTION]["xor2_inv_p"]["w"]
    with pytest.raises(par_gen.ParityError, match="par_gen.xor2_inv_p.w"):
        par_gen.delay(table, SS_VDD)


def test_srch_path_adds_the_select_stage():
    table = copy.deepcopy(TABLE)
    base = par_gen.delay(table, SS_VDD, start="SRCH") - par_gen.delay(table, SS_VDD)
    for kind in ("n", "p"):
        table[par_gen.SECTION][f"select_{kind}"]["w"] = 0.42
    weak = par_gen.delay(table, SS_VDD, start="SRCH") - par_gen.delay(table, SS_VDD)
    assert 0 < base < weak


def test_unknown_start_fails():
    with pytest.raises(par_gen.ParityError, match="no path from WD"):
        par_gen.delay(TABLE, SS_VDD, start="WD")


# ------------------------------------------------------------------------------
# Hand delay against ngspice
# ------------------------------------------------------------------------------

# Runs the bench at ss. The netlists must be built first (make netlist), and
# the schematic stands in until par_gen is drawn; without the netlists the
# run fails and so does the test.
def test_hand_delay_within_30_percent_of_ngspice(periphery_runs):
    result = periphery_runs["par_gen"].result()
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = re.search(r"par_gen ss:.*?\bparity_ps=([0-9.]+)", result.stdout)
    assert found, result.stdout[-2000:]
    measured = float(found.group(1)) * 1e-12
    hand = par_gen.delay(TABLE, SS_VDD)
    assert abs(hand - measured) / measured < 0.30


# ------------------------------------------------------------------------------
# Post script of the bench
# ------------------------------------------------------------------------------

POST = ROOT / "benches" / "par_gen.py"
SWEEP, WORD, SAMPLE, VDD = 21e-9, 2e-9, 1.9e-9, 1.6


def sweep_table(path, wrong=(), words=256, columns=9):
    """A wrdata table with one sample per word, P right but for the words in wrong."""
    lines = []
    for word in range(words):
        at = SWEEP + word * WORD + SAMPLE
        parity = (bin(word).count("1") + 1) % 2
        if word in wrong:
            parity ^= 1
        values = [parity] + [(word >> bit) & 1 for bit in range(8)]
        lines.append(" ".join(f"{at + 1e-12:.9e} {VDD * value:.3f}" for value in values[:columns]))
    path.write_text("\n".join(lines) + "\n")


def post(folder, vdd=VDD):
    environment = {"PATH": os.environ.get("PATH", ""), "SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("wrong, errors", [((), 0), ((0,), 1), ((5, 255), 2)])
def test_post_counts_wrong_words(tmp_path, wrong, errors):
    sweep_table(tmp_path / "parity.txt", wrong)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"errors = {errors}"


@pytest.mark.parametrize("damage", ["short", "garbled", "columns", "missing", "no_vdd"])
def test_post_fails_on_a_bad_table(tmp_path, damage):
    table = tmp_path / "parity.txt"
    if damage == "short":
        sweep_table(table, words=255)
    elif damage == "columns":
        sweep_table(table, columns=8)
    elif damage != "missing":
        sweep_table(table)
    if damage == "garbled":
        table.write_text(table.read_text().replace("e-", "x-", 1))
    result = post(tmp_path, vdd=None if damage == "no_vdd" else VDD)
    assert result.returncode == 1
    assert result.stderr.startswith("par_gen: ")
    assert "errors" not in result.stdout
