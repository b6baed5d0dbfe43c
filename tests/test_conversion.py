"""Tests of the conversion code errors"""

import numpy as np
import pytest

from honsar import conversion
from honsar.waveforms import MeasurementError

PERIOD = conversion.PERIOD_S
VDD = 1.2


def write_table(path, differences, codes, sample_edge="fall", signal=None):
    """A bench table with one conversion a sixteen periods, each sampling the difference given."""
    time = np.arange(0, 16 * PERIOD * len(codes) + 4 * PERIOD, PERIOD / 50)
    sample = np.zeros_like(time)
    eoc = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    input_difference = np.zeros_like(time)
    for number, (difference, code) in enumerate(zip(differences, codes)):
        start = number * 16 * PERIOD
        instant = start + 5 * PERIOD
        end = instant + 10 * PERIOD
        tracking = (time >= start) & (time < instant)
        sample[tracking if sample_edge == "fall" else ~tracking & (time >= start) & (time < end)] = VDD
        eoc[(time >= end) & (time < end + PERIOD)] = VDD
        for bit in range(10):
            bits[bit, time >= end] = VDD * ((code >> bit) & 1)
        window = (time >= start) & (time < start + 16 * PERIOD)
        input_difference[window] = difference if signal is None else signal(time[window])
    columns = {"time": time, "input_difference": input_difference, "v(sample)": sample, "v(eoc)": eoc}
    columns.update({f"v(d{bit})": bits[bit] for bit in range(10)})
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][row]:.9e}" for name in names) for row in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_code_centres():
    lsb = conversion.LSB_V
    assert conversion.ideal_code(0.5 * lsb) == pytest.approx(512)
    assert conversion.ideal_code(-0.5 * lsb) == pytest.approx(511)
    assert conversion.ideal_code(0.9 - 0.5 * lsb) == pytest.approx(1023)


def test_codes_and_errors_of_a_known_record(tmp_path, capsys):
    lsb = conversion.LSB_V
    differences = [0.0005, -0.3, 0.7]
    codes = [512, int(np.floor(-0.3 / lsb)) + 512 + 2, int(np.floor(0.7 / lsb)) + 512]
    table = write_table(tmp_path / "run.dat", differences, codes)
    errors = conversion.report(table, 0.6, fit=False)
    assert list(np.round(errors, 3)) == pytest.approx(list(np.round(conversion.code_errors(codes, differences), 3)))
    assert abs(errors[1]) > 2.0
    out = capsys.readouterr().out
    assert "conversions = 3" in out
    assert f"error_lsb = {np.max(np.abs(errors)):.4f}" in out


def test_unequal_errors_in_both_orders(tmp_path, capsys):
    lsb = conversion.LSB_V
    good, bad = 0.2, -0.4
    good_code = int(np.floor(good / lsb)) + 512
    bad_code = int(np.floor(bad / lsb)) + 512 - 3
    for differences, codes in (([good, bad], [good_code, bad_code]), ([bad, good], [bad_code, good_code])):
        errors = conversion.report(write_table(tmp_path / "run.dat", differences, codes), 0.6, fit=False)
        assert np.max(np.abs(errors)) == pytest.approx(3.0 + (bad / lsb - np.floor(bad / lsb)) - 0.5, abs=1e-6)


def test_code_off_by_a_factor_of_two_is_seen(tmp_path):
    lsb = conversion.LSB_V
    difference = 0.2
    right = int(np.floor(difference / lsb)) + 512
    errors = conversion.report(write_table(tmp_path / "run.dat", [difference], [right]), 0.6, fit=False)
    assert abs(errors[0]) <= 0.5
    doubled = int(np.floor(2 * difference / lsb)) + 512
    errors = conversion.report(write_table(tmp_path / "run.dat", [difference], [doubled]), 0.6, fit=False)
    assert abs(errors[0]) > 100


def test_fitted_delay_recovers_a_known_lag(tmp_path):
    lsb = conversion.LSB_V
    lag = 60e-9

    def sine(time):
        return 0.85 * np.sin(2 * np.pi * 21.875e3 * time)

    instants = [number * 16 * PERIOD + 5 * PERIOD for number in range(8)]
    codes = [int(np.floor(sine(instant - lag) / lsb)) + 512 for instant in instants]
    table = write_table(tmp_path / "run.dat", [0] * 8, codes, signal=sine)
    data = conversion.read_table(table, ["time", "input_difference", "v(sample)", "v(eoc)", *[f"v(d{b})" for b in range(10)]])
    instants, found = conversion.conversions(data, 0.6)
    assert list(found) == codes
    delay = conversion.fit_delay(data["time"], data["input_difference"], instants, found)
    assert delay == pytest.approx(lag, abs=10e-9)


def test_swapped_sample_edge_fails(tmp_path):
    table = write_table(tmp_path / "run.dat", [0.1, 0.2], [570, 630], sample_edge="rise")
    with pytest.raises(MeasurementError):
        conversion.report(table, 0.6, fit=False)


def test_missing_table_fails(tmp_path):
    assert conversion.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_table_fails(tmp_path):
    table = write_table(tmp_path / "run.dat", [0.1], [570])
    lines = table.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    table.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        conversion.report(table, 0.6, fit=False)


def test_truncated_table_fails(tmp_path):
    table = write_table(tmp_path / "run.dat", [0.1], [570])
    lines = table.read_text().split("\n")
    lines[50] = " ".join(lines[50].split()[:5])
    table.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="values for"):
        conversion.report(table, 0.6, fit=False)


def test_missing_column_fails(tmp_path):
    table = write_table(tmp_path / "run.dat", [0.1], [570])
    text = table.read_text().replace("v(eoc)", "v(done)", 1)
    table.write_text(text)
    with pytest.raises(MeasurementError, match="no column v\\(eoc\\)"):
        conversion.report(table, 0.6, fit=False)
