import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uctox.cell import spec

CASES = Path(__file__).parent / "cases" / "specs"
ROOT = Path(__file__).resolve().parents[1]

REFUSALS = [
    ("missing_key.yaml", "supply", "missing"),
    ("unknown_key.yaml", "threshold", "unknown key"),
    ("unknown_function.yaml", "function", "'xor9' is not in the function table"),
    ("drive_zero.yaml", "drive", "0 is not a whole number of at least 1"),
    ("supply_4v0.yaml", "supply", "4.0 V is not one of 3.3 and 5.0"),
    ("garbled.yaml", "(file)", "is not valid YAML at line 3"),
    ("empty.yaml", "(file)", "is empty"),
]


@pytest.mark.parametrize("case,key,reason", REFUSALS)
def test_refusal_names_file_key_and_reason(case, key, reason):
    with pytest.raises(spec.SpecError) as refused:
        spec.load(CASES / case)
    assert refused.value.key == key
    assert refused.value.reason == reason
    assert str(refused.value) == f"{CASES / case}: {key}: {reason}"


@pytest.mark.parametrize("case,key,reason", REFUSALS)
@pytest.mark.parametrize("step", ["cdl", "gds"])
def test_refused_cell_writes_nothing(case, key, reason, step, tmp_path):
    specs = tmp_path / "specs"
    specs.mkdir()
    shutil.copy(CASES / case, specs / "inv_1.yaml")
    build = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "uctox", step, "uctox_hv__inv_1"],
        env=dict(os.environ, PYTHONPATH=str(ROOT / "src"), UCTOX_SPECS=str(specs), UCTOX_BUILD=str(build)),
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert f"{specs / 'inv_1.yaml'}: {key}: {reason}" in result.stderr
    assert not build.exists() or not any(path.is_file() for path in build.rglob("*"))


def test_library_specs_load():
    loaded = {path.stem: spec.load(path) for path in sorted((ROOT / "specs").glob("*.yaml"))}
    assert loaded["inv_1"] == spec.Spec("inv_1", "inv", 1, 3.3, 2.6)
    assert loaded["tapvpwrvgnd_1"] == spec.Spec("tapvpwrvgnd_1", "tapvpwrvgnd", 1, 3.3, None)


def test_supply_just_off_the_list_is_refused(tmp_path):
    path = tmp_path / "inv_1.yaml"
    path.write_text("function: inv\ndrive: 1\nsupply: 3.31\n")
    with pytest.raises(spec.SpecError, match="supply"):
        spec.load(path)
    path.write_text("function: inv\ndrive: 1\nsupply: 3.3\n")
    assert spec.load(path).supply == 3.3


def test_file_name_must_match_function_and_drive(tmp_path):
    path = tmp_path / "inv_2.yaml"
    path.write_text("function: inv\ndrive: 1\nsupply: 3.3\n")
    with pytest.raises(spec.SpecError, match="named inv_1.yaml"):
        spec.load(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot be read"):
        spec.load(tmp_path / "inv_1.yaml")


@pytest.mark.parametrize("case,key,reason", [REFUSALS[2], REFUSALS[5]])
def test_paths_step_passes_over_a_refused_spec_in_one_line(case, key, reason, tmp_path):
    specs = tmp_path / "specs"
    specs.mkdir()
    shutil.copy(ROOT / "specs" / "tapvpwrvgnd_1.yaml", specs)
    shutil.copy(CASES / case, specs / "inv_1.yaml")
    build = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "uctox", "paths", "uctox_hv__tapvpwrvgnd_1", "uctox_hv__inv_1"],
        env=dict(os.environ, PYTHONPATH=str(ROOT / "src"), UCTOX_SPECS=str(specs), UCTOX_BUILD=str(build)),
        capture_output=True, text=True,
    )
    assert result.returncode == 0
    assert result.stderr.splitlines() == [f"uctox paths: {specs / 'inv_1.yaml'}: {key}: {reason}"]
    rows = [line for line in (build / "views" / "paths.md").read_text().splitlines() if line.startswith("| uctox_hv__")]
    assert [row.split(" | ")[0] for row in rows] == ["| uctox_hv__tapvpwrvgnd_1"]
