"""Tests of the capacitor DAC half generator"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "xschem" / "honsar_cdac_half.sch"
TRANSISTOR = re.compile(r"C \{sg13g2_pr/sg13_lv_(pmos|nmos)\.sym\} \S+ \S+ \S+ \S+ \{name=(\S+) l=(\S+)u w=(\S+)u ")
LABEL = re.compile(r"C \{lab_pin\.sym\} \S+ \S+ \S+ \S+ \{name=l\d+ lab=(\S+)\}")


def transistors():
    """Each transistor of the sheet by name: kind, length, width and its gate, drain, source and bulk nets."""
    lines = SHEET.read_text().splitlines()
    found = {}
    for number, line in enumerate(lines):
        match = TRANSISTOR.match(line)
        if not match:
            continue
        kind, name, length, width = match.groups()
        gate, first, second, bulk = (LABEL.match(label)[1] for label in lines[number + 1:number + 5])
        # The sheet labels a PMOS source first and an NMOS drain first
        drain, source = (second, first) if kind == "pmos" else (first, second)
        found[name] = (kind, float(length), float(width), gate, drain, source, bulk)
    return found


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
    assert ports == ["top", "d[8:0]", "in", "track[3:0]", "vref", "avdd", "vss"]


def test_each_gain_bit_adds_twelve_devices():
    names = transistors()
    assert len(names) == 9 * 2 + 4 * 12
    for bit in range(9):
        own = [name for name in names if re.fullmatch(rf"M[a-z_]+{bit}", name)]
        assert len(own) == (14 if bit < 4 else 2), bit


def test_gain_bit_tracks_in_and_drives_through_its_enable():
    names = transistors()
    for bit in range(4):
        assert names[f"Mgate_n{bit}"][3:6] == (f"pass{bit}", "in", f"bottom{bit}")
        assert names[f"Mgate_p{bit}"][3:6] == (f"pass_bar{bit}", "in", f"bottom{bit}")
        assert names[f"Mdriver_p{bit}"][4:6] == (f"bottom{bit}", f"source_p{bit}")
        assert names[f"Menable_p{bit}"][3:6] == (f"drive_bar{bit}", f"source_p{bit}", "vref")
        assert names[f"Menable_n{bit}"][3:6] == (f"drive{bit}", f"source_n{bit}", "vss")
        # The chain from track: pass_bar, pass, drive, drive_bar
        chain = [f"track[{bit}]", f"pass_bar{bit}", f"pass{bit}", f"drive{bit}", f"drive_bar{bit}"]
        for stage, name in enumerate(("Mpass_bar", "Mpass", "Mdrive", "Mdrive_bar")):
            for kind in "pn":
                assert names[f"{name}_{kind}{bit}"][3:5] == (chain[stage], chain[stage + 1])
    for bit in range(4, 9):
        assert names[f"Mdriver_p{bit}"][5] == "vref"
        assert names[f"Mdriver_n{bit}"][5] == "vss"
