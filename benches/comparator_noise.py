"""Honsar comparator input-referred noise, an estimate from .noise"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honsar.comparator_bench import run_bench  # noqa: E402

# Band of the estimate
# ngspice's devices are silent in transient and it has no periodic noise analysis, so the figure is
# the .noise of the preamplifier and trim DAC with the latch in reset, integrated over this band.
LOWEST_HZ = 1e3
HIGHEST_HZ = 1e9


def measure(comparator):
    print(f"comparator_noise: .noise from {LOWEST_HZ:g} Hz to {HIGHEST_HZ:g} Hz at trim code 15", flush=True)
    noise = comparator.noise_rms(15, LOWEST_HZ, HIGHEST_HZ)
    print(f"noise_mv = {noise * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(run_bench("comparator_noise", measure))
