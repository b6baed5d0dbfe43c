"""Tests of the capacitor DAC half generator"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "xschem" / "honsar_cdac_half.sch"


def test_committed_schematic_is_the_generators_output(tmp_path):
    output = tmp_path / "honsar_cdac_half.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_cdac.py"), str(output)], check=True, capture_output=True)
    assert output.read_text() == SHEET.read_text()


def test_binary_bits_without_dummy_or_wire_load():
    text = SHEET.read_text()
    units = re.findall(r"cap_cmim\.sym\} \S+ \S+ \S+ \S+ \{name=Cbit(\d)_\d+ model=cap_cmim", text)
    assert len(units) == 511
    for bit in range(9):
        assert units.count(str(bit)) == 2 ** bit
    assert "capa.sym" not in text


def test_port_order():
    text = SHEET.read_text()
    ports = re.findall(r"C \{(?:ipin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{name=p\d+ lab=(\S+)\}", text)
    assert ports == ["top", "d[8:0]", "vref", "vss"]
