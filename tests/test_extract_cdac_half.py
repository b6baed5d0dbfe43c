"""Tests of the DAC half's own extraction rewrite"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extract_cdac_half"
sys.path.insert(0, str(ROOT / "scripts"))

import extract_cdac_half as extraction  # noqa: E402

SMALL = (CASES / "small.spice").read_text()
GARBLED = (CASES / "garbled.spice").read_text()


def capacitors(text):
    return {tuple(line.split()[:3]): line.split()[3] for line in text.splitlines() if line.startswith("C")}


def test_values_in_farads():
    assert extraction.farads("0.10402p") == pytest.approx(104.02e-15)
    assert extraction.farads("85.438f") == pytest.approx(85.438e-15)
    assert extraction.farads("1.5e-14") == pytest.approx(15e-15)


def test_top_to_substrate_lowered_by_the_share():
    text, value = extraction.rewrite(SMALL, 10.626e-15)
    assert value == pytest.approx(104.02e-15)
    assert extraction.farads(capacitors(text)[("C3", "top", "vss")]) == pytest.approx(93.394e-15)


def test_every_other_element_kept():
    text, _ = extraction.rewrite(SMALL, 10.626e-15)
    before, after = capacitors(SMALL), capacitors(text)
    del before[("C3", "top", "vss")], after[("C3", "top", "vss")]
    assert before == after
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices[:4] == [line for line in SMALL.splitlines() if line.startswith("X")][:4]
    assert all(line.endswith(" pre_layout=0") for line in devices if "_mos " in line)
    assert ".subckt honsar_cdac_half d[0] d[1] track[0] in vss vref avdd top" in text


def test_zero_share_keeps_the_value():
    text, _ = extraction.rewrite(SMALL, 0.0)
    assert extraction.farads(capacitors(text)[("C3", "top", "vss")]) == pytest.approx(104.02e-15)


def test_share_above_the_capacitor_fails():
    with pytest.raises(extraction.ExtractionError, match="above"):
        extraction.rewrite(SMALL, 120e-15)


def test_negative_share_fails():
    with pytest.raises(extraction.ExtractionError, match="negative"):
        extraction.rewrite(SMALL, -1e-15)


def test_no_top_to_substrate_capacitor_fails():
    without = "\n".join(line for line in SMALL.splitlines() if not line.startswith("C3 "))
    with pytest.raises(extraction.ExtractionError, match="no capacitor from top to vss"):
        extraction.rewrite(without, 1e-15)


def test_two_top_to_substrate_capacitors_fail():
    twice = SMALL.replace(".ends", "C9 vss top 1f\n.ends")
    with pytest.raises(extraction.ExtractionError, match="one expected"):
        extraction.rewrite(twice, 1e-15)


def test_garbled_value_fails():
    with pytest.raises(extraction.ExtractionError, match="unreadable value"):
        extraction.rewrite(GARBLED, 1e-15)


def test_missing_end_fails():
    with pytest.raises(extraction.ExtractionError, match="no complete"):
        extraction.rewrite(SMALL.replace(".ends", ""), 1e-15)


def test_other_subcircuit_fails():
    with pytest.raises(extraction.ExtractionError, match="unexpected subcircuit"):
        extraction.rewrite(SMALL.replace("honsar_cdac_half d[0]", "flat d[0]"), 1e-15)
