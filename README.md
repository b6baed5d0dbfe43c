# Honsar

Honsar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2 for battery-powered sensor chips. Its input is sampled on the top plates of a split binary capacitor DAC by CMOS T-switches. The comparator is a preamplifier with a PMOS input pair in weak inversion on NMOS diode loads in strong inversion, followed by a StrongARM latch and an SR latch, and a 5-bit current DAC at the preamplifier outputs trims its offset. Synchronous SAR logic in SystemVerilog runs the conversion. Every device is sg13_lv, on a 1.08 V to 1.32 V supply, from -20 C to 85 C.

The weak-inversion input pair is what sets the comparator apart. The loads' offset and noise, referred to the input, shrink by the factor 2nVT/Vov of the loads, at the price of a preamplifier gain of only about 3, so the latch's own offset still counts.

```
 vinp ──[T-switch]──┬── topp ─────────┐                  trim[4:0]
          vcm ┘     │                 │                      │
         DAC, P side (1022 Cu)        ├──► preamplifier ──► trim DAC ──► StrongARM ──► SR latch ──► comp, valid
         drivers on vref              │    (tail mirror from ibias)          ▲
 vinn ──[T-switch]──┬── topn ─────────┘                                      │
          vcm ┘     │                          vref ──► vcm divider        clk ──► clock buffer ──► clk_logic
         DAC, N side (1022 Cu)                                                          │
              ▲                                                                         ▼
              └──────────── pa, pb, na, nb, sample ◄──────────── SAR logic ◄──── comp
```

## Results

The figures below come from the CI run of commit 8d06f47 (`.ci/run` on a clean clone with an empty HOME, 28 minutes 4 seconds on 8 cores, 195.2 CPU-minutes). Both configurations ended in SIGNOFF PASS. A clean-clone run of commit 03a6566 gave the same figures in 31 minutes 5 seconds and 218.5 CPU-minutes, which is over the 200 CPU-minutes that CI may use, so the run time stays listed in `signoff/pending`. The comparator is drawn, and every figure that runs through it comes from its extracted netlist (C only). The T-switches, the DAC, the divider and the clock buffer stay schematic, with estimated wire loads. SNDR and DNL come from the error and noise model, whose parameters come from block runs at the same corner. Each figure names the bench and the corner that gave the worst value. `doc/datasheet.md` has every row at every corner, and the open items are in `signoff/pending`, which CI prints.

| Figure | Limit | Result | View | Bench and corner |
|---|---|---|---|---|
| Largest code error, eight consecutive conversions of a sine at 200 kS/s | ≤ 2 LSB | 0.56 LSB | extracted comparator, schematic switches and DAC | `adc_run`, tt |
| Analog supply current at 200 kS/s | ≤ 30 uA | 14.46 uA | extracted comparator, schematic switches and DAC | `adc_run`, tt |
| SAR logic power at 200 kS/s (stretch, reported) | | 20.4 uW | routed logic, typical Liberty corner | `sar_flow` |
| Largest code error, eight held inputs, trimmed at the corner | ≤ 2 LSB | 1 LSB | extracted comparator, schematic switches and DAC | `adc_dc`, fast_hot |
| Largest difference of the model's codes from the transistors' for those inputs | ≤ 1 LSB | 0 LSB | model against transistors | `adc_dc`, every corner |
| SNDR, full-scale 10 kHz sine, fixed-seed mismatch, noise on | ≥ 57 dB | 60.66 dB | model | `model`, slow_cold |
| Largest DNL (stretch) | ≤ 0.5 LSB | 0.055 LSB | model | `model`, fast_hot |
| Model's tracking harmonics against both T-switches on transistors | within 20% | 0.39% (0.2379 against 0.2370 mV) | model and schematic switches | `model`, slow_cold |
| Comparator offset sigma before trim, 40 samples | ≤ 3 mV | 1.876 mV | extracted | `comparator_offset`, tt |
| Offset sigma predicted by the offset equation, 2 samples | ≤ 3 mV | 1.65 and 1.59 mV as written, 1.80 and 1.70 mV with Iload/Iin | single-device Monte Carlo | `offset_equation`, tt |
| Samples within 1 mV after the production trim, of 40 | ≥ 95% | 100% | extracted | `trim`, slow_cold |
| Samples within 0.5 mV after the production trim, of 40 (stretch) | ≥ 95% | 92.5%, missed | extracted | `trim`, slow_cold |
| Comparator resolve time for ±0.9 mV | ≤ 150 ns | 6.05 ns | extracted | `comparator_speed`, fast_hot, in both configurations |
| Comparator input-referred noise, an estimate from .noise | ≤ 0.4 mV | 0.307 mV | schematic | `comparator_noise`, fast_hot |
| Worst setup and hold slack of the routed SAR logic, 5% derate | ≥ 0 ns | 5.08 ns and 0.13 ns | routed logic | `sar_flow`, slow and fast Liberty corners |
| Routing DRC and antenna violations of the SAR logic | 0 | 0 | routed logic | `sar_flow` |
| DRC errors and LVS of the drawn comparator | 0, match | 0, match | layout | `signoff/honsar_comparator.toml` |
| Farthest N+ from a substrate tie, wide-metal spacing violations | ≤ 20 um, 0 | 6.4 um, 0 | layout | `scripts/kit_rules.py` |
| Harmonics of a tracked full-scale 10 kHz sine | ≤ 0.3 mV rms | 0.237 mV | schematic switches and DAC, extracted comparator | `tracking`, slow_cold |
| DAC bit-8 step against vref/2 | within ±0.05% | -0.029% to +0.027% | schematic DAC, extracted comparator | `dac_step`, fast_hot and slow_cold |
| Trim carry steps over the mean step | 0.5 to 1.5 | 1.00 to 1.12 | extracted | `trim_codes`, slow_cold |
| Trimmed residual without mismatch | ≤ 1 mV | 0.88 mV | extracted | `trim`, fast_hot |
| Failed checks of the SAR logic bench, and outputs unknown after reset | 0 | 0 and 0 | RTL | `sar_logic` |

The whole converter takes 37.75 uW at 200 kS/s, 17.35 uW of it analog (14.46 uA at 1.2 V) and 20.4 uW in the logic. With the model's SNDR of 61.23 dB at tt (9.88 effective bits) its Walden figure of merit is 200 fJ a conversion step (92 fJ for the analog part alone), and its Schreier figure of merit 155.5 dB.

The offset equation, evaluated from single-device Monte Carlo at tt, predicts 0.86 of the comparator Monte Carlo's 1.876 mV as the specification writes it, and 0.93 with the ratio of load to input current in its referral, since each load also carries half the trim DAC's current. Both are within 20%, and the rest lies within the sampling error of a sigma from 40 samples (about 11%) and of the latch's sigma from 20 latches (about 16%).

The stretch row of 0.5 mV after trim is missed in 3 of 40 samples (0.53 to 0.63 mV). In each, the counts at the two codes around the flip were all zeros and all ones, so the procedure could not tell which code is nearer and kept the lower one. A count of 16 decisions tells nothing beyond about 0.3 mV (two noise sigmas at slow_cold), so meeting 0.5 mV in every such case needs a step of at most 0.8 mV there, which with 31 steps is a span below the 12.6 mV that the trim span row asks. `signoff/pending` lists it with this analysis.

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds two terms in quadrature: the preamplifier and trim DAC, integrated at the preamplifier output in reset and divided by its gain, and the StrongARM input pair, biased at its evaluation operating point read from a transient, integrated over the evaluation time read from the same transient and referred through the preamplifier gain. The StrongARM's cross-coupled pairs are left out, so the latch term is a lower bound. The row is judged on the comparator's schematic with its estimated wire loads, the view that the specification gives, and the bench prints the extracted comparator's estimate beside it (`noise_configured_mv`), which is lower because the drawn preamplifier outputs carry more capacitance.

## Benches

Each bench of `signoff/honsar.toml` runs at tt, slow_cold and fast_hot unless a row names fewer. The times are CPU time on one core at tt, from single runs with `signoff sim`.

| Bench | What it runs | Rows | View of the comparator | Time |
|---|---|---|---|---|
| `switch` | T-switch, divider and DAC: R_on sweep, droop, switch-off steps, bit-8 settling | `switch_on_resistance`, `switch_hold_error`, `switch_full_scale_droop`, `dac_settling` | none | 40 s |
| `tracking` | both T-switches tracking a full-scale 10 kHz sine onto the DAC | `tracking_harmonics` | extracted | 60 s |
| `dac_step` | bit-8 step on the held top plates | `dac_gain_error_low`, `dac_gain_error_high` | extracted | 90 s |
| `preamp_op` | preamplifier and trim DAC: operating point, gain, trim step and span, tail over the supply | `preamp_*`, `latch_overdrive`, `trim_span`, `trim_step` | schematic of the two cells | 12 s |
| `latch_speed` | clock buffer, StrongARM and SR latch | `latch_resolve`, `latch_decisions`, `latch_reset` | schematic of the two cells | 21 s |
| `comparator_offset` | one staircase a sample, -10 mV to +10 mV, in 0.5 mV steps within 5 mV and 1 mV steps beyond | `offset_sigma` (40 samples at tt) | extracted | 34 s a sample |
| `comparator_speed` | trip by a coarse and a fine staircase, then ±0.9 mV about it, codes 15 and 16 | `resolve_time` | extracted | 42 s |
| `comparator_noise` | `.noise` of the comparator in reset, and of the StrongARM pair at its evaluation bias | `comparator_noise` | schematic, extracted printed beside it | 90 s |
| `trim_codes` | clocked trip at codes 0, 7, 8, 15, 16, 23, 24 and 31 | `trim_carry_low`, `trim_carry_high` | extracted | 140 s |
| `trim` | production trim procedure, then the residual from one staircase about the procedure's estimate | `trim_residual` (40 samples at slow_cold), `trim_residual_nominal` | extracted | 120 s a sample at slow_cold |
| `adc_run` | whole converter, eight consecutive conversions of a sine | `function_typical`, `supply_current` (tt) | extracted | 315 s |
| `adc_dc` | trim search, then eight held inputs in consecutive conversions, and the model with noise off on its own runs | `dc_accuracy`, `model_agreement` | extracted | 500 s |
| `model` | block runs of the DAC, T-switch and comparator, then the error and noise model on 8192 conversions of a sine | `sndr`, `dnl`, `model_tracking` (slow_cold) | extracted | 70 s |
| `offset_equation` | operating point, 200 copies each of the input device and the load, 20 StrongARM and SR latches | `offset_predicted` (2 samples at tt) | schematic of the comparator's cells | 65 s a sample |
| `sar_flow` | the stock OpenROAD flow on the SAR logic, and a gate-level activity run for its power | `logic_setup_slack`, `logic_hold_slack`, `logic_violations`, `logic_power` | none | 160 s on two threads |
| `sar_logic` | self-checking logic bench and reset test in Icarus | `logic_bench`, `logic_reset` | none | 2 s |

The comparator's own configuration, `signoff/honsar_comparator.toml`, judges the drawn comparator alone: DRC in the kit's deck, LVS, extraction, and `resolve_time` on the extracted netlist at the three corners.

The comparator benches run ngspice at a relative tolerance of 1e-3 with steps of up to 10 ns, against the configuration's 1e-4. On the extracted comparator this gave the same decisions of an offset staircase and the same eight codes of `adc_dc` at tt in a half and a third of the time. Where ngspice gives up an analysis at that tolerance, the comparator session repeats it whole at 1e-4 and says so in its output.

## Layout

![Drawn comparator](doc/honsar_comparator_layout.png)

`layout/honsar_comparator.tcl` draws the comparator in Magic with the kit's device generators, as one cell of 47.6 um by 128.2 um. From the bottom, it holds the logic rows (SR latch, StrongARM and the trim DAC's inverters), the preamplifier loads and the link resistor, the input pair as a cross-quad in one n-well tied to its common source with dummies at both ends, the tail and its mirror, and the trim DAC's 8 by 4 array of unit cells, with each binary group spread about the array's centre. Every row has its own tap strip. The load pieces are placed ABBA, which puts outp on the outer pieces, so its extracted wiring is about 106 fF against 98 fF on outn; the offset that this leaves is common to every sample and is trimmed with the rest. `scripts/kit_rules.py` measures LU.b and the wide-metal spacing on the GDS in CI as well (farthest N+ 6.4 um from a substrate tie).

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

`make test` runs the Python tests, the project's rule script on the comparator's GDS, and then `signoff run` on `signoff/honsar_comparator.toml` and `signoff/honsar.toml`. The project needs the sign-off command `signoff`, as well as ngspice with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout with its Python module (named by `PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts and their ihp-sg13g2 platform (named by `FLOW_HOME`), and Python 3 with numpy, scipy and pytest. The datasheet's plots need matplotlib as well. `.ci/run` installs the packages. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two longer runs stay outside CI, and their results are recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives | `doc/crossings.md` |
| `make trim-temperatures` | the trim with 40 mismatch samples at 27 C and 85 C | `doc/trim_temperatures.md` |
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
| `pa8`..`pa0`, `pb8`..`pb0`, `na8`..`na0`, `nb8`..`nb0` | in | DAC driver inputs. A 1 on an a input pulls that half to vss, a 0 on a b input lifts it to vref |
| `comp`, `valid` | out | Decision (1 when the held vinp is above vinn) and its valid flag |
| `clk_logic` | out | Buffered clock for the SAR logic |
| `avdd`, `vss` | supply | 1.08 V to 1.32 V |

The SAR logic `honsar_sar` has the inputs `clk`, `rst_n` and `comp`, and drives `sample`, the DAC inputs, `data[9:0]` and `eoc`. It acts on the falling clock edge. The input is tracked for 5 cycles, 10 decisions follow, and one cycle returns the DAC to reset. The code is offset binary, 512 at zero input, and `eoc` is high for the cycle after the last decision.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells. `honsar_cdac.sch` and `honsar_trimdac.sch` are typed out by `scripts/make_cdac.py` and `scripts/make_trimdac.py` |
| `spice/` | The comparator and the analog macro above the leaf cells |
| `layout/` | The comparator's Magic script |
| `rtl/` | SAR logic |
| `flow/` | The SAR logic's settings for the OpenROAD flow, its constraints, and the script that runs it |
| `benches/` | ngspice decks, command benches and the logic testbench |
| `honsar/` | Measurement code, the production trim procedure, the error and noise model and the offset equation |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configuration of the crossings, outside CI |
| `doc/` | Datasheet with its plots, design review table, notes on design failures and the records of the runs outside CI |
| `scripts/` | Schematic generators, the kit rule script, the layout plot and the datasheet's tables and plots |
| `tests/` | Python tests, their cases and the planted faults |
