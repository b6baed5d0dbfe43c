# Honsar

Honsar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2 for battery-powered sensor chips. Its input is sampled on the top plates of a split binary capacitor DAC by CMOS T-switches, and a static gain code lets up to 15 of the DAC's units a side track the input, so that the DAC's steps stay binary whatever the top plate's parasitic. The comparator is a preamplifier with a PMOS input pair in weak inversion on NMOS diode loads in strong inversion, followed by a StrongARM latch and an SR latch, and a 5-bit current DAC at the preamplifier outputs trims its offset. Synchronous SAR logic in SystemVerilog runs the conversion. Every device is sg13_lv, on a 1.08 V to 1.32 V supply, from -20 C to 85 C.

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

The figures below come from the CI run of commit d0f1daf (`.ci/run` on a clean clone with an empty HOME, 24 minutes 43 seconds and 150.2 CPU-minutes on 8 cores). Every analog leaf cell is drawn, and every figure that runs through one comes from its extracted netlist (C only; the DAC half from the project's own extraction, see Layout). The macro's top-level wiring stays an estimate. SNDR and DNL come from the error and noise model, whose parameters come from block runs at the same corner. Each figure names the bench and the corner that gave the worst value. `doc/datasheet.md` has every row at every corner.

The drawn DAC's top-plate parasitic Cp reads 5.0 to 6.8 units of the 5 um unit as the input sees it, against the 2 units that a binary DAC without a dummy needs, which left every step 0.29% to 0.47% short. The static gain code `gain[3:0]` takes the excess out: its set bits let bits 0 to 3 of each side's half a track the input pin, so they hold no input charge, and each bench finds the code at its own corner from the gain at codes 0 and 15 (section Gain code below). Every row of the specification and of the project is met, and the five drawn cells' configurations end in SIGNOFF PASS. `signoff/honsar.toml` ends in SIGNOFF OPEN for one planted fault: the slip that narrows the T-switch's outer NMOS no longer fails `sndr`, which now has 4 dB of margin at slow_cold and reads 57.97 dB with the slip, so that entry stays in `signoff/pending` as a listed miss, while the same patch aimed at `tracking_harmonics` is caught (0.60 mV against 0.3 mV at slow_cold). CI's CPU time is over its budget, as the section Benches says.

| Figure | Limit | Result | Bench and corner |
|---|---|---|---|
| Largest code error, eight consecutive conversions of a sine at 200 kS/s | ≤ 2 LSB | 0.70 LSB | `adc_run`, tt |
| Analog supply current at 200 kS/s | ≤ 30 uA | 15.86 uA | `adc_run`, tt |
| SAR logic power at 200 kS/s, gain code 5 (stretch, reported) | | 21.0 uW | `sar_flow`, typical Liberty corner |
| Largest code error, eight held inputs, trimmed and gain code found at the corner | ≤ 2 LSB | 1 LSB | `adc_dc`, tt and fast_hot |
| Largest difference of the model's codes from the transistors' for those inputs | ≤ 1 LSB | 1 LSB | `adc_dc`, tt and fast_hot |
| SNDR, full-scale 10 kHz sine, fixed-seed mismatch, noise on (model) | ≥ 57 dB | 60.37 dB (61.04 dB at tt, 60.48 dB at slow_cold) | `model`, fast_hot |
| Largest DNL (model, stretch) | ≤ 0.5 LSB | 0.223 LSB | `model`, fast_hot |
| Model's tracking harmonics against both T-switches on transistors | within 20% | 0.45% (0.2418 against 0.2407 mV) | `model`, slow_cold |
| DAC gain as the input sees it, at the gain code found (4 at tt, 3 at slow_cold, 5 at fast_hot) | within ±0.05% | -0.003% to +0.017% | `dac_step`, slow_cold and tt |
| Largest bit weight error of the drawn DAC half | ≤ 0.25 LSB | 0.063 LSB | `dac_weights`, slow_cold, in `honsar_cdac_half.toml` |
| Harmonics of a tracked full-scale 10 kHz sine | ≤ 0.3 mV rms | 0.245 mV (0.240 mV with the T-switch's own configuration) | `tracking`, slow_cold |
| Largest difference of vcm from vref/2 at the sampling instants | ≤ 5 mV | 2.23 mV | `vcm_load`, slow_cold, in `honsar_vcm.toml` |
| Slowest 10% to 90% edge of the buffered clocks | ≤ 0.5 ns | 0.170 ns | `clock_edges`, slow_cold, in `honsar_clkbuf.toml` |
| T-switch on-resistance, held error, full-scale droop | ≤ 7 kohm, ≤ 0.5 LSB, ≤ 0.25 LSB | 1.47 kohm, 0.438 LSB, 0.190 LSB | `switch`, slow_cold and fast_hot |
| Comparator offset sigma before trim, 40 samples | ≤ 3 mV | 1.876 mV | `comparator_offset`, tt |
| Offset sigma predicted by the offset equation, 2 samples | ≤ 3 mV | 1.64 and 1.59 mV as written, 1.78 and 1.70 mV with Iload/Iin | `offset_equation`, tt |
| Samples within 1 mV after the production trim, of 40 | ≥ 95% | 100% | `trim`, slow_cold |
| Samples within 0.5 mV after the production trim, of 40 (stretch) | ≥ 95% | 92.5%, missed | `trim`, slow_cold |
| Trimmed residual without mismatch | ≤ 1 mV | 0.82 mV | `trim`, fast_hot |
| Trim carry steps over the mean step | 0.5 to 1.5 | 1.00 to 1.09 | `trim_codes`, tt |
| Comparator resolve time for ±0.9 mV | ≤ 150 ns | 6.05 ns | `comparator_speed`, fast_hot, in both configurations |
| Comparator input-referred noise, an estimate from .noise, on its schematic | ≤ 0.4 mV | 0.306 mV | `comparator_noise`, fast_hot |
| Worst setup and hold slack of the routed SAR logic, 5% derate | ≥ 0 ns | 4.89 ns and 0.12 ns | `sar_flow`, slow and fast Liberty corners |
| Routing DRC and antenna violations of the SAR logic | 0 | 0 | `sar_flow` |
| Failed checks of the SAR logic bench over every gain code, and outputs unknown after reset | 0 | 0 and 0 | `sar_logic` |
| DRC errors and LVS of every drawn cell | 0, match | 0, match | the five cells' configurations |
| Farthest N+ from a substrate tie, wide-metal spacing violations | ≤ 20 um, 0 | 6.9 um, 0 | `scripts/kit_rules.py` on every drawn GDS |

The whole converter takes 40.0 uW at 200 kS/s, 19.03 uW of it analog (15.86 uA at 1.2 V, of which the divider draws about 1.15 uA) and 21.0 uW in the logic. With the model's SNDR of 61.04 dB at tt (9.85 effective bits) its Walden figure of merit is 217 fJ a conversion step (103 fJ for the analog part alone) and its Schreier figure of merit 155.0 dB.

The offset equation, evaluated from single-device Monte Carlo at tt, predicts 0.86 of the comparator Monte Carlo's 1.876 mV as the specification writes it, and 0.93 with the ratio of load to input current in its referral, since each load also carries half the trim DAC's current. Both are within 20%, and the rest lies within the sampling error of a sigma from 40 samples (about 11%) and of the latch's sigma from 20 latches (about 16%).

The stretch row of 0.5 mV after trim is missed in 3 of 40 samples (0.55 mV, 0.55 mV and 0.65 mV). In all three the counts at the two codes around the flip were all zeros and all ones, so the procedure could not tell which code is nearer and kept the lower one. A count of 16 decisions tells nothing beyond about 0.3 mV (two noise sigmas at slow_cold), so meeting 0.5 mV in every such case needs a step of at most 0.8 mV there, which with 31 steps is a span below the 12.6 mV that the trim span row asks. The residual is now the comparator's trip without noise at the chosen code, read by bisection, where a staircase with the counts' noise read it before (34 of 40 in the run of commit 91734dc); the chosen codes are the same procedure's. `signoff/pending` lists it with this analysis, and the tie break of the on-chip trim is the next attempt.

## Gain code

The top plate carries Cp beside the DAC's 1022 units a side, so the input's charge sits on more capacitance than the DAC moves back. Bit i of the static gain code lets bit i of each side's half a (2^i units) follow the input pin through a transmission gate while `sample` is high, with its driver off, so those units hold no input charge and the sampled capacitance falls by one unit a code (0.098% of gain). A four-inverter chain in each gain bit opens the gate at least 2 ns after the T-switch's inner gate on the extracted half and turns the driver on after that (`doc/notes/gain_unit_timing.md`). `dac_step` samples +vref/2, moves bit 8 against it and reads the move, referred to the input, against vref/2 at gain codes 0 and 15; 1/G is linear in the code, so each converter bench interpolates the code to a gain of one at its own corner before it converts. `honsar/gain_trim.py` is the production procedure, from conversions of a known input of both signs at two gain codes. The datasheet gives the code and gain error at each corner, the drift with the code found at tt, and the code (1) that a Cp of only the 2.85 units outside the DAC would need.

The 90 fF that appeared on the top plate at slow_cold in the review's case G1 is no device: the old bench's operating point failed there, and ngspice's transient fallback left the reference bypass short, so vref was 2.2 mV low when bit 8 moved (`doc/notes/dac_cp_slow_cold.md`). Every gain run now fails where vref has not settled at the sampling instant.

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds two terms in quadrature: the preamplifier and trim DAC, integrated at the preamplifier output in reset and divided by its gain, and the StrongARM input pair, biased at its evaluation operating point read from a transient, integrated over the evaluation time read from the same transient and referred through the preamplifier gain. The StrongARM's cross-coupled pairs are left out, so the latch term is a lower bound. The row is judged on the comparator's schematic with its estimated wire loads, the view that the specification gives, and the bench prints the extracted comparator's estimate beside it (`noise_configured_mv`), which is lower because the drawn preamplifier outputs carry more capacitance.

## Benches

Each bench of `signoff/honsar.toml` runs at tt, slow_cold and fast_hot unless a row names fewer, on the extracted cells. The CPU-minutes are those of all its runs in the CI run named under Results, sampled from `/proc` once a second by `scripts/cpu_by_bench.py`, which `.ci/run` prints as a table.

| Configuration | Bench | What it runs | Rows | CPU-minutes |
|---|---|---|---|---|
| `honsar` | `switch` | T-switch, divider and DAC: R_on sweep, droop, switch-off steps, bit-8 settling | `switch_on_resistance`, `switch_hold_error`, `switch_full_scale_droop`, `dac_settling` | 2.0 |
| `honsar` | `tracking` | both T-switches tracking a full-scale 10 kHz sine onto the DAC at gain code 0, its largest load | `tracking_harmonics` | 1.6 |
| `honsar` | `dac_step` | bit 8 against a sampled +vref/2 at gain codes 0 and 15, then at the code found | `dac_gain_error_low`, `dac_gain_error_high` | 0.9 |
| `honsar` | `preamp_op` | preamplifier and trim DAC cells: operating point, gain, trim step and span, tail over the supply | `preamp_*`, `latch_overdrive`, `trim_span`, `trim_step` | 0.3 |
| `honsar` | `latch_speed` | clock buffer, StrongARM and SR latch cells | `latch_resolve`, `latch_decisions`, `latch_reset` | 0.6 |
| `honsar` | `comparator_offset` | one staircase a sample, -10 mV to +10 mV, in 0.5 mV steps within 5 mV and 1 mV steps beyond | `offset_sigma` (40 samples at tt) | 13.1 |
| `honsar` | `comparator_speed` | trip by a noiseless bisection, then ±0.9 mV about it, codes 15 and 16 | `resolve_time` | 1.2 |
| `honsar` | `comparator_noise` | `.noise` of the comparator in reset, and of the StrongARM pair at its evaluation bias | `comparator_noise` | 0.5 |
| `honsar` | `trim_codes` | clocked trip by bisection at codes 0, 7, 8, 15, 16, 23, 24 and 31 | `trim_carry_low`, `trim_carry_high` | 3.6 |
| `honsar` | `trim` | noise estimate, production trim procedure, then the residual at the chosen code by a noiseless bisection | `trim_residual` (40 samples at slow_cold), `trim_residual_nominal` | 47.3 |
| `honsar` | `adc_run` | gain code, then the whole converter on eight consecutive conversions of a sine | `function_typical`, `supply_current` (tt) | 10.5 |
| `honsar` | `adc_dc` | trim search, gain code, eight held inputs in consecutive conversions, and the model with noise off on its own runs | `dc_accuracy`, `model_agreement` | 34.8 |
| `honsar` | `model` | gain code, bit steps of the DAC, sampled capacitance, switch and comparator runs, then the error and noise model on 8192 conversions of a sine | `sndr`, `dnl`, `model_tracking` (slow_cold) | 3.9 |
| `honsar` | `offset_equation` | operating point, 200 copies each of the input device and the load, 20 StrongARM and SR latches | `offset_predicted` (2 samples at tt) | 1.5 |
| `honsar` | `sar_flow` | the stock OpenROAD flow on the SAR logic, and a gate-level activity run for its power | `logic_setup_slack`, `logic_hold_slack`, `logic_violations`, `logic_power` | 0.8 (sampled; its short tool runs fall between samples) |
| `honsar` | `sar_logic` | self-checking logic bench and reset test in Icarus | `logic_bench`, `logic_reset` | under 0.1 |
| `honsar` | planted faults | the T-switch's width slip (against two rows), its well slip and the logic's, each rerun at every corner of its row | | 7.2 |
| `honsar_comparator` | `comparator_speed` | as above, the comparator alone | `resolve_time` | 1.3 |
| `honsar_cdac_half` | `dac_weights` | a step of each bit of the extracted half, loaded by the rest of its side, the switches and the comparator | `dac_weight_error` | 8.6 |
| `honsar_tgate` | `tracking` | as above, with the extracted T-switch | `tgate_tracking_harmonics` | 1.2 |
| `honsar_vcm` | `vcm_load` | both T-switches sampling a full-scale sine at 200 kS/s, vcm read at the sampling instants | `vcm_error` | 3.2 |
| `honsar_clkbuf` | `clock_edges` | the buffered clocks loaded by the comparator and the logic's clock buffer input | `clock_edge` | 0.5 |
| each drawn cell | DRC, LVS, extraction | the kit's KLayout deck, Magic and Netgen | | 0.3 a cell for DRC; LVS and extraction take seconds |

The whole run took 150.2 CPU-minutes, where `comparator_offset` took 13.1, against a budget of 100 CPU-minutes where it takes 14, so about 94 here. The gain units add 192 devices to the converter's four DAC halves, which doubles the time of every run that holds the DAC (`adc_dc`, `adc_run`, `dac_weights`, `switch`), and the budget is listed in `signoff/pending` as `ci_cpu_budget` with the attempts made (`doc/notes/ci_cpu_budget.md`).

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

The kit's PSP models of sg13_lv devices change far more with a finger's width than a wide device should (at slow_cold a single 42 um PMOS finger conducts under a fiftieth of what fingers of 6 um give for the same width), so every finger is under 12 um and the schematics give each device its drawn fingers as `ng`. Magic writes the divider's rhigh without its nSD and EXTBlock layers, so its script adds them to the GDS. `scripts/kit_rules.py` measures LU.b and the wide-metal spacing on every drawn GDS in CI (farthest N+ 6.9 um from a substrate tie, in the T-switch).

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
| `honsar/` | Measurement code, the production trim and gain procedures, the error and noise model and the offset equation |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configuration of the crossings, outside CI |
| `doc/` | Datasheet with its plots, design review table, notes on design failures and the records of the runs outside CI |
| `scripts/` | Schematic generators, the DAC half's own extraction, the kit rule script, the layout plot, the CI's CPU sampler and the datasheet's tables and plots |
| `tests/` | Python tests, their cases and the planted faults |
