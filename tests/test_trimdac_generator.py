"""Tests of the trim DAC generator"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "honsar_trimdac.sch"
sys.path.insert(0, str(ROOT / "scripts"))

import make_trimdac  # noqa: E402

DEVICE = re.compile(r"^C \{sg13g2_pr/sg13_lv_(pmos|nmos)\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\S+) l=(\S+)u w=(\S+)u ")
LABEL = re.compile(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) 0 [01] \{name=\S+ lab=(\S+)\}")


def devices(text):
    """{name: (kind, length, width, gate, drain, source, bulk)} read from the pin labels at each device's pins."""
    labels = {}
    for line in text.splitlines():
        match = LABEL.match(line)
        if match:
            labels[(int(match[1]), int(match[2]))] = match[3]
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        kind, x, y = match[1], int(match[2]), int(match[3])
        top, bottom = labels[(x + 20, y - 30)], labels[(x + 20, y + 30)]
        drain, source = (bottom, top) if kind == "pmos" else (top, bottom)
        found[match[4]] = (kind, float(match[5]), float(match[6]), labels[(x - 20, y)], drain, source, labels[(x + 20, y)])
    return found


def test_committed_schematic_is_the_generators_output(tmp_path):
    output = tmp_path / "honsar_trimdac.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_trimdac.py"), str(output)], check=True,
                   capture_output=True)
    assert output.read_text() == SCHEMATIC.read_text()


def test_groups_hold_binary_counts_of_cells():
    counts = [0] * 5
    for unit in range(31):
        counts[make_trimdac.group_of(unit)] += 1
    assert counts == [1, 2, 4, 8, 16]


@pytest.mark.parametrize("unit", [-1, 31])
def test_unit_outside_the_array_fails(unit):
    with pytest.raises(ValueError):
        make_trimdac.group_of(unit)


def test_every_cell_has_its_own_steering_pair():
    found = devices(SCHEMATIC.read_text())
    assert len(found) == 31 * 3 + 10
    groups = [0] * 5
    for unit in range(31):
        cell = f"cell{unit}"
        kind, length, width, gate, drain, source, bulk = found[f"Munit{unit}"]
        assert (kind, length, width, gate, drain, source, bulk) == ("pmos", 7.5, 1.0, "bias", cell, "avdd", "avdd")
        outp, outn = found[f"Msteer_outp{unit}"], found[f"Msteer_outn{unit}"]
        bit = int(outn[3][2])
        assert outn[3] == f"t[{bit}]" and outp[3] == f"complement{bit}"
        assert (outp[4], outp[5]) == ("outp", cell) and (outn[4], outn[5]) == ("outn", cell)
        assert outp[:3] == outn[:3]
        groups[bit] += 1
    assert groups == [1, 2, 4, 8, 16]
    cells = [net for device in found.values() for net in device[3:] if net.startswith("cell")]
    assert all(cells.count(f"cell{unit}") == 3 for unit in range(31))


def test_inverters_make_the_complements():
    found = devices(SCHEMATIC.read_text())
    for bit in range(5):
        assert found[f"Minverter_pmos{bit}"][3:] == (f"t[{bit}]", f"complement{bit}", "avdd", "avdd")
        assert found[f"Minverter_nmos{bit}"][3:] == (f"t[{bit}]", f"complement{bit}", "vss", "vss")


def test_wire_loads_are_left_out_of_lvs():
    loads = [line for line in SCHEMATIC.read_text().splitlines() if line.startswith("C {capa.sym}")]
    assert len(loads) == 3
    assert all("name=Cw" in line and "lvs_ignore=open" in line for line in loads)
