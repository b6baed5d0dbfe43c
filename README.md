# Honsar

Honsar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2 for battery-powered sensor chips. Its input is sampled on the top plates of a split binary capacitor DAC by CMOS T-switches. The comparator is a preamplifier with a PMOS input pair in weak inversion on NMOS diode loads in strong inversion, followed by a StrongARM latch and an SR latch, and a 5-bit current DAC at the preamplifier outputs trims its offset. Synchronous SAR logic in SystemVerilog runs the conversion. Every device is sg13_lv, on a 1.08 V to 1.32 V supply, from -20 C to 85 C.

The weak-inversion input pair is what sets the comparator apart. The loads' offset and noise, referred to the input, shrink by the factor 2nVT/Vov of the loads, at the price of a preamplifier gain of only about 3, so the latch's own offset still counts.

```
 vinp ──[T-switch]──┬── topp ─────────┐                  trim[4:0]
   │      vcm ┘     │                 │                      │
   └──► DAC, P side (halves a, b)     ├──► preamplifier ──► trim DAC ──► StrongARM ──► SR latch ──► comp, valid
        gain units of half a track    │    (tail mirror from ibias)          ▲
 vinn ──[T-switch]──┬── topn ─────────┘                                      │
   │      vcm ┘     │                          vref ──► vcm divider        clk ──► clock buffer ──► clk_logic
   └──► DAC, N side (halves a, b)                                                       │
              ▲                                                                         ▼
              └───── pa, pb, na, nb, sample, track[3:0] ◄──── SAR logic ◄──── comp, gain[3:0]
```

## Results

The figures below come from the CI run of commit 91734dc (`.ci/run` on a clean clone with an empty HOME, 21 minutes 26 seconds and 135.6 CPU-minutes on 8 cores). Every analog leaf cell is drawn, and every figure that runs through one comes from its extracted netlist (C only; the DAC half from the project's own extraction, see Layout). The macro's top-level wiring stays an estimate. SNDR and DNL come from the error and noise model, whose parameters come from block runs at the same corner. Each figure names the bench and the corner that gave the worst value. `doc/datasheet.md` has every row at every corner.

The drawn DAC misses its gain. Its top-plate parasitic Cp reads 6.0 to 7.6 units of the 5 um unit against the 2 units that a binary DAC without a dummy needs (Cp = 2·Cu), so every DAC step is 0.39% to 0.55% short. That fails `dac_gain_error_low`, the largest code error of `adc_run` at tt (2.34 LSB against 2) and the model's SNDR at fast_hot (56.05 dB against 57, where the full-scale sine now clips). The configurations of the five drawn cells end in SIGNOFF PASS; `signoff/honsar.toml` ends in SIGNOFF OPEN, with these rows in `signoff/pending` with their analysis: a unit large enough for Cp = 2·Cu (near 10 um) breaks the tracking and supply current rows, so the way on is a smaller Cp outside the DAC or a DAC whose termination is not Cp. The planted fault that narrows the T-switch's outer NMOS aims at `sndr`, which now misses without it, so signoff counts it as catching nothing and it is listed there too; it moved `sndr` at slow_cold from 57.87 dB to 56.32 dB.

| Figure | Limit | Result | Bench and corner |
|---|---|---|---|
| Largest code error, eight consecutive conversions of a sine at 200 kS/s | ≤ 2 LSB | 2.34 LSB, missed | `adc_run`, tt |
| Analog supply current at 200 kS/s | ≤ 30 uA | 15.78 uA | `adc_run`, tt |
| SAR logic power at 200 kS/s (stretch, reported) | | 20.4 uW | `sar_flow`, typical Liberty corner |
| Largest code error, eight held inputs, trimmed at the corner | ≤ 2 LSB | 2 LSB | `adc_dc`, every corner |
| Largest difference of the model's codes from the transistors' for those inputs | ≤ 1 LSB | 0 LSB | `adc_dc`, every corner |
| SNDR, full-scale 10 kHz sine, fixed-seed mismatch, noise on (model) | ≥ 57 dB | 56.05 dB, missed (57.22 dB at tt, 57.87 dB at slow_cold) | `model`, fast_hot |
| Largest DNL (model, stretch) | ≤ 0.5 LSB | 0.231 LSB | `model`, fast_hot |
| Model's tracking harmonics against both T-switches on transistors | within 20% | 0.45% (0.2425 against 0.2414 mV) | `model`, slow_cold |
| DAC bit-8 step against vref/2 | within ±0.05% | -0.547% to -0.387%, missed | `dac_step`, slow_cold and tt |
| Largest bit weight error of the drawn DAC half | ≤ 0.25 LSB | 0.063 LSB | `dac_weights`, slow_cold, in `honsar_cdac_half.toml` |
| Harmonics of a tracked full-scale 10 kHz sine | ≤ 0.3 mV rms | 0.245 mV (0.240 mV with the T-switch's own configuration) | `tracking`, slow_cold |
| Largest difference of vcm from vref/2 at the sampling instants | ≤ 5 mV | 2.24 mV | `vcm_load`, slow_cold, in `honsar_vcm.toml` |
| Slowest 10% to 90% edge of the buffered clocks | ≤ 0.5 ns | 0.166 ns | `clock_edges`, slow_cold, in `honsar_clkbuf.toml` |
| T-switch on-resistance, held error, full-scale droop | ≤ 7 kohm, ≤ 0.5 LSB, ≤ 0.25 LSB | 1.47 kohm, 0.436 LSB, 0.190 LSB | `switch`, slow_cold and fast_hot |
| Comparator offset sigma before trim, 40 samples | ≤ 3 mV | 1.876 mV | `comparator_offset`, tt |
| Offset sigma predicted by the offset equation, 2 samples | ≤ 3 mV | 1.64 and 1.59 mV as written, 1.78 and 1.70 mV with Iload/Iin | `offset_equation`, tt |
| Samples within 1 mV after the production trim, of 40 | ≥ 95% | 100% | `trim`, slow_cold |
| Samples within 0.5 mV after the production trim, of 40 (stretch) | ≥ 95% | 85%, missed | `trim`, slow_cold |
| Trimmed residual without mismatch | ≤ 1 mV | 0.82 mV | `trim`, fast_hot |
| Trim carry steps over the mean step | 0.5 to 1.5 | 1.00 to 1.12 | `trim_codes`, slow_cold |
| Comparator resolve time for ±0.9 mV | ≤ 150 ns | 6.04 ns | `comparator_speed`, fast_hot, in both configurations |
| Comparator input-referred noise, an estimate from .noise, on its schematic | ≤ 0.4 mV | 0.307 mV | `comparator_noise`, fast_hot |
| Worst setup and hold slack of the routed SAR logic, 5% derate | ≥ 0 ns | 5.08 ns and 0.13 ns | `sar_flow`, slow and fast Liberty corners |
| Routing DRC and antenna violations of the SAR logic | 0 | 0 | `sar_flow` |
| Failed checks of the SAR logic bench, and outputs unknown after reset | 0 | 0 and 0 | `sar_logic` |
| DRC errors and LVS of every drawn cell | 0, match | 0, match | the five cells' configurations |
| Farthest N+ from a substrate tie, wide-metal spacing violations | ≤ 20 um, 0 | 6.4 um, 0 | `scripts/kit_rules.py` on every drawn GDS |

The whole converter takes 39.34 uW at 200 kS/s, 18.94 uW of it analog (15.78 uA at 1.2 V, of which the divider now draws about 1.15 uA) and 20.4 uW in the logic. With the model's SNDR of 57.22 dB at tt (9.21 effective bits) its Walden figure of merit is 331 fJ a conversion step (160 fJ for the analog part alone) and its Schreier figure of merit 151.3 dB.

The offset equation, evaluated from single-device Monte Carlo at tt, predicts 0.86 of the comparator Monte Carlo's 1.876 mV as the specification writes it, and 0.93 with the ratio of load to input current in its referral, since each load also carries half the trim DAC's current. Both are within 20%, and the rest lies within the sampling error of a sigma from 40 samples (about 11%) and of the latch's sigma from 20 latches (about 16%).

The stretch row of 0.5 mV after trim is missed in 6 of 40 samples (0.55 mV to 0.65 mV). In five of them the counts at the two codes around the flip were all zeros and all ones, so the procedure could not tell which code is nearer and kept the lower one; in the sixth the upper code's count (15 of 16) was the nearer half and its step still left 0.60 mV. A count of 16 decisions tells nothing beyond about 0.3 mV (two noise sigmas at slow_cold), so meeting 0.5 mV in every such case needs a step of at most 0.8 mV there, which with 31 steps is a span below the 12.6 mV that the trim span row asks. The counts now carry the comparator's whole noise estimate, preamplifier and latch (0.16 mV at slow_cold), as the review's case Q3 asks, where they carried the preamplifier's alone; with that draw of noise 5 samples tie where 3 did. `signoff/pending` lists it with this analysis, and the tie break of the on-chip trim is the next attempt.

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds two terms in quadrature: the preamplifier and trim DAC, integrated at the preamplifier output in reset and divided by its gain, and the StrongARM input pair, biased at its evaluation operating point read from a transient, integrated over the evaluation time read from the same transient and referred through the preamplifier gain. The StrongARM's cross-coupled pairs are left out, so the latch term is a lower bound. The row is judged on the comparator's schematic with its estimated wire loads, the view that the specification gives, and the bench prints the extracted comparator's estimate beside it (`noise_configured_mv`), which is lower because the drawn preamplifier outputs carry more capacitance.

## Benches

Each bench of `signoff/honsar.toml` runs at tt, slow_cold and fast_hot unless a row names fewer, on the extracted cells. The CPU-minutes are those of all its runs in the CI run named under Results, sampled from `/proc` once a second by `scripts/cpu_by_bench.py`, which `.ci/run` prints as a table.

| Configuration | Bench | What it runs | Rows | CPU-minutes |
|---|---|---|---|---|
| `honsar` | `switch` | T-switch, divider and DAC: R_on sweep, droop, switch-off steps, bit-8 settling | `switch_on_resistance`, `switch_hold_error`, `switch_full_scale_droop`, `dac_settling` | 0.9 |
| `honsar` | `tracking` | both T-switches tracking a full-scale 10 kHz sine onto the DAC | `tracking_harmonics` | 2.6 |
| `honsar` | `dac_step` | bit-8 step on the held top plates | `dac_gain_error_low`, `dac_gain_error_high` | 1.2 |
| `honsar` | `preamp_op` | preamplifier and trim DAC cells: operating point, gain, trim step and span, tail over the supply | `preamp_*`, `latch_overdrive`, `trim_span`, `trim_step` | 0.3 |
| `honsar` | `latch_speed` | clock buffer, StrongARM and SR latch cells | `latch_resolve`, `latch_decisions`, `latch_reset` | 0.6 |
| `honsar` | `comparator_offset` | one staircase a sample, -10 mV to +10 mV, in 0.5 mV steps within 5 mV and 1 mV steps beyond | `offset_sigma` (40 samples at tt) | 13.7 |
| `honsar` | `comparator_speed` | trip by a coarse and a fine staircase, then ±0.9 mV about it, codes 15 and 16 | `resolve_time` | 1.3 |
| `honsar` | `comparator_noise` | `.noise` of the comparator in reset, and of the StrongARM pair at its evaluation bias | `comparator_noise` | 2.6 |
| `honsar` | `trim_codes` | clocked trip at codes 0, 7, 8, 15, 16, 23, 24 and 31 | `trim_carry_low`, `trim_carry_high` | 4.6 |
| `honsar` | `trim` | noise estimate, production trim procedure, then the residual from one staircase about the procedure's estimate | `trim_residual` (40 samples at slow_cold), `trim_residual_nominal` | 54.7 |
| `honsar` | `adc_run` | whole converter, eight consecutive conversions of a sine | `function_typical`, `supply_current` (tt) | 4.0 |
| `honsar` | `adc_dc` | trim search, eight held inputs in consecutive conversions, and the model with noise off on its own runs | `dc_accuracy`, `model_agreement` | 17.9 |
| `honsar` | `model` | bit steps of the DAC, switch and comparator runs, then the error and noise model on 8192 conversions of a sine | `sndr`, `dnl`, `model_tracking` (slow_cold) | 3.2 |
| `honsar` | `offset_equation` | operating point, 200 copies each of the input device and the load, 20 StrongARM and SR latches | `offset_predicted` (2 samples at tt) | 1.1 |
| `honsar` | `sar_flow` | the stock OpenROAD flow on the SAR logic, and a gate-level activity run for its power | `logic_setup_slack`, `logic_hold_slack`, `logic_violations`, `logic_power` | 0.9 (sampled; its short tool runs fall between samples) |
| `honsar` | `sar_logic` | self-checking logic bench and reset test in Icarus | `logic_bench`, `logic_reset` | under 0.1 |
| `honsar` | planted faults | the T-switch's two faults and the logic's, each rerun at every corner of its row | | 5.4 |
| `honsar_comparator` | `comparator_speed` | as above, the comparator alone | `resolve_time` | 1.6 |
| `honsar_cdac_half` | `dac_weights` | a step of each bit of the extracted half, loaded by the rest of its side, the switches and the comparator | `dac_weight_error` | 4.4 |
| `honsar_tgate` | `tracking` | as above, with the extracted T-switch | `tgate_tracking_harmonics` | 2.6 |
| `honsar_vcm` | `vcm_load` | both T-switches sampling a full-scale sine at 200 kS/s, vcm read at the sampling instants | `vcm_error` | 2.9 |
| `honsar_clkbuf` | `clock_edges` | the buffered clocks loaded by the comparator and the logic's clock buffer input | `clock_edge` | 4.0 |
| each drawn cell | DRC, LVS, extraction | the kit's KLayout deck, Magic and Netgen | | 0.3 a cell for DRC; LVS and extraction take seconds |

Each drawn cell's own configuration judges that cell alone: DRC in the kit's deck, LVS, extraction, and its locked row at the three corners. Its bench reads the cell's neighbours from their own netlists under `build/`, as the comparator's reads the clock buffer's.

The comparator benches run ngspice at a relative tolerance of 1e-3 with steps of up to 10 ns, against the configuration's 1e-4. On the extracted comparator this gave the same decisions of an offset staircase and the same eight codes of `adc_dc` at tt in a half and a third of the time. Where ngspice gives up an analysis at that tolerance, the comparator session repeats it whole at 1e-4 and says so in its output. The converter runs (`adc_run`, the long record and the held inputs of `adc_dc`, all through `honsar/converter_bench.py`) repeat a stopped analysis once in a new ngspice with steps of at most 2 ns at the same tolerance, announce it, keep the first log beside the second, and fail on a second stop. The repeat can't stay in the deck, since the co-simulated logic can't be started twice in one ngspice, nor go to 1e-4, where the converter's operating point fails since the DAC was drawn (doc/notes/cosim_repeat_in_deck.md).

## Layout

Every leaf cell of the analog macro is drawn by one Magic Tcl script under `layout/`, with the kit's device generators, ports labelled on metal, and substrate and n-well ties within LU.b. `make layout` writes each GDS under `build/layout/`, and `make layout-plot` the plots below. Each cell has a configuration of its own that judges it alone: DRC in the kit's deck, LVS, extraction, and its one locked row at tt, slow_cold and fast_hot. The macro's top level, the placement of the cells and the wiring between them, stays SPICE (`spice/honsar_adc.spice` and `spice/honsar_cdac.spice`) with estimated wire loads.

| Cell | Size | Drawn as | Configuration and row | Extraction |
|---|---|---|---|---|
| `honsar_comparator` | 47.6 um × 128.2 um | preamplifier, trim DAC, StrongARM and SR latch in rows; the input pair a cross-quad | `honsar_comparator.toml`, `resolve_time` | Magic, C only |
| `honsar_cdac_half` | 239.9 um × 162.7 um | 511 units of 5 um in a 16 × 32 array about its centre, a ring of dummies, the drivers of bits 4 to 8 in rows below and beside them the gain units' gates, timing chains and tri-stated drivers of bits 0 to 3 | `honsar_cdac_half.toml`, `dac_weight_error` | the project's own: Magic's, less the share over the MIMs (under 2 s) |
| `honsar_tgate` | 11.3 um × 51.1 um | the switch devices in fingers under 12 um, each switch PMOS in an n-well of its own on the middle node | `honsar_tgate.toml`, `tgate_tracking_harmonics` | Magic, C only |
| `honsar_vcm` | 81.8 um × 35.9 um | eight rhigh segments of 30 um in one row with a dummy at each end, and two cmim of 30 um | `honsar_vcm.toml`, `vcm_error` | Magic, C only |
| `honsar_clkbuf` | 6.7 um × 13.3 um | one row of three inverters | `honsar_clkbuf.toml`, `clock_edge` | Magic, C only |

![Drawn comparator](doc/honsar_comparator_layout.png)

The comparator holds, from the bottom, the logic rows (SR latch, StrongARM and the trim DAC's inverters), the preamplifier loads and the link resistor, the input pair as a cross-quad in one n-well tied to its common source with dummies at both ends, the tail and its mirror, and the trim DAC's 8 by 4 array of unit cells, with each binary group spread about the array's centre. Every row has its own tap strip. The load pieces are placed ABBA, which puts outp on the outer pieces, so its extracted wiring is about 106 fF against 98 fF on outn; the offset that this leaves is common to every sample and is trimmed with the rest.

![Drawn DAC half](doc/honsar_cdac_half_layout.png)

The DAC half is the leaf of the DAC: each side is two instances of it, so one extraction serves all four halves. Every bit lies about the array's centre, bit 0 beside it, with one inner dummy. The bottom-plate buses run on Metal3 under each row and Metal4 stubs and trunks, under the Metal5 bottom plates; the top plate is a TopMetal1 grid of row strips joined by two column strips. The ring dummies have both plates on vss and only a small TopMetal1 patch on their far side, so that they do not face the edge units' top plates. Magic's extraction gives TopMetal1 over a MIM a fringe to the substrate that the MIM's electrodes shield on the chip, so both configurations simulate `build/extracted_own/honsar_cdac_half.spice`, Magic's netlist less that share, which `scripts/extract_cdac_half.py` measures on a copy whose MIMs read as plain Metal5 (9 fF of 72 fF a half). Even so the top-plate parasitic reads 5 to 6.8 units as the input sees it, against the 2 that a binary DAC without a dummy needs, and the gain units take the excess out (section Gain code). The gain units' devices sit in three rows to the right of the drivers, below the array, which did not move; their timing chains run on tracks that never neighbour each other, since the first layout's coupling made the chain eight times slower than the schematic (`doc/notes/gain_chain_wire_coupling.md`).

![Drawn T-switch](doc/honsar_tgate_layout.png) ![Drawn divider](doc/honsar_vcm_layout.png) ![Drawn clock buffer](doc/honsar_clkbuf_layout.png)

The kit's PSP models of sg13_lv devices change far more with a finger's width than a wide device should (at slow_cold a single 42 um PMOS finger conducts under a fiftieth of what fingers of 6 um give for the same width), so every finger is under 12 um and the schematics give each device its drawn fingers as `ng`. Magic writes the divider's rhigh without its nSD and EXTBlock layers, so its script adds them to the GDS. `scripts/kit_rules.py` measures LU.b and the wide-metal spacing on every drawn GDS in CI (farthest N+ 6.4 um from a substrate tie in the comparator and the T-switch).

## Commands

Check the switch, the divider and the DAC at the typical corner while you design (about a minute):

```
make quick
```

Convert a sine at the typical corner on transistors and print the codes:

```
make sine
```

Run the tests, then the whole sign-off:

```
make test
```

`make test` runs the Python tests, the project's rule script on every drawn GDS, and then `signoff run` on the six configurations side by side: `signoff/honsar.toml` (the converter) and `honsar_comparator`, `honsar_cdac_half`, `honsar_tgate`, `honsar_vcm` and `honsar_clkbuf` (each drawn cell alone). Each line of their output starts with the configuration's name. The project needs the sign-off command `signoff`, as well as ngspice with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout with its Python module (named by `PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts and their ihp-sg13g2 platform (named by `FLOW_HOME`), and Python 3 with numpy, scipy and pytest. The datasheet's plots need matplotlib as well. `.ci/run` installs the packages. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two longer runs stay outside CI, and their results are recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives | `doc/crossings.md` |
| `make trim-temperatures` | the trim with 40 mismatch samples at 27 C and 85 C (`JOBS=N` keeps it to N cores) | `doc/trim_temperatures.md` |
| `make long-record` | 64 consecutive conversions of a near-full-scale sine on transistors at every corner | `doc/long_record.md` |
| `make flow` | the SAR logic through the OpenROAD flow into `build/flow`, with its figures | printed |
| `make datasheet RUN=folder RUN_NAME='...'` | the datasheet's results tables and plots from a finished run of both configurations | `doc/datasheet.md` and its plots |

## Ports of the analog macro

| Port | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | in | Differential input, 0.45 V common mode, ±0.9 V full scale |
| `vref` | in | 0.9 V reference, also the DAC's upper rail |
| `ibias` | in | 1 uA bias, sunk by the chip's bias block |
| `clk` | in | 3.2 MHz clock, 16 cycles a conversion |
| `trim4` to `trim0` | in | Static trim code, code 15 or 16 at mid-scale |
| `sample` | in | Track while high, from the SAR logic |
| `track3` to `track0` | in | Gain units of bits 3 to 0 of each side's half a follow the input pin while high, from the SAR logic |
| `pa8`..`pa0`, `pb8`..`pb0`, `na8`..`na0`, `nb8`..`nb0` | in | DAC driver inputs. A 1 on an a input pulls that half to vss, a 0 on a b input lifts it to vref |
| `comp`, `valid` | out | Decision (1 when the held vinp is above vinn) and its valid flag |
| `clk_logic` | out | Buffered clock for the SAR logic |
| `avdd`, `vss` | supply | 1.08 V to 1.32 V |

The SAR logic `honsar_sar` has the inputs `clk`, `rst_n`, `comp` and the static gain code `gain[3:0]`, and drives `sample`, `track[3:0]`, the DAC inputs, `data[9:0]` and `eoc`. It acts on the falling clock edge. The input is tracked for 5 cycles, 10 decisions follow, and one cycle returns the DAC to reset. Each `track[i]` is high with `sample` where `gain[i]` is set. The code is offset binary, 512 at zero input, and `eoc` is high for the cycle after the last decision.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells. `honsar_cdac_half.sch` and `honsar_trimdac.sch` are typed out by `scripts/make_cdac.py` and `scripts/make_trimdac.py` |
| `spice/` | The comparator, the DAC side (two halves) and the analog macro above the leaf cells |
| `layout/` | The Magic script of each drawn cell |
| `rtl/` | SAR logic |
| `flow/` | The SAR logic's settings for the OpenROAD flow, its constraints, and the script that runs it |
| `benches/` | ngspice decks, command benches and the logic testbench |
| `honsar/` | Measurement code, the production trim procedure, the error and noise model and the offset equation |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configuration of the crossings, outside CI |
| `doc/` | Datasheet with its plots, design review table, notes on design failures and the records of the runs outside CI |
| `scripts/` | Schematic generators, the DAC half's own extraction, the kit rule script, the layout plot, the CI's CPU sampler and the datasheet's tables and plots |
| `tests/` | Python tests, their cases and the planted faults |
