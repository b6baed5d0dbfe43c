# The DAC half's own extraction

Both configurations simulate the drawn DAC half from `build/extracted_own/honsar_cdac_half.spice`, which `make all` writes with `scripts/extract_cdac_half.py` from `build/layout/honsar_cdac_half.gds`. It is Magic's extraction of the half, with the extraction settings of the sign-off's own (C only, no resistance), less the share of `top`'s capacitance to the substrate that Magic gives TopMetal1 over the MIMs and the chip does not have. Every other element is Magic's; the transistors get `pre_layout=0`, as in the sign-off's own extraction.

## How the share is measured

The script flattens the GDS and extracts two copies at once:

| Copy | What it holds | `top` to `vss`, 5 um unit |
|---|---|---|
| drawn | the half as drawn | 72.15 fF |
| MIMs as Metal5 | the same, with the MIM and its vias taken away, so that each MIM area reads as the Metal5 bottom plate under it | 63.03 fF |

The difference, 9.12 fF a half (12.6% of the capacitor; 10.63 fF while the ring dummies had whole plates), is the share: on the chip the MIM's electrodes shield TopMetal1 from the substrate at least as well as plain Metal5 does. The script fails if either extraction fails, if it finds no capacitor from `top` to `vss` or two of them, or if the share is negative or above the capacitor. It takes under a second.

## What the share is not

Magic does not give TopMetal1 over a MIM its area capacitance to the substrate; it gives its edges a fringe. Single plates of TopMetal1 extracted alone show this:

| TopMetal1 plate, square | Under it | To the substrate |
|---|---|---|
| 20 um | nothing | 5250 aF (area 2260 aF, edges 2990 aF) |
| 20 um and 40 um | Metal5, 2 um larger on each side | 32.1 aF for each um of edge, no area term |
| 20 um and 40 um | MIM and Metal5 | 34.8 aF for each um of edge, no area term |

So Metal5 takes little more than the MIM does, and most of the 85.4 fF stays on the chip's side of the ledger:

| Part of `top` to `vss`, 5 um unit | fF | Measured by |
|---|---|---|
| Coupling of the top plate to the ring dummies' top plates, which are on vss | 28.8 | a copy with the dummies' TopVia1 ties taken away (drawn before the dummies lost their plates; taking the plates away cut 11.8 fF) |
| Share over the MIMs, taken out | 10.6 | the copy with MIMs as Metal5 |
| TopMetal1 fringe to the substrate that Metal5 does not take either | about 46 | the rest |

A first cut of the script also took out TopMetal1's area term over the MIMs (5.649 aF/um² of the kit's extraction rules). At a 6.75 um unit that share came out above the capacitor, and the script stopped; the plates above show why.

## Results

Cp and gain error from `signoff sim signoff/honsar.toml dac_step --corner CORNER`, on the own extraction:

| Unit | Corner | Cp, units | `dac_step.gain_error_pct` | Run folder |
|---|---|---|---|---|
| 5 um | slow_cold | 6.06 | -0.395% | build/work_cdac2/run4_slow_cold |
| 5 um | tt | 6.70 | -0.457% | build/work_cdac2/run4_tt |
| 5 um | fast_hot | 7.56 | -0.540% | build/work_cdac2/run4_fast_hot |
| 12.5 um (trial) | tt | 2.60 | -0.058% | build/work_cdac2/big/run_dac_tt |
| 5 um, `top` to `vss` set to 0 in both halves (trial) | tt | 2.85 | -0.083% | build/work_cdac2/zero/run_tt |

The limit is ±0.05%, that is Cp within 1.49 to 2.51 units. The top plate's capacitance to vss grows about as the unit's side (74.8 fF at 5 um, 204.5 fF at 12.5 um after the share), while Cu grows as its square, so Cp in units falls only slowly and Cp = 2·Cu needs a unit above 12.5 um. Even with no capacitance from `top` to `vss` in the halves, the switches, the comparator, the top wire and the half's own coupling to its driver nets make 2.85 units at 5 um, above the 2.51 that the rows allow. At 12.5 um `tracking_harmonics` reads 2.28 mV at slow_cold against 0.3 mV (build/work_cdac2/big/run_tracking_slow_cold); at 5 um it reads 0.376 mV already (build/work_cdac2/run5_tracking_slow_cold). The unit stays 5 um, and `dac_gain_error_low` fails at every corner.

The ring dummies now carry TopMetal1 only over one MIM contact, which took `top` to `vss` from 74.8 fF to 63.0 fF a half (note "Extracted Cp of the DAC half holds a share that the layout does not have"). If you take this further, cut Cp where it is real before you grow the unit: the switches and the comparator. Read the share again with `make build/extracted_own/honsar_cdac_half.spice` after any change to the array.
