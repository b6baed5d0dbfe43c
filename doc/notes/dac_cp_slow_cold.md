# Top-plate excess at slow_cold is an unsettled reference, not a device

At 5b103e2, `dac_step` reads the top-plate parasitic Cp as 5.975 units at tt, 7.634 at slow_cold and 6.761 at fast_hot. In femtofarads, with each corner's own unit, that is 228.8 fF, 321.0 fF and 233.6 fF a side. Slow_cold carries about 92 fF a side that tt and fast_hot do not (review case G1; with the 38.3 fF unit of tt the same excess reads 64 fF). No device holds that charge. At slow_cold the deck's operating point fails, and ngspice's transient fallback leaves the 100 nF reference bypass short, so vref is still 2.2 mV low when bit 8 moves. With the reference settled, the same deck reads 5.408 units, which is 227.4 fF.

| Corner | Unit Cu (kit's cap corner) | Cp, bench as it stands | vref at the move | Cp, reference settled |
|---|---|---|---|---|
| tt | 38.30 fF (`cap_typ`) | 5.975 units, 228.8 fF | 0.89997 V | 5.975 units, 228.8 fF |
| slow_cold | 42.05 fF (`cap_wcs`) | 7.634 units, 321.0 fF | 0.89784 V | 5.408 units, 227.4 fF |
| fast_hot | 34.55 fF (`cap_bcs`) | 6.761 units, 233.6 fF | 0.89996 V | 6.761 units, 233.6 fF |

The unit is the kit's `cmim_core` at 5 um: 25 um² at 1.5 fF/um², scaled by 1.1 in `cap_wcs` and 0.9 in `cap_bcs`, plus 20 um of edge at 40 aF/um, which no corner scales. At tt and fast_hot the operating point converges, so the settled column is the same run; vref there was read in the copies with sense sources.

## Cause

At slow_cold, dynamic gmin stepping, true gmin stepping and source stepping all fail in `benches/dac_step.sp`, and ngspice starts from its transient operating point. By default that is 10 us in 100 ns steps (ngspice's README.optran: `optran 1 1 1 100n 10u 0`). The bypass charges through 20 ohm, a time constant of 2 us, so it ends 0.65% short:

| Time | vref |
|---|---|
| 0 (end of the transient operating point) | 0.89417 V |
| 1.88 us (first read) | 0.89771 V |
| 2.0 us (bit 8 moves) | 0.89784 V |
| 2.19 us (second read) | 0.89798 V |

The move is vref·256·Cu/Cs, and the bench divides it by the nominal 0.9 V. A reference 0.24% low makes the move 0.24% short, the rise after the move gives 0.02% back, and Cp reads 2.2 units high. If you divide by `v(vref)` at the move instead, the error is not gone. The reference still rises by 0.14 mV between the move and the second read. After the move, P has 255 units on vref and N has 767, so that rise moves the top-plate difference too. The same run, divided by `v(vref)` at 2.0 us, reads 5.165 units, 0.24 below the settled figure.

The operating point is marginal. A copy of the deck with eight 0 V sense sources added (below) converged at slow_cold, with the SR latch's outputs at 0.53 V, which the first clock edge resolves. That copy reads 5.404 units with vref at 0.89998 V.

The deck runs the 3.2 MHz clock of `adc_source.inc`, so the comparator is not held in reset. The move at 2.0 us falls in an evaluation phase (1.886 us to 2.041 us). Both reads are taken at the end of a reset phase, so the figures below compare two reset states.

## Where the top plate's charge goes

Each top plate was split from its loads by 0 V sources: the DAC side, the T-switch, the comparator input and the 6 fF top wire. Inside copies of the extracted comparator and T-switch, more sources split off the gates of the preamplifier's input pair and the inner switch's NMOS and PMOS. Each current was integrated from 1.88 us to 2.19 us and divided by its top plate's own move (-224 mV on P, +224 mV on N). The DAC side's share is Cp less the blocks outside it. Figures are femtofarads a side, the mean of P and N unless a row names a side.

| Part | tt | slow_cold | fast_hot | slow_cold less tt |
|---|---|---|---|---|
| Input pair gates, falling side (P) | 19.1 | 14.0 | 32.5 | -5.1 |
| Input pair gates, rising side (N) | 41.4 | 41.6 | 38.4 | +0.2 |
| Comparator wiring | 6.4 | 6.4 | 6.5 | 0.0 |
| Inner switch NMOS (2 fingers) | 7.9 | 8.1 | 7.8 | +0.2 |
| Inner switch PMOS (4 fingers, wells on the middle node) | 9.4 | 9.7 | 9.3 | +0.3 |
| T-switch wiring | 13.3 | 13.3 | 13.2 | 0.0 |
| Top wire (`cwtopp`, `cwtopn`) | 5.9 | 5.9 | 5.9 | 0.0 |
| DAC side's own (both halves' `top` to `vss`, the 10 fF strap, the rest by difference) | 155.6 | 156.0 | 155.5 | +0.3 |
| Cp | 228.8 | 227.2 | 233.6 | -1.6 |

No part moves by more than 5 fF from tt to slow_cold. The input pair, in weak inversion with its tail short of headroom at slow_cold, takes less charge there, not more. The comparator, StrongARM included, takes 34.2 fF at slow_cold against 36.7 fF at tt. The inner switch's devices and their well junctions hold 17 fF to 18 fF at every corner. The only part that changes with the corner is the input pair's falling side: 14.0 fF to 32.5 fF, 18.5 fF across the corners. That is the direction dependence described in the note "Top-plate parasitic depends on the direction of the step".

## Linearity

| Move (P down, N up) | Comparator, tt | Comparator, slow_cold | Comparator, fast_hot | T-switch, every corner |
|---|---|---|---|---|
| bit 7, 112 mV | 40.8 fF | 38.7 fF | 44.4 fF | 30.2 fF to 31.0 fF |
| bit 8, 224 mV | 36.7 fF | 34.2 fF | 41.9 fF | 30.3 fF to 31.1 fF |
| bits 8 and 7, 336 mV | 38.5 fF | 35.3 fF | 43.2 fF | 30.7 fF to 31.2 fF |

The reversed move (P up, N down) gives the mirror of every side's figure. The differential Cp is the same to 0.002 units at all three corners (5.976, 5.406 and 6.761 units). Over step size, the differential load moves by at most 5 fF, which is 0.13 units or 0.013% of gain, and everything else on the top plate is extracted capacitance. So the real Cp is a fixed capacitance for the gain code, whatever the step's size or direction. The bench's excess is a fixed share too, since every move scales with vref. That is why it looked like Cp, but it is not on the chip.

## What it means for the gain code

Cp is 227 fF to 234 fF a side at all three corners. What moves, in units, is the unit itself: ±10% with the kit's MIM corner, which the corners tie to slow_cold and fast_hot. The gain units needed, Cg = Cp − 2·Cu, are then 3.4 units at slow_cold, 3.98 at tt and 4.76 at fast_hot, a spread of 1.36 units (0.13%) in place of G1's 1.6 units. With the estimate 1024/(1022 − Cg + Cp) − 1 (not run, since HEAD has no gain units):

| Gain units | slow_cold | tt | fast_hot |
|---|---|---|---|
| 4 | +0.058% | +0.002% | -0.074% |
| 5 | +0.156% | +0.100% | +0.023% |

The best fixed count, 4.08, leaves ±0.066%, so the gain code stays. Its spread, though, is the MIM's process spread, which is fixed on a wafer. Across the three MOS corners and their temperatures, Cp in femtofarads moves by only 6.4 fF, which is 0.17 units or 0.016%. A code set once in production should therefore hold over temperature. A row that uses the code found at tt at every corner mixes the MIM corner into what it reports as drift. A code found by this bench at slow_cold would absorb the reference error: it would read about 5.6 units, about 2 more than the chip needs, which would leave the chip about +0.2% of gain.

## Runs

All runs were at 5b103e2, in a separate worktree after `make all`, on ngspice-45 with one thread a run. The copies are the bench's own `run.sp` and `cells.spice` from its run folder, changed only as stated.

| Run | Changed | Gives |
|---|---|---|
| `signoff sim signoff/honsar.toml dac_step --corner tt,slow_cold,fast_hot` | nothing | 5.975, 7.634, 6.761 units |
| slow_cold copy writing every node | `write` after `tran` | vref over time; the state against a converged operating point |
| slow_cold copy | `optran 1 1 1 100n 100u 0` before `tran` | 5.408 units, vref 0.89998 V; 57 s against 38 s |
| slow_cold copy | bypass 1 nF in place of 100 nF | 5.350 units, vref 0.89998 V |
| copies at three corners | 0 V sources at each top plate's four loads | block shares; 5.975, 5.404, 6.761 units |
| copies at three corners | as above, and sources on the input pair's gates and the inner switch's devices in `cells.spice` | device shares |
| copies at three corners, each | moves reversed; bit 7 alone; bits 8 and 7 | linearity |

## Not checked

- Which node makes the operating point fail at slow_cold.
- Whether any other bench starts from a failed operating point with a short reference: `tracking`, `vcm_load`, `dac_weights`, the model's block runs, the converter runs. The converter decks converge with `.option rshunt` (note "Converter decks found their operating point only by transient fallback"), but that was not rechecked at slow_cold. In a converter run, a reference 0.24% low is a gain error of that size on the first microseconds' codes, about 1.2 LSB at full scale.
- Temperature apart from the MOS and MIM corners, for example tt at -20 C.
- Mismatch samples, the drawn top level's wiring, and the gain units themselves.
- Cp from the totals of the bit-7 and bits-8-and-7 moves. Each bit's own wiring to the top plate adds to its weight, so only the block charges were compared across step sizes.

If you keep a bench that moves the DAC against vref, start it with the reference settled. A longer transient operating point does that (`optran 1 1 1 100n 100u 0`, 19 s more at slow_cold), or a DC operating point that converges. Print `v(vref)` at the move beside the figure. Then read G1's gain code again at slow_cold: the settled Cp asks for 3 units there, where this bench as it stands asks for 5 or 6.
