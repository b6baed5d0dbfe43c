"""Tests of the capacitor DAC generator"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_schematic_is_the_generators_output(tmp_path):
    output = tmp_path / "honsar_cdac.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_cdac.py"), str(output)], check=True, capture_output=True)
    assert output.read_text() == (ROOT / "xschem" / "honsar_cdac.sch").read_text()


def test_binary_halves_without_dummy():
    text = (ROOT / "xschem" / "honsar_cdac.sch").read_text()
    units = re.findall(r"cap_cmim\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ model=cap_cmim", text)
    assert len(units) == 1022
    assert "dummy" not in re.sub(r"T \{[^}]*\}", "", text).lower()
