# Gain units: timing against the T-switch

Bits 0 to 3 of `honsar_cdac_half` are the gain units. While `track[i]` is high, bit i's bottom plates follow `in` through a transmission gate and its driver is off. When `track[i]` falls, four inverters act in turn: `pass_bar` rises and `pass` falls, which opens the gate, then `drive` rises and `drive_bar` falls, which turn on the enable devices between the driver and its rails. Each step starts only once the one before has switched, so the gate opens before the driver turns on. The first inverter's slow rise holds the gate's opening until after the T-switch's inner gate has opened.

| Device (each gain bit) | W/L (um) | Why this size |
|---|---|---|
| `Mpass_bar_p` | 0.15/2 | long on purpose: `pass_bar` rises late, so the gate opens after the inner gate |
| `Mpass_n` | 0.3/0.13 | `pass` falls sharply, ahead of the rise of `drive` |
| `Mdrive_p` | 0.15/2 | long on purpose: `drive` rises late, so the enable NMOS turns on after the gate opens |
| `Mpass_bar_n`, `Mpass_p`, `Mdrive_n`, `Mdrive_bar_p`, `Mdrive_bar_n` | 0.15/0.13 | minimum: they act as `track` rises, or last |
| `Mgate_n`, `Mgate_p` | 0.5/0.3 | L = 0.3 um for a low threshold (R2); at most 53 kohm (0.6 V at slow_cold), so 8 units settle in about 19 ns |
| `Menable_p`, `Menable_n` | 0.6/0.13, 0.3/0.13 | as wide as the driver |
| `Mdriver_p`, `Mdriver_n` | 0.6/0.13, 0.3/0.13 | twice the former 0.3 and 0.15 um, so the driver and enable in series settle the bit's rise as the driver alone did |

That is 12 added devices a gain bit and 48 a half. The converter's four halves add 192, and half b's chains sit idle with their `track` on vss.

## Sequence

The times below are in picoseconds from the midpoint of the 150 ps fall of `sample` and `track[3]`, for an input held at the stated level. A device turns off where its gate-source voltage falls through the model's `vth` for the last time, with the lower of drain and source taken for an NMOS and the higher for a PMOS. An enable device turns on where its gate-source voltage rises through `vth`. A "—" marks a device that sits below its threshold at the end of tracking. The rows hold the driver input at 0, the converter's case; at 1 the times move by less than 25 ps, and bit 0 agrees with bit 3 to within 25 ps.

| Corner | Input (V) | Inner PMOS off | Inner NMOS off | Gain PMOS off | Gain NMOS off | Enable NMOS on | Enable PMOS on |
|---|---|---|---|---|---|---|---|
| slow_cold | 0 | — | 453 | — | 1128 | 1753 | 1963 |
| slow_cold | 0.45 | 35 | 294 | — | 919 | 1732 | 1946 |
| slow_cold | 0.6 | 117 | — | 423 | 813 | 1778 | 1992 |
| slow_cold | 0.9 | 282 | — | 875 | — | 1958 | 2180 |
| fast_hot | 0 | — | 258 | — | 746 | 979 | 1164 |
| fast_hot | 0.45 | 58 | 191 | 229 | 672 | 1010 | 1202 |
| fast_hot | 0.6 | 90 | 187 | 364 | 679 | 1054 | 1246 |
| fast_hot | 0.9 | 156 | 163 | 669 | 648 | 1171 | 1365 |

The gain gate opens at least 570 ps after the inner gate at slow_cold and 480 ps after it at fast_hot. That margin counts the edge's brief kick, which lifts two devices just over threshold after they have sat below it: the inner NMOS at 0.6 V to 241 ps, and the gain PMOS at 0.45 V to 256 ps, both at slow_cold. The enable PMOS, which carries the reset level in the converter, turns on at least 835 ps (slow_cold) and 418 ps (fast_hot) after the gate opens, and the enable NMOS at least 625 ps and 233 ps after.

The rise of `track` takes the steps in the same order, so the gate conducts for about two inverter delays before the enable devices turn off. At most 0.4 fC leaves vref through bit 3's enable PMOS in that time, 1.56 us before the sampling instant.

## Tracking, vref current and the driver

| Figure | slow_cold | fast_hot |
|---|---|---|
| Bottom plate of bits 3 and 0 against `in` at the end of tracking, inputs 0 V to 0.9 V, from a start at vref or vss | 0.4 uV at most | 4 uV at most |
| Current of bit 3's enable PMOS while tracking | 0.0002 pA (driver input 0), 3.8 pA (input 1) | 0.7 pA (input 0), 14 pA (input 1) |
| Bit-3 fall (driver input rising) to within 1 mV and 10 mV, before and now | 13.0 and 10.1 ns; 20.3 and 15.3 ns | 6.9 and 4.9 ns; 10.1 and 7.1 ns |
| Bit-3 rise (driver input falling) to within 1 mV and 10 mV, before and now | 39.8 and 30.7 ns; 40.4 and 31.0 ns | 17.4 and 12.8 ns; 18.3 and 13.5 ns |

Half a's whole vref current while tracking equals its current with `track` low, the leakage of the other drivers.

The gain units work as the plan expects. At the gain codes 0 and 15, `dac_step` reads gain errors of +0.0459% and +1.5306% at slow_cold, and −0.0641% and +1.4197% at fast_hot, on the schematic. Those are the shifts that 15 units give in 1024·Cu/(1022·Cu − Cg + Cp). `dac_weights` reads 0.063 LSB at tt and 0.051 LSB at slow_cold with gain code 0 on the schematic, and bits 0 to 3 weigh 0.9998 to 7.9983 units.

## On the drawn half

The drawn half keeps the order, with wider margins than the schematic. Its chain carries 5 to 9 fF of wiring on `pass_bar`, `pass` and `drive` against about 1 fF of gates, so every step after the first one comes later (note "The drawn gain chain ran up to eight times slower than its schematic"). The times below are measured as in the table above, with the driver input at 0, on the extracted half.

| Corner | Input (V) | Inner PMOS off | Inner NMOS off | Gain PMOS off | Gain NMOS off | Enable NMOS on | Enable PMOS on |
|---|---|---|---|---|---|---|---|
| slow_cold | 0 | — | 453 | — | 4820 | 7322 | 8324 |
| slow_cold | 0.45 | 35 | 295 | — | 3969 | 7307 | 8313 |
| slow_cold | 0.6 | 117 | 244 | 844 | 3164 | 7335 | 8348 |
| slow_cold | 0.9 | 281 | — | 2718 | — | 7496 | 8513 |
| fast_hot | 0 | — | 257 | — | 3025 | 3916 | 4691 |
| fast_hot | 0.45 | 58 | 192 | 428 | 2648 | 3931 | 4711 |
| fast_hot | 0.6 | 90 | 187 | 963 | 2534 | 3964 | 4748 |
| fast_hot | 0.9 | 156 | 165 | 2123 | 2087 | 4060 | 4846 |

| Margin, both gain bits, every input | slow_cold | fast_hot | Schematic, slow_cold and fast_hot |
|---|---|---|---|
| Gain gate open after the inner gate | 2.44 ns | 1.96 ns | 570 ps and 480 ps |
| Enable NMOS on after the gain gate opens | 2.41 ns | 0.85 ns | 625 ps and 233 ps |
| Enable PMOS on after the gain gate opens | 3.38 ns | 1.60 ns | 835 ps and 418 ps |

Bit 0 agrees with bit 3 to within 170 ps and sets the smallest enable margins, and a driver input of 1 moves the times by under 40 ps. The gain units start towards their reset level 8.5 ns after the sampling instant at slow_cold, and bit 3's rise then reaches 1 mV in 49.0 ns (slow_cold) and 23.1 ns (fast_hot), its fall in 24.6 ns and 12.8 ns, against 40.4, 18.3, 20.3 and 10.1 ns on the schematic. That difference is the bottom plate's wiring, 72 fF on bit 3, of which the array's buses held 70 fF before the gain block was drawn. Every gain unit is settled within 60 ns of the sampling instant, inside the half cycle before the first decision. While `track` rises, up to 1.9 fC leaves vref through bit 3's enable PMOS (slow_cold, 0 V input), against 0.4 fC on the schematic.

These runs use the scratch deck of "The runs" below, with both halves from `build/extracted_own/honsar_cdac_half.spice` as `make all` writes it from the layout of phase 2. The gain bits' nets and devices there are renamed to the schematic's names by their connections, so that the deck's probes stand unchanged. Run folder `/tmp/helper_layout/timing`, runs `v3_CORNER_INPUT_D`.

## First cut: cause and fix

In the first cut, the drivers kept their old widths with enable devices as wide, the second inverter's NMOS was minimum and the third inverter's PMOS was 1 um long. The enable in series doubled the time of the bit-3 rise at slow_cold, to 81 ns against 40 ns to within 1 mV. Doubling the driver and the enable brings the rise back, and the fall stays faster than the rise. The enable NMOS also turned on only 91 ps after the gate's NMOS had opened at fast_hot and 0 V, because `drive` began to rise as soon as `pass` left avdd. The wider `Mpass_n` and a 2 um `Mdrive_p` move that margin to 233 ps.

## The runs

The sequence, tracking and step figures come from a scratch deck, not in the tree. It held the schematic `honsar_tgate`, `honsar_vcm` and one side's two halves from `build/netlists/`, half a with `track[3:0]` on one source and half b's on vss, and 30 fF on the top plate. The input came through 500 ohm, and `sample` and `track` came from ideal sources with the same 150 ps edges. The kit's models were loaded as `signoff sim` loads them at the corner, with method=gear, reltol=1e-4 and steps of at most 0.1 ns. Runs with steps of at most 20 ps moved the times by up to 20 ps. The DAC figures come from `signoff sim signoff/honsar.toml dac_step --schematic --corner slow_cold,fast_hot` and `signoff sim signoff/honsar_cdac_half.toml dac_weights --schematic --corner tt,slow_cold`.

If you resize the T-switch's inner gate or its first two inverters, or a gain bit's chain, rerun the sequence at fast_hot with a 0 V input first: there the enable NMOS has the least margin (233 ps) and the gate's margin over the inner gate is close to its smallest. On the drawn half the smallest margin is bit 0's enable NMOS at fast_hot and 0 V (851 ps); if you move a track or trunk of the gain block, rerun that case and slow_cold at 0.6 V on the extracted half.
