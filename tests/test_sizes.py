# ------------------------------------------------------------------------------
# test_sizes.py
# Sizes file loader limits and errors
# ------------------------------------------------------------------------------

import json
import subprocess
import sys

import pytest

from jonmatchsizer import sizes

COMMITTED = sizes.ROOT / "sizes" / "sky130.json"


def committed():
    return json.loads(COMMITTED.read_text())


def write(tmp_path, data, name="sky130.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data, indent=2))
    return path


def failure(path):
    with pytest.raises(sizes.SizesError) as error:
        sizes.load("sky130", path)
    message = str(error.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: ")
    return message


# ------------------------------------------------------------------------------
# Committed file
# ------------------------------------------------------------------------------

def test_committed_file_loads():
    loaded = sizes.load("sky130")

    assert loaded.kit == "sky130"
    assert set(loaded["cam_bit"]) == {
        "pull_up", "pull_down", "access", "compare_bit", "compare_search", "reset"}
    assert loaded["cam_bit"]["access"] == sizes.Size(w=0.42, l=0.15)


def test_repository_file_is_named_relative():
    assert sizes.shown(COMMITTED) == "sizes/sky130.json"


# ------------------------------------------------------------------------------
# Device bounds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, name, value", [
    ("access",         "w", 0.42),
    ("pull_up",        "w", 20.0),
    ("reset",          "l", 0.15),
    ("compare_bit",    "l", 4.0),
])
def test_value_on_bound_loads(tmp_path, device, name, value):
    data = committed()
    data["cam_bit"][device][name] = value

    loaded = sizes.load("sky130", write(tmp_path, data))
    assert getattr(loaded["cam_bit"][device], name) == value


@pytest.mark.parametrize("device, name, value, expected", [
    ("access",         "w", 0.41,  "cam_bit.access.w = 0.41 is below 0.42 um"),
    ("pull_up",        "w", 20.01, "cam_bit.pull_up.w = 20.01 is above 20 um"),
    ("reset",          "l", 0.149, "cam_bit.reset.l = 0.149 is below 0.15 um"),
    ("compare_bit",    "l", 4.01,  "cam_bit.compare_bit.l = 4.01 is above 4 um"),
    ("compare_search", "w", "0.5", 'cam_bit.compare_search.w = "0.5" is not a number'),
    ("pull_down",      "l", True,  "cam_bit.pull_down.l = true is not a number"),
    ("pull_down",      "w", None,  "cam_bit.pull_down.w = null is not a number"),
])
def test_value_past_bound_fails(tmp_path, device, name, value, expected):
    data = committed()
    data["cam_bit"][device][name] = value
    path = write(tmp_path, data)

    assert failure(path) == f"{path}: {expected}"


def test_nan_fails(tmp_path):
    data = committed()
    data["cam_bit"]["access"]["w"] = "not a number yet"
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data).replace('"not a number yet"', "NaN"))

    assert "NaN" in failure(path)


def test_extra_device_section_is_checked(tmp_path):
    data = {"kit": "sky130", "cam_bit": committed()["cam_bit"]}
    data["ml_pre"] = {"precharge": {"w": 0.3, "l": 0.15}}
    data["figures"] = {"search_cycle": 2.5}
    path = write(tmp_path, data)

    assert failure(path) == f"{path}: ml_pre.precharge.w = 0.3 is below 0.42 um"

    data["ml_pre"]["precharge"]["w"] = 1.0
    loaded = sizes.load("sky130", write(tmp_path, data))
    assert loaded["ml_pre"]["precharge"] == sizes.Size(w=1.0, l=0.15)
    assert loaded.other == {"figures": {"search_cycle": 2.5}}


# ------------------------------------------------------------------------------
# Missing keys and garbled files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("keys, expected", [
    (("cam_bit", "compare_search"), "cam_bit.compare_search is missing"),
    (("cam_bit", "access", "l"),    "cam_bit.access.l is missing"),
    (("cam_bit",),                  "cam_bit is missing"),
    (("kit",),                      "kit is missing"),
])
def test_missing_key_fails(tmp_path, keys, expected):
    data = committed()
    parent = data
    for key in keys[:-1]:
        parent = parent[key]
    del parent[keys[-1]]
    path = write(tmp_path, data)

    assert failure(path) == f"{path}: {expected}"


def test_wrong_kit_fails(tmp_path):
    data = committed()
    data["kit"] = "nokit"
    path = write(tmp_path, data)

    assert failure(path) == f'{path}: kit = "nokit" does not match sky130'


@pytest.mark.parametrize("text", [
    '{"kit": "sky130", "cam_bit": {',
    "kit = sky130\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "sky130.json"
    path.write_text(text)

    assert "not valid JSON" in failure(path)


def test_top_level_list_fails(tmp_path):
    path = write(tmp_path, [committed()])

    assert failure(path) == f"{path}: top level is not a JSON object"


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.json"

    assert failure(path) == f"{path}: file not found"


def test_sizes_error_cli(tmp_path):
    data = committed()
    data["cam_bit"]["access"]["w"] = 0.41
    path = write(tmp_path, data)

    result = subprocess.run(
        [sys.executable, "-m", "jonmatchsizer.cli", "netlist", "--kit", "sky130",
         "--sizes", str(path), "--out", str(tmp_path / "netlist")],
        capture_output=True, text=True,
    )

    assert result.returncode == 2
    assert result.stderr.splitlines() == [
        f"jonmatchsizer: {path}: cam_bit.access.w = 0.41 is below 0.42 um"]
    assert not (tmp_path / "netlist").exists()
