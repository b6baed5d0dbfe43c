"""Honsar datasheet plots"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
SAMPLES = 40
FIGURE = {"figsize": (6.4, 3.6), "dpi": 100}
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def records(run, bench, folder, name):
    path = Path(run) / "build" / "signoff" / "honsar" / "spec" / bench / folder / name
    if not path.is_file():
        raise SystemExit(f"plot_datasheet: {path} is missing")
    return path.read_text(errors="replace")


def figures(text):
    return {match.group(1): float(match.group(2)) for match in map(FIGURE_LINE.match, text.splitlines()) if match}


def trim_transfer(run, output):
    """Clocked trip point against the trim code at the three corners."""
    figure, axes = plt.subplots(**FIGURE)
    for corner in CORNERS:
        found = figures(records(run, "trim_codes", corner, "command.log"))
        codes = sorted(int(key[len("trip_code"):-len("_mv")]) for key in found if re.fullmatch(r"trip_code\d+_mv", key))
        if len(codes) < 8:
            raise SystemExit(f"plot_datasheet: trim_codes at {corner} printed {len(codes)} trip points, not 8")
        axes.plot(codes, [found[f"trip_code{code}_mv"] for code in codes], "o-", label=f"{corner}, {found['mean_step_mv']:.3f} mV a code")
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point (mV)")
    axes.set_title("Clocked trim transfer, extracted comparator, no mismatch")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_datasheet: wrote {output}", flush=True)


def offsets(run, output):
    """Offsets of the mismatch samples before trim (tt) and their residuals after it (slow_cold)."""
    before = [figures(records(run, "comparator_offset", f"tt_sample_{number}", "post.log"))["offset_mv"]
              for number in range(1, SAMPLES + 1)]
    after = []
    for number in range(1, SAMPLES + 1):
        text = records(run, "trim", f"slow_cold_sample_{number}", "command.log")
        trips = re.findall(r"residual bisection about \S+ mV in \d+ decisions, trip (\S+) mV", text)
        if len(trips) != 1:
            raise SystemExit(f"plot_datasheet: trim sample {number} has {len(trips)} residual lines, not 1")
        after.append(float(trips[0]))
    figure, axes = plt.subplots(**FIGURE)
    samples = np.arange(1, SAMPLES + 1)
    axes.plot(samples, before, "o", label=f"before trim, tt, sigma {np.std(before, ddof=1):.2f} mV")
    axes.plot(samples, after, "s", label="after the production trim, slow_cold")
    for limit in (-1, 1):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Comparator offset of 40 samples, extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_datasheet: wrote {output}", flush=True)


def model_record(run, corner):
    path = Path(run) / "build" / "signoff" / "honsar" / "spec" / "model" / corner / "model_record.json"
    if not path.is_file():
        raise SystemExit(f"plot_datasheet: {path} is missing")
    record = json.loads(path.read_text())
    for key in ("frequency_hz", "cycles", "codes", "dnl_lsb", "sndr_db"):
        if key not in record:
            raise SystemExit(f"plot_datasheet: {path} has no {key}")
    return record


def linearity(run, output, corner):
    """The model's DNL and INL with its fixed-seed mismatch."""
    differential = np.asarray(model_record(run, corner)["dnl_lsb"])
    integral = np.cumsum(differential)
    codes = np.arange(1, differential.size + 1)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    upper.plot(codes, differential, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, integral, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model DNL and INL at {corner}, fixed-seed DAC mismatch")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_datasheet: wrote {output}", flush=True)


def spectrum(run, output, corner):
    """The model's spectrum of the full-scale sine near 10 kHz, coherent, with mismatch and noise."""
    record = model_record(run, corner)
    codes = np.asarray(record["codes"], dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power[record["cycles"]] + 1e-30)
    frequency_khz = np.arange(power.size) * record["frequency_hz"] / record["cycles"] / 1e3
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(frequency_khz[1:], power_db[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power against the sine (dB)")
    axes.set_title(f"Model spectrum, {codes.size} conversions of a {record['frequency_hz'] / 1e3:.2f} kHz full-scale sine\n"
                   f"at {corner}, with mismatch and noise, SNDR {record['sndr_db']:.1f} dB", fontsize=10)
    axes.set_ylim(-130, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_datasheet: wrote {output}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run of signoff/honsar.toml")
    parser.add_argument("run", help="project folder that holds the run's build/signoff")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--corner", default="slow_cold", help="corner of the model's plots, the one of the lowest SNDR")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    trim_transfer(arguments.run, out / "trim_transfer.png")
    offsets(arguments.run, out / "offsets.png")
    linearity(arguments.run, out / "model_linearity.png", arguments.corner)
    spectrum(arguments.run, out / "model_spectrum.png", arguments.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
