"""Honsar comparator input-referred noise, an estimate from .noise"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honsar.comparator_bench import environment, run_bench  # noqa: E402
from honsar.comparator_noise import CODE, HIGHEST_HZ, LOWEST_HZ, noise_terms  # noqa: E402


def measure(comparator, suffix=""):
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    print(f"comparator_noise: preamplifier and trim DAC, .noise from {LOWEST_HZ:g} Hz to {HIGHEST_HZ:g} Hz "
          f"at trim code {CODE}, then the StrongARM integration time and gate voltage from a transient", flush=True)
    terms = noise_terms(comparator, folder, vdd)
    window, latch_at_pair, gain = terms["window"], terms["latch_at_pair"], terms["gain"]
    print(f"comparator_noise: integration {', '.join(f'{w * 1e9:.3f}' for w in terms['windows'])} ns, "
          f"gate common mode {terms['gate']:.4f} V", flush=True)

    preamp, latch = terms["preamp"], terms["latch"]
    total = math.hypot(preamp, latch)
    print(f"comparator_noise: latch {latch_at_pair * 1e3:.4f} mV at its input, preamplifier gain {gain:.3f}",
          flush=True)
    print(f"integration{suffix}_ns = {window * 1e9:.4f}")
    print(f"latch_input{suffix}_mv = {latch_at_pair * 1e3:.4f}")
    print(f"noise_preamp{suffix}_mv = {preamp * 1e3:.4f}")
    print(f"noise_latch{suffix}_mv = {latch * 1e3:.4f}")
    print(f"noise{suffix}_mv = {total * 1e3:.4f}")


def main():
    # Judge the schematic, and print the drawn comparator's figure beside it
    # The specification gives the noise on the schematic with estimated wire loads. The extracted
    # comparator carries more capacitance on the preamplifier outputs, which narrows its noise band.
    print("comparator_noise: schematic comparator, with estimated wire loads", flush=True)
    failed = run_bench("comparator_noise", measure, view="schematic")
    if failed:
        return failed
    print("comparator_noise: comparator as the configuration supplies it", flush=True)
    return run_bench("comparator_noise", lambda comparator: measure(comparator, "_configured"))


if __name__ == "__main__":
    sys.exit(main())
