"""Honsar production trim on one mismatch sample, then its residual offset"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honsar import trim  # noqa: E402
from honsar.block_runs import comparator_noise  # noqa: E402
from honsar.comparator_bench import environment, run_bench  # noqa: E402
from honsar.staircase import bisect_trip  # noqa: E402

DECISIONS = 16

# Residual search
# The residual is the trip point at the chosen code without noise, found by bisection to 0.1 mV in a window
# of 1.6 mV either side of the procedure's estimate. The estimate is a bound when the count is none or all,
# so the window moves where the trip lies beyond it.
HALF_WINDOW_V = 1.6e-3
RESOLUTION_V = 0.1e-3


def residual_trip(comparator, code, estimate_v):
    """Trip point at the chosen code without noise, by bisection about the procedure's estimate."""
    comparator.add_noise(0.0)
    found, probes = bisect_trip(lambda level: comparator.decide(code, level), estimate_v - HALF_WINDOW_V,
                                estimate_v + HALF_WINDOW_V, RESOLUTION_V)
    print(f"trim: code {code}, residual bisection about {estimate_v * 1e3:+.3f} mV in {probes} decisions, "
          f"trip {found * 1e3:+.3f} mV", flush=True)
    return found


def trim_comparator(comparator, log=print):
    """Noise estimate, then the production search on seeded noisy counts. Returns the trim result.

    The counts carry the comparator's whole noise estimate, preamplifier and latch in quadrature, the
    terms of the noise row and of the model.
    """
    noise, _, _ = comparator_noise(comparator, Path(environment("SIGNOFF_DIR")), log)
    log(f"trim: input-referred noise {noise * 1e3:.3f} mV rms, preamplifier and latch")
    comparator.add_noise(noise)

    def measure(code, decisions):
        ones = comparator.count(code, decisions)
        log(f"trim: code {code:2d}, {ones:2d} ones of {decisions}")
        return f"code {code} decisions {decisions} ones {ones}"

    result = trim.search(measure, noise, DECISIONS)
    log(f"trim: code {result.code}, residual estimated from its count {result.residual_v * 1e3:+.3f} mV")
    return result, noise


def trim_and_check(comparator):
    result, _ = trim_comparator(comparator, lambda text: print(text, flush=True))
    print("trim: residual bisection at the chosen code, noise off", flush=True)
    residual = residual_trip(comparator, result.code, result.residual_v)
    print(f"trim_code = {result.code}")
    print(f"estimated_residual_mv = {result.residual_v * 1e3:.4f}")
    print(f"residual_mv = {abs(residual) * 1e3:.4f}")
    print(f"within_1mv = {int(abs(residual) <= 1e-3)}")
    print(f"within_half_mv = {int(abs(residual) <= 0.5e-3)}")


if __name__ == "__main__":
    sys.exit(run_bench("trim", trim_and_check))
