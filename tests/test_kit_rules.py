"""Tests of the kit rule check"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "build" / "cases" / "kit_rules"
SCRIPT = ROOT / "scripts" / "kit_rules.py"
GENERATOR = ROOT / "scripts" / "make_rule_cases.py"

# Known answers, one rule a violating case
VIOLATING = {
    "latchup_nplus_21um_from_tie": "LU.b",
    "latchup_nplus_5um_from_uncontacted_tie": "LU.b",
    "latchup_nplus_without_tie": "LU.b",
    "metal1_wide_for_1p01_then_narrow_space_0p21": "M1.e",
    "metal1_width_0p31_space_0p21_run_2p00": "M1.e",
    "metal1_width_0p50_space_0p21_run_1p01": "M1.e",
    "metal1_width_10p01_space_0p59_run_12p00": "M1.f",
    "metal1_width_10p50_space_0p59_run_10p01": "M1.f",
    "topmetal2_width_5p01_space_4p99_run_52p00": "TM2.bR",
    "topmetal2_width_6p00_space_4p99_run_50p01": "TM2.bR",
}
for number in range(2, 6):
    VIOLATING.update({
        f"metal{number}_width_0p40_space_0p23_run_2p00": f"M{number}.e",
        f"metal{number}_width_0p50_space_0p23_run_1p01": f"M{number}.e",
        f"metal{number}_width_10p01_space_0p59_run_12p00": f"M{number}.f",
        f"metal{number}_width_10p50_space_0p59_run_10p01": f"M{number}.f",
    })

CLEAN = [
    "empty",
    "latchup_nplus_19um_from_tie",
    "latchup_nplus_in_nwell_40um_from_tie",
    "metal1_wide_for_0p99_then_narrow_space_0p21",
    "metal1_width_0p29_space_0p21_run_2p00",
    "metal1_width_0p50_space_0p21_run_0p99",
    "metal1_width_0p50_space_0p23_run_2p00",
    "metal1_width_9p99_space_0p59_run_12p00",
    "metal1_width_10p50_space_0p59_run_9p99",
    "metal1_width_10p50_space_0p61_run_12p00",
    "topmetal2_width_4p99_space_4p99_run_52p00",
    "topmetal2_width_6p00_space_4p99_run_49p99",
    "topmetal2_width_6p00_space_5p01_run_52p00",
]
for number in range(2, 6):
    CLEAN += [f"metal{number}_width_0p38_space_0p23_run_2p00", f"metal{number}_width_0p50_space_0p23_run_0p99",
              f"metal{number}_width_0p50_space_0p25_run_2p00", f"metal{number}_width_9p99_space_0p59_run_12p00",
              f"metal{number}_width_10p50_space_0p59_run_9p99", f"metal{number}_width_10p50_space_0p61_run_12p00"]


def interpreter():
    # Fail, not skip, without the interpreter that has klayout
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set: it must name the Python interpreter that has the klayout module")
    return executable


def run(*arguments):
    result = subprocess.run([interpreter(), str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.fixture(scope="module", autouse=True)
def cases():
    # Write the test layouts afresh
    # They are generated, not committed, so that the project holds no GDS.
    for path in CASES.glob("*.gds"):
        path.unlink()
    subprocess.run([interpreter(), str(GENERATOR), str(CASES)], check=True, capture_output=True)


def test_generators_output_is_repeatable(tmp_path):
    subprocess.run([interpreter(), str(GENERATOR), str(tmp_path)], check=True, capture_output=True)
    generated = sorted(path.name for path in tmp_path.glob("*.gds"))
    cases = sorted(path.name for path in CASES.glob("*.gds"))
    assert cases == generated
    for name in generated:
        assert (CASES / name).read_bytes() == (tmp_path / name).read_bytes(), name


def test_every_case_has_a_known_answer():
    assert sorted(path.stem for path in CASES.glob("*.gds")) == sorted([*VIOLATING, *CLEAN])


@pytest.mark.parametrize("name", sorted(VIOLATING))
def test_violating_case(name):
    result = run(CASES / f"{name}.gds", name)
    assert result.returncode == 1
    assert set(re.findall(r"^violation (\S+) at", result.stdout, re.MULTILINE)) == {VIOLATING[name]}
    assert re.search(r"^kit_rules: [1-9]\d* violations$", result.stdout, re.MULTILINE)


@pytest.mark.parametrize("name", CLEAN)
def test_clean_case(name):
    result = run(CASES / f"{name}.gds", name)
    assert result.returncode == 0
    assert "violation " not in result.stdout
    assert result.stdout.splitlines()[-1] == "kit_rules: 0 violations"


def test_nwell_nplus_is_not_counted():
    result = run(CASES / "latchup_nplus_in_nwell_40um_from_tie.gds")
    assert "LU.b: 0 N+ areas outside NWell, 1 contacted substrate ties" in result.stdout


def test_empty_layout_is_reported():
    result = run(CASES / "empty.gds")
    assert "no N+ area outside NWell" in result.stdout
    assert "M1.e: no Metal1" in result.stdout
    assert "TM2.bR: no TopMetal2" in result.stdout


def test_largest_distance_is_measured():
    result = run(CASES / "latchup_nplus_19um_from_tie.gds")
    distance = float(re.search(r"largest distance from N\+ to a tie (\S+) um", result.stdout).group(1))
    assert 19.0 <= distance <= 19.0 * 1.0012 + 0.01


def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode == 2


def test_garbled_gds_fails(tmp_path):
    data = (CASES / "latchup_nplus_21um_from_tie.gds").read_bytes()
    garbled = tmp_path / "truncated.gds"
    garbled.write_bytes(data[: len(data) // 2])
    assert run(garbled).returncode == 2


def test_missing_top_cell_fails():
    assert run(CASES / "latchup_nplus_21um_from_tie.gds", "nocell").returncode == 2
