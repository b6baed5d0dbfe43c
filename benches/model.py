"""Honsar error and noise model on its own block runs"""

import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from honsar import block_runs, model  # noqa: E402
from honsar.comparator_bench import Comparator  # noqa: E402
from honsar.harmonics import harmonics_rms  # noqa: E402
from honsar.waveforms import MeasurementError  # noqa: E402

# Full-scale sine and its record
# 8192 conversions hold 411 cycles of a sine near 10 kHz, an odd count, so every code of the sine is met.
AMPLITUDE_V = 0.9
FREQUENCY_HZ = 10e3
SAMPLES = 8192

# Fixed seeds of the DAC's mismatch and of the noise
MISMATCH_SEED = 1
NOISE_SEED = 2


STARTED = time.monotonic()


def log(text):
    print(f"model: {text} ({time.monotonic() - STARTED:.0f} s)", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_parameters(folder):
    """(model figures, other figures) from the block runs at this corner."""
    log(f"cells simulated: {', '.join(block_runs.CELLS)}; the comparator as the configuration supplies it, "
        "extracted once drawn")

    # Gain code at this corner
    gain_code, _ = block_runs.find_gain_code(folder, log)

    # DAC halves, top-plate parasitic, sampled capacitance, switch on-resistance and held error
    figures, dac = block_runs.sampling_figures(folder, log, gain_code)
    dac["gain_code"] = gain_code

    # Tracking on transistors
    log("tracking run of both switches onto the sampled capacitance")
    tracked = harmonics_rms(block_runs.tracking_run(folder, AMPLITUDE_V, FREQUENCY_HZ, figures["sampled_f"],
                                                    dac["capacitor"]))
    if not tracked > 0:
        raise MeasurementError("the tracking run gave no harmonics to compare the model with")

    # Comparator noise and trips
    comparator = Comparator(folder)
    try:
        noise, preamp, latch = block_runs.comparator_noise(comparator, folder, log)
        trip_15, step = block_runs.comparator_trips(comparator, log)
    finally:
        comparator.close()

    figures["noise_v"] = noise
    found = dac | {"trip_15_v": trip_15, "trim_step_v": step, "noise_preamp_v": preamp, "noise_latch_v": latch,
                   "tracking_v": tracked}
    return figures, found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, found = block_parameters(folder)
        blocks_cpu = cpu_seconds()

        # Production trim on the model's comparator
        rng = np.random.default_rng(NOISE_SEED)
        result, offset = model.trim_in_model(15, found["trip_15_v"], found["trim_step_v"], figures["noise_v"], rng)
        log(f"trim in the model: code {result.code}, trip {offset * 1e3:+.3f} mV there")
        nominal = model.parameters_from(figures | {"offset_v": offset})

        # Tracking against the transistors
        transistors = found["tracking_v"]
        lag = harmonics_rms(model.tracking_harmonics(nominal, AMPLITUDE_V, FREQUENCY_HZ))
        log(f"tracking harmonics: transistors {transistors * 1e3:.4f} mV, model {lag * 1e3:.4f} mV")

        # DAC mismatch from the kit's coefficient
        drawn = model.draw_mismatch(nominal.halves_f, found["unit_sigma"], found["units"], MISMATCH_SEED)
        mismatched = model.parameters_from(figures | {"offset_v": offset, "halves_f": drawn})

        # SNDR of a full-scale sine and DNL
        frequency, cycles = model.coherent_sine(FREQUENCY_HZ, SAMPLES)
        log(f"converting {SAMPLES} samples of a {AMPLITUDE_V} V sine at {frequency:.2f} Hz, {cycles} cycles, "
            "with mismatch and noise")
        codes = model.sine_record(mismatched, AMPLITUDE_V, frequency, SAMPLES, rng)
        sndr = model.sndr_db(codes, cycles)
        dnl = model.dnl(mismatched)

        # SNDR budget
        terms = {"quantization": model.quantization_rms(), "noise": mismatched.noise_v,
                 "clipping": model.clipping_rms(AMPLITUDE_V), "mismatch": model.mismatch_rms(mismatched, nominal, AMPLITUDE_V),
                 "ktc": model.kt_c_rms(mismatched), "tracking": lag, "hold": model.hold_rms(mismatched, AMPLITUDE_V)}
        budget = model.budget_sndr_db(AMPLITUDE_V, terms.values())
        model_cpu = cpu_seconds() - blocks_cpu
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    log(f"codes {codes.min()} to {codes.max()}, largest DNL at code {int(np.argmax(np.abs(dnl))) + 1}")

    # Record for the datasheet's plots
    # Nothing reads it back in a run; scripts/plot_datasheet.py draws the spectrum and the DNL from it.
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "frequency_hz": frequency, "cycles": cycles,
              "codes": [int(code) for code in codes], "dnl_lsb": [float(value) for value in dnl], "sndr_db": sndr}
    (folder / "model_record.json").write_text(json.dumps(record))
    print(f"unit_ff = {found['unit_f'] * 1e15:.4f}")
    print(f"unit_mismatch_pct = {found['unit_sigma'] * 100:.4f}")
    print(f"parasitic_p_units = {figures['parasitic_f'][0] / found['unit_f']:.4f}")
    print(f"parasitic_n_units = {figures['parasitic_f'][1] / found['unit_f']:.4f}")
    print(f"gain_code = {found['gain_code']}")
    print(f"sampled_p_units = {figures['sampled_f'][0] / found['unit_f']:.4f}")
    print(f"ron_max_kohm = {np.max(figures['switch_ohm']) / 1e3:.4f}")
    print(f"noise_preamp_mv = {found['noise_preamp_v'] * 1e3:.4f}")
    print(f"noise_latch_mv = {found['noise_latch_v'] * 1e3:.4f}")
    print(f"trip_code_15_mv = {found['trip_15_v'] * 1e3:.4f}")
    print(f"trim_step_mv = {found['trim_step_v'] * 1e3:.4f}")
    print(f"trim_code = {result.code}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"tracking_transistors_mv = {transistors * 1e3:.5f}")
    print(f"tracking_model_mv = {lag * 1e3:.5f}")
    print(f"tracking_difference_pct = {abs(lag / transistors - 1) * 100:.3f}")
    for name, value in terms.items():
        print(f"{name}_mv = {value * 1e3:.5f}")
    print(f"budget_sndr_db = {budget:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"block_runs_cpu_s = {blocks_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - STARTED:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
