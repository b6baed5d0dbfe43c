# Honsar datasheet

Honsar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2, for battery-powered sensor chips. The input is sampled on the top plates of a split binary capacitor DAC by CMOS T-switches. The comparator is a preamplifier with a PMOS input pair in weak inversion on NMOS diode loads in strong inversion, a 5-bit current DAC at the preamplifier outputs that trims its offset, a StrongARM latch and an SR latch. Synchronous SAR logic in SystemVerilog runs the conversion. Every device is sg13_lv.

The weak-inversion input pair sets the comparator apart. The loads' offset and noise, referred to the input, shrink by the factor 2nVT/Vov,load, so the offset before trim stays near 2 mV on a preamplifier current of a few microamperes. Its gain is only about 3, so the latch's own offset still counts, and the offset is trimmed in production to within 1 mV.

| Figure | Value | Source |
|---|---|---|
| Resolution, rate | 10 bits, 200 kS/s | |
| SNDR, full-scale 10 kHz sine, worst corner | 60.37 dB at fast_hot | model, extracted cells |
| Largest DNL | 0.223 LSB | model |
| Largest code error, eight DC inputs, every corner | 1 LSB | transistors, extracted cells |
| DAC gain as the input sees it, at the gain code found at each corner | -0.003% to +0.017%, against ±0.05% | extracted DAC |
| Comparator offset sigma before trim | 1.88 mV | extracted, 40 samples |
| Residual within 1 mV after trim, slow_cold | 40 of 40 samples | extracted |
| Analog current at 1.2 V, 27 C | 15.86 uA | transistors |
| Logic power | 21.0 uW | routed logic, typical Liberty corner |
| Walden figure of merit, whole converter at tt | 217 fJ a conversion step | model SNDR, transistor current, flow power |
| Area of the drawn cells | comparator 47.6 um by 128.2 um; DAC half 239.9 um by 162.7 um (four in the macro); T-switch 11.3 um by 51.1 um (two); divider 81.8 um by 35.9 um; clock buffer 6.7 um by 13.3 um | layout |

These figures are from the CI run of commit d0f1daf, and the section Results gives every row. The drawn DAC's top-plate parasitic is about three times what a binary DAC without a dummy allows, and the gain code of the section Gain code takes the excess out.

## Block diagram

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

| Block | Design |
|---|---|
| T-switch | CMOS transmission gates in a T, with the middle node pulled to vcm while open, PMOS wells on the middle node, every finger under 12 um |
| Divider | eight rhigh segments of 30 um from vref to vss, vcm at the middle, 195 kohm there, two 30 um cap_cmim to vss |
| DAC | Split binary cap_cmim array, 1022 units of 5.0 um (38.3 fF) a side, about 39 pF, inverter bottom-plate drivers on vref and vss; each side two drawn halves of 511 units. Bits 0 to 3 of half a are the gain units: a transmission gate from the input pin, a tri-stated driver and a four-inverter chain that opens the gate after the T-switch's inner gate and turns the driver on after that |
| Preamplifier | PMOS pair in weak inversion, NMOS diode loads of 1.3 um by 5.5 um in strong inversion, tail mirrored from ibias |
| Trim DAC | 31 PMOS unit sources, each with its own steering pair, into the preamplifier outputs |
| StrongARM and SR latch | NMOS input pair of 4 um by 1 um, SR latch that holds the decision while the StrongARM resets |
| SAR logic | `honsar_sar`, 16 clock cycles a conversion, `track[3:0]` from the static gain code, on sg13g2_stdcell |

## Ports

The analog macro:

| Port | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | in | Differential input, 0.45 V common mode, ±0.9 V full scale |
| `vref` | in | 0.9 V reference, the DAC's upper rail and the source of vcm |
| `ibias` | in | 1 uA bias, sunk by the chip's bias block |
| `clk` | in | 3.2 MHz clock |
| `trim4` to `trim0` | in | Static trim code from the production trim, 15 or 16 at mid-scale |
| `sample` | in | Track while high, from the SAR logic |
| `track3` to `track0` | in | Gain units of bits 3 to 0 of each side's half a track the input pin while high, from the SAR logic |
| `pa8`..`pa0`, `pb8`..`pb0`, `na8`..`na0`, `nb8`..`nb0` | in | DAC driver inputs. A 1 on an a input pulls that half to vss, a 0 on a b input lifts it to vref |
| `comp`, `valid` | out | Decision (1 when the held vinp is above vinn) and its valid flag |
| `clk_logic` | out | Buffered clock for the SAR logic |
| `avdd`, `vss` | supply | Analog supply and ground |

The SAR logic `honsar_sar`:

| Port | Direction | Function |
|---|---|---|
| `clk` | in | `clk_logic` of the macro |
| `rst_n` | in | Asynchronous reset, active low. The DAC goes to reset and `data` to 0 |
| `comp` | in | `comp` of the macro |
| `gain[3:0]` | in | Static gain code from the production gain procedure, 0 to 15 units |
| `sample`, `pa`, `pb`, `na`, `nb` | out | To the macro |
| `track[3:0]` | out | To the macro, each high with `sample` where its bit of `gain` is set |
| `data[9:0]` | out | Code of the last conversion, offset binary, 512 at zero input |
| `eoc` | out | High for the cycle after the last decision, when `data` is new |

## Operating conditions

| Quantity | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply `avdd` and the logic's supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference `vref` | | 0.9 | | V |
| Input common mode | | 0.45 | | V |
| Differential full scale | | ±0.9 | | V |
| Bias current into `ibias` | | 1 | | uA |
| Clock | | 3.2 | | MHz |
| Conversion rate | | 200 | | kS/s |

The benches drive the macro as your chip must: the input from 500 Ω a side, the reference from 20 Ω with a 100 nF bypass and 2 Ω into `vref`, the clock from 50 Ω with 1 ns edges, the bias from a 1 uA sink with 10 MΩ in parallel, and the trim pins through 1 kΩ.

## Conversion timing

Every register of the logic moves on the falling clock edge. The DAC and the preamplifier settle while the clock is low, and the comparator decides while it is high.

| Step | Cycles | What happens |
|---|---|---|
| 0 to 4 | 5 | `sample` high. Both top plates track the input, the DAC sits in reset |
| 5 | 1 | `sample` low, the input is held. The comparator gives the sign, bit 9 |
| 6 to 14 | 9 | One decision a cycle, bits 8 to 0, each switching the next DAC bit |
| 15 | 1 | `data` takes the code, `eoc` rises, the DAC returns to reset |

A conversion takes 16 cycles, 5 us at 3.2 MHz.

## Production trim

With both inputs shorted to the common mode, the tester sets a trim code, clocks the comparator 16 times and counts the ones. It searches the code most significant bit first, keeping a code whose count is under half, then compares the count at the result with that at the next code and keeps the one nearer half, since the last flip alone can leave a whole step. That takes five or six codes, 80 or 96 decisions. The residual offset is estimated from the kept count and the comparator's noise, as the noise sigma times the normal quantile of the share of ones.

Each count is one record of the form `code C decisions N ones K`. A record for another code, another number of decisions, more ones than decisions or any other text is refused, so truncated or garbled tester data stops the trim. `honsar/trim.py` is the procedure, and `benches/trim.py` runs it on the transistors.

| Quantity | Value |
|---|---|
| Decisions a code | 16 |
| Codes tried | 5 or 6 |
| Trim step, mean over the 31 codes (`trim_codes`) | 0.848 mV at slow_cold, 1.074 mV at tt, 1.371 mV at fast_hot |
| Trim span, half the shift from code 0 to 31 (`trim_span`) | 13.8 mV at slow_cold, 16.6 mV at tt, 20.5 mV at fast_hot |
| Residual within 1 mV, 40 mismatch samples at slow_cold (`trim_residual`) | 40 of 40 |
| Residual within 0.5 mV, the same samples (`trim_residual_half`, stretch) | 37 of 40, missed |
| Residual without mismatch (`trim_residual_nominal`) | 0.48 mV at tt, 0.45 mV at slow_cold, 0.82 mV at fast_hot |

These are figures of the CI run of commit d0f1daf. The counts carry the comparator's whole noise estimate, preamplifier and latch (0.16 mV at slow_cold), and the residual at the chosen code is the comparator's trip without noise, read by bisection to 0.1 mV. Where the counts at both codes around the flip are all zeros and all ones, nothing in them tells which code is nearer, and the procedure keeps the lower one. With the step of 0.85 mV and 0.16 mV of noise at slow_cold, that happens when the trip at the lower code lies between about 0.33 mV and 0.52 mV; the three samples that missed 0.5 mV (0.55 mV, 0.55 mV and 0.65 mV) are all such ties. The plot of offsets below shows the samples before trim at tt and after trim at slow_cold.

## Gain code

The top plate carries a parasitic Cp beside the DAC's 1022 units a side, so the input's charge sits on more capacitance than the DAC moves back, and every step, referred to the input, is short by the share Cp − 2·Cu. The static gain code `gain[3:0]` takes that excess out. Bit i of the code lets bit i of each side's half a, 2^i units, track the input pin through a transmission gate while `sample` is high, with its driver off. Both plates of such a unit sit at the input, so it holds no input charge, and the sampled capacitance falls by one unit a code. After the sampling instant the units return to their bit's reset level and switch with their bit as before. The code runs from 0 to 15 units, one unit (0.098% of gain) a step, which covers Cp from 2 to 17 units.

You set the code once, in production, as you set the trim code. `honsar/gain_trim.py` is the procedure. The tester converts a known input of +V and of −V near full scale, at least 16 conversions each, at two gain codes, and returns one record a conversion, `gain G input ±V code C`. The gain at each code is the difference of the mean codes over 2V, in LSB, which cancels the comparator's offset, and 1/G, linear in the code, is interpolated to a gain of one. A record of another form, a missing set, unequal counts, or a code at either end of the range, where the input may be clipped, stops the procedure, and so does a part that needs a code beyond 0 to 15.

In the benches each corner finds its own code the same way, from the gain that `dac_step` reads as the input sees it at codes 0 and 15: it samples +vref/2, moves bit 8 against it, and takes the move, referred to the input, over vref/2. The table gives the code found at each corner, the gain error there, the gain error at every corner with the code found at tt (the drift of a part trimmed once at 27 C, read from each corner's gains at codes 0 and 15), Cp as the input sees it at code 0, and the code that a Cp of 2.85 units would need, the part of Cp outside the DAC, should the DAC's own share be smaller on the chip than Magic's extraction gives it.

<!-- gain code: generated by scripts/datasheet_tables.py -->

| Corner | Gain code found | Gain error there | Gain error at code 4, found at tt | Cp at code 0 | Code for a Cp of 2.85 units |
|---|---|---|---|---|---|
| tt | 4 | +0.017% | +0.017% | 5.81 units | 1 |
| slow_cold | 3 | -0.003% | +0.099% | 4.98 units | 1 |
| fast_hot | 5 | +0.013% | -0.082% | 6.84 units | 1 |

<!-- end of gain code -->

The table is from the `dac_step` runs of the CI run of commit d0f1daf, on the extracted cells. The spread of the code over the corners comes from the kit's MIM corners (the unit is 10% larger at slow_cold and 10% smaller at fast_hot), not from temperature: Cp in femtofarads moves by under 7 fF across the three corners (note "Top-plate excess at slow_cold is an unsettled reference, not a device"). On the chip the MIM's spread is fixed for a wafer, so a code set once at one temperature should hold over temperature far better than the table's last but two column, which mixes the MIM corners into the drift.

## Error and noise model

The model converts in numpy what is too long for the transistors: a full-scale sine of 8192 conversions near 10 kHz, and a ramp of 128 points an LSB for the DNL. A conversion is the binary search of the held top-plate difference against DAC levels built from each half's capacitance and the top-plate parasitic Cp. Each top plate tracks its input for five clock periods through the T-switch, whose on-resistance is a table over the top-plate voltage, so the lag of a fast input becomes distortion where the resistance changes. The held value then takes the switch's held error, the kT/C noise of its charge and the comparator's noise, and the comparator trips at its residual offset after the production trim, run on the model's comparator with its trim step.

Every parameter comes from the model bench's own block runs at its corner: each half's bit weights and each side's Cp from a step of every bit of every half on the held top plates of the drawn DAC, which the netlist's cap_cmim lines could not give since they miss the wiring (the steps fix the weights against each other; their scale is set by bit 8 at 256 of the kit's units, and matters only to kT/C and tracking), the on-resistance and held error from the T-switch, the noise from `.noise` of the preamplifier and the StrongARM, and the trip point and trim step from the comparator session. The unit capacitor's mismatch sigma is the kit's coefficient for cap_cmim (1 %·um, so 0.2 % for the 5.0 um unit), read from its model file, and each DAC half is drawn from it with a fixed seed. `adc_dc` runs the same model with the noise off on its own runs and prints the largest difference from the transistor codes as `model_error_lsb`.

The model bench's figures at each corner, with the budget's terms in mV rms referred to the input (the CI run of commit d0f1daf):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| DAC unit, kit cap_cmim of 5.0 um (fF) | 38.30 | 42.05 | 34.55 |
| Top-plate parasitic Cp, P and N side (kit units, from the bit steps) | 5.52, 5.54 | 4.99, 5.01 | 6.22, 6.23 |
| Gain code found, and the sampled capacitance of side P (kit units) | 4, 1023.93 | 3, 1024.39 | 5, 1023.68 |
| Largest switch on-resistance, 0 V to 0.9 V (kohm) | 0.66 | 1.47 | 0.43 |
| Comparator noise, preamplifier and StrongARM (mV rms) | 0.161 and 0.077 | 0.147 and 0.064 | 0.178 and 0.088 |
| Trim step in the model (mV), and the trip at the code found | 1.15, +0.55 | 0.95, +0.45 | 1.45, +0.85 |
| Quantization | 0.507 | 0.507 | 0.507 |
| Noise | 0.178 | 0.161 | 0.199 |
| Clipping of the last half LSB | 0.108 | 0.108 | 0.108 |
| DAC mismatch | 0.031 | 0.031 | 0.032 |
| kT/C | 0.015 | 0.013 | 0.017 |
| Tracking distortion | 0.085 | 0.242 | 0.031 |
| Held error | 0.014 | 0.046 | 0.146 |
| SNDR from the budget (dB) | 61.17 | 60.55 | 60.86 |
| SNDR of 8192 conversions, `sndr` (dB) | 61.04 | 60.48 | 60.37 |
| Largest DNL, `dnl` (LSB) | 0.185 | 0.162 | 0.223 |
| Tracking harmonics, transistors against the model (mV) | 0.0840, 0.0845 | 0.2407, 0.2418 | 0.0323, 0.0308 |
| Model against transistor codes, `model_agreement` (LSB) | 1 | 0 | 1 |

With the gain code found at its corner the DAC's steps are binary to within 0.02%, and the SNDR of the 8192 conversions lies within 0.5 dB of the budget, which takes the clipping of a full-scale sine as that of an ideal converter. The model samples on the capacitance that a run of the macro reads from a known input at the code found, and the switch charges that capacitance alone while tracking, since the gain units' bottom plates follow the input. The DNL holds the bit weights of the drawn DAC, whose halves differ by about 0.2 units on bit 8 (a half that pulls its top plate down against one that lifts it, through the input pair's gate charge).
Of the budget's terms, tracking distortion is largest at slow_cold, where the T-switch's on-resistance peaks and the lag of a full-scale 10 kHz sine turns into distortion, and the held error at fast_hot. The trim step in the model is read from two trip points found by bisection at 0.1 mV resolution. The model leaves out DAC settling and the change of Cp with the top-plate voltage, which it takes as the bit steps read it about the sampled level. `tests/test_model.py` holds the model to the ideal converter's 61.96 dB within 0.1 dB, checks that a known bit error gives its DNL at the right code in both signs, that a factor of 2 in the noise or in a capacitor is seen, and that five gain units on a Cp of 7 units give the ideal codes where none leave them 2 LSB off at full scale.

## Offset equation

The comparator's input offset follows sigma(Vos)^2 = AVT,in^2/(WL)in + ((2nVT/Vov,load)·AVT,load)^2/(WL)load + (sigma_latch·2nVT/Vov,load)^2. The `offset_equation` bench evaluates it at tt from 200 independent copies of the input device and of the load at their operating currents, and 20 copies of the StrongARM with its SR latch driven from the preamplifier's output resistance and capacitance. n and Vov,load come from the same operating point.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| Input pair term (mV) | 1.293 | 1.327 |
| Load term (mV) | 0.716 | 0.690 |
| Latch term (mV) | 1.020 | 0.804 |
| sigma_latch of the StrongARM and SR latch (mV) | 3.21 | 2.53 |
| n, Vov,load (mV) | 1.468, 290.4 | 1.468, 290.3 |
| Predicted sigma, the equation as written (mV) | 1.650 | 1.589 |
| Predicted sigma with Iload/Iin (mV) | 1.796 | 1.698 |

The comparator Monte Carlo of `offset_sigma` gave 1.876 mV over 40 samples on the extracted comparator, in the same run. The equation as written predicts 0.86 of it (the mean of the two samples), and with the factor Iload/Iin = 1.21 in its referral 0.93. Both are within 20%. The factor is there because each load carries half the trim DAC's current as well as the input device's, so 2nVT/Vov,load at the loads' real overdrive reads 0.262 where gm,load/gm,in at the operating point is 0.315; with the factor the referral is 0.318. The rest of the difference lies within the sampling error of the two figures: about 11% for a sigma from 40 samples and 16% for sigma_latch from 20 latches. The latch and the operating point are simulated on the comparator's schematic cells, because the drawn comparator is one flat cell.

## SAR logic

`flow/run_flow.sh` takes `rtl/honsar_sar.sv` through the stock OpenROAD flow on sg13g2_stdcell, with a 3.2 MHz clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate. The power comes from the typical Liberty corner, with every pin's activity from a gate-level simulation of the routed netlist over 64 conversions with random decisions.

| Figure | Value | Corner |
|---|---|---|
| Worst setup slack, `logic_setup_slack` | 4.89 ns | slow Liberty corner, 1.08 V, 125 C |
| Worst hold slack, `logic_hold_slack` | 0.12 ns | fast Liberty corner, 1.32 V, -40 C |
| Routing DRC and antenna violations, `logic_violations` | 0 | |
| Slew, capacitance and fanout violations | 0 | slow and fast |
| Power at 200 kS/s, gain code 5, `logic_power` | 21.0 uW | typical Liberty corner, 1.2 V, 25 C |

The setup path that limits is `comp` into the DAC registers, whose budget is the comparator's 150 ns resolve time before the falling clock edge. Against the analog part's 15.86 uA at 1.2 V (19.03 uW, `adc_run` at tt, of which the divider draws about 1.15 uA since its segments were shortened to hold vcm against the switches' leakage), the whole converter takes 40.0 uW at 200 kS/s. With the model's SNDR of 61.04 dB at tt (9.85 effective bits), its Walden figure of merit is 217 fJ a conversion step (103 fJ for the analog part alone) and its Schreier figure of merit 155.0 dB. These are figures of the CI run of commit d0f1daf.

## Plots

The plots are drawn by `scripts/plot_datasheet.py` from the CI run of commit d0f1daf; the layout plots by `make layout-plot`.

![Clocked trim transfer](trim_transfer.png)

![Offsets before and after trim](offsets.png)

![Model DNL and INL](model_linearity.png)

![Model spectrum](model_spectrum.png)

![Drawn comparator](honsar_comparator_layout.png)

![Drawn DAC half](honsar_cdac_half_layout.png)

![Drawn T-switch](honsar_tgate_layout.png) ![Drawn divider](honsar_vcm_layout.png) ![Drawn clock buffer](honsar_clkbuf_layout.png)

## Results

The whole converter was simulated in ngspice on transistors, with every analog leaf cell extracted (capacitance only; the DAC half from the project's own extraction) and the macro's top-level wiring as estimated wire loads. The View column gives signoff's own label of the netlists that each row's bench simulated. SNDR and DNL come from the model, whose parameters come from block runs at the same corner. Rows with samples hold fixed-seed mismatch.

<!-- results: generated by scripts/datasheet_tables.py -->

The figures below come from the CI run of commit d0f1daf. A dash marks a corner at which the row does not stand.

`signoff/honsar.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `offset_sigma` | Comparator input offset sigma before trim, 40 fixed-seed samples, typical, extracted once drawn | ≤ 3 | mV | 1.876 (sigma of 40 samples) | — | — | extracted | met |
| `trim_residual` | Share of 40 samples whose residual offset after the production trim procedure is within 1 mV, extracted once drawn | ≥ 0.95 |  | — | 1 (mean of 40 samples) | — | extracted | met |
| `trim_residual_half` (stretch) | Share of 40 samples whose residual offset after the production trim procedure is within 0.5 mV | ≥ 0.95 |  | — | 0.925 (mean of 40 samples) | — | extracted | missed |
| `resolve_time` | Clock edge to valid SR latch output for a +0.9 mV and a -0.9 mV input, extracted once drawn | ≤ 150 | ns | 5.213 | 5.831 | 6.045 | extracted | met |
| `comparator_noise` | Comparator input-referred noise, rms, an estimate from .noise and not a transient measurement | ≤ 0.4 | mV | 0.2734 | 0.2454 | 0.3061 | schematic comparator, an estimate from .noise | met |
| `function_typical` | Largest code error of consecutive conversions at 200 kS/s, whole converter on transistors, typical | ≤ 2 | LSB | 0.6991 | — | — | extracted | met |
| `supply_current` | Analog supply current at 200 kS/s, transistors, typical | ≤ 30 | uA | 15.86 | — | — | extracted | met |
| `dc_accuracy` | Largest code error for eight DC inputs, whole converter on transistors, trim code found at the corner | ≤ 2 | LSB | 1 | 0 | 1 | extracted | met |
| `model_agreement` | Largest difference between model codes with noise off and transistor codes for the eight DC inputs | ≤ 1 | LSB | 1 | 0 | 1 | model against transistors, extracted cells | met |
| `sndr` | SNDR for a full-scale 10 kHz sine with fixed-seed mismatch, model | ≥ 57 | dB | 61.04 | 60.48 | 60.37 | model, parameters from block runs on the extracted cells | met |
| `dnl` (stretch) | Largest DNL, model | ≤ 0.5 | LSB | 0.1847 | 0.1616 | 0.2234 | model, parameters from block runs on the extracted cells | met |
| `logic_bench` | Failed checks of the self-checking SAR logic bench | ≤ 0 |  | 0 | — | — | RTL in Icarus | met |
| `logic_reset` | Outputs still unknown after reset in Icarus | ≤ 0 |  | 0 | — | — | RTL in Icarus | met |
| `logic_setup_slack` | Worst setup slack of the routed SAR logic at the slow and fast corners | ≥ 0 | ns | 4.89 | — | — | routed logic | met |
| `logic_hold_slack` | Worst hold slack of the routed SAR logic at the slow and fast corners | ≥ 0 | ns | 0.1236 | — | — | routed logic | met |
| `logic_violations` | Routing DRC and antenna violations of the routed SAR logic | ≤ 0 |  | 0 | — | — | routed logic | met |
| `logic_power` (stretch) | SAR logic power at 200 kS/s, reported by the flow | reported | uW | 20.97 | — | — | routed logic | reported |
| `switch_on_resistance` | Largest T-switch on-resistance from in to top over inputs 0 V to 0.9 V (R2) | ≤ 7 | kohm | — | 1.466 | — | extracted | met |
| `switch_hold_error` | Top-plate droop over 3 us of hold plus the spread of the switch-off step (R2) | ≤ 0.5 | LSB | — | — | 0.4379 | extracted | met |
| `tracking_harmonics` | Harmonics 2 to 9, rms, of the top-plate difference while both T-switches track a full-scale 10 kHz sine onto the DAC (M1) | ≤ 0.3 | mV | 0.08562 | 0.2448 | 0.03353 | extracted | met |
| `switch_full_scale_droop` | Top-plate droop over one clock period of hold with inputs at 0 V and 0.9 V, where the inner NMOS and the PMOS well junction leak most (review case N3) | ≤ 0.25 | LSB | 0.006998 | 0.00217 | 0.1899 | extracted | met |
| `dac_settling` | Bit-8 step on the held top plate settled to 0.25 LSB, within the low half cycle | ≤ 156 | ns | 28.82 | 40.98 | 19.28 | extracted | met |
| `preamp_common_mode_low` | Preamplifier output common mode, loaded by the StrongARM pair (R3) | ≥ 0.45 | V | 0.4969 | 0.5257 | 0.4723 | schematic cells in the deck | met |
| `preamp_common_mode_high` | Preamplifier output common mode, loaded by the StrongARM pair (R3) | ≤ 0.55 | V | 0.4969 | 0.5257 | 0.4723 | schematic cells in the deck | met |
| `preamp_tail_headroom` | Tail source-drain voltage less its saturation voltage (R5) | ≥ 50 | mV | 280.2 | 96.56 | 479.2 | schematic cells in the deck | met |
| `preamp_gain` | Low-frequency differential gain at trim code 15 (R4) | ≥ 2.8 |  | 3.006 | 3.086 | 2.953 | schematic cells in the deck | met |
| `latch_overdrive` | StrongARM input pair Vgs less its threshold at the preamplifier's output common mode (R3) | ≥ 100 | mV | 255 | 210.3 | 313.9 | schematic cells in the deck | met |
| `trim_span` | Half the trip shift from trim code 0 to code 31 | ≥ 12.6 | mV | 16.62 | 13.77 | 20.55 | schematic cells in the deck | met |
| `trim_step` | Trip shift between trim codes 15 and 16, at most twice the trimmed residual | ≤ 2 | mV | 1.058 | 0.8774 | 1.306 | schematic cells in the deck | met |
| `latch_resolve` | StrongARM and SR latch resolve time for 2.5 mV at their input (R3) | ≤ 40 | ns | 3.754 | 4.592 | 3.95 | schematic cells in the deck | met |
| `latch_decisions` | Every decision of the latch bench is right | ≥ 1 |  | 1 | 1 | 1 | schematic cells in the deck | met |
| `latch_reset` | Both StrongARM outputs return above 90% of the supply while the clock is low | ≥ 1 |  | 1 | 1 | 1 | schematic cells in the deck | met |
| `dac_gain_error_low` | Bit-8 step as the input sees it against vref/2, at the gain code found at the corner from codes 0 and 15, with the switches and comparator attached (R1, G1) | ≥ -0.05 | % | 0.01653 | -0.00264 | 0.01279 | extracted | met |
| `dac_gain_error_high` | Bit-8 step as the input sees it against vref/2, at the gain code found at the corner from codes 0 and 15, with the switches and comparator attached (R1, G1) | ≤ 0.05 | % | 0.01653 | -0.00264 | 0.01279 | extracted | met |
| `trim_residual_nominal` | Residual offset after the production trim procedure without mismatch, at every corner, where the step is largest at fast_hot (review case S1) | ≤ 1 | mV | 0.4823 | 0.4496 | 0.8205 | extracted | met |
| `trim_carry_low` | Smallest clocked trip step across a trim carry (7 to 8, 15 to 16, 23 to 24) over the mean step (L1) | ≥ 0.5 |  | 1 | 1 | 1.073 | extracted | met |
| `trim_carry_high` | Largest clocked trip step across a trim carry (7 to 8, 15 to 16, 23 to 24) over the mean step (L1) | ≤ 1.5 |  | 1.093 | 1 | 1.073 | extracted | met |
| `preamp_gain_trim_ends` | Low-frequency differential gain at trim codes 0 and 31, the smaller, where one load carries all the trim current; R4 names fast_hot (L5) | ≥ 2.8 |  | 3.046 | 3.127 | 2.989 | schematic cells in the deck | met |
| `preamp_tail_supply` | Change of the preamplifier tail current from avdd = 1.08 V to 1.32 V, against its value at 1.2 V (R5, L5) | ≤ 5 | % | 3.906 | 4.867 | 3.285 | schematic cells in the deck | met |
| `offset_predicted` | Offset sigma before trim predicted by the offset equation from single-device Monte Carlo of the input pair, the loads and the latch in each sample, against the 3 mV limit of the comparator's own sigma; it judges the prediction, not the drawn comparator | ≤ 3 | mV | 1.782 and 1.698 (2 samples) | — | — | single-device Monte Carlo on schematic devices | met |
| `model_tracking` | Difference of the model's tracking harmonics from those of both T-switches tracking a full-scale 10 kHz sine onto the DAC's capacitance, on transistors (M1) | ≤ 20 | % | — | 0.445 | — | model, parameters from block runs on the extracted cells | met |

`signoff/honsar_comparator.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `resolve_time` | Clock edge to valid SR latch output for a +0.9 mV and a -0.9 mV input about the trip point, extracted comparator | ≤ 150 | ns | 5.176 | 5.744 | 6.037 | extracted | met |

`signoff/honsar_cdac_half.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `dac_weight_error` | Largest difference of a bit's top-plate step from its binary share of the half's total step, bits 0 to 8, in unit steps (one unit step on each side is one LSB), extracted half loaded by the rest of its side, the switches and the comparator | ≤ 0.25 | LSB | 0.06164 | 0.06333 | 0.06015 | extracted | met |

`signoff/honsar_tgate.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `tgate_tracking_harmonics` | Harmonics 2 to 9, rms, of the top-plate difference while both extracted T-switches track a full-scale 10 kHz sine onto the DAC's capacitance | ≤ 0.3 | mV | 0.08392 | 0.2404 | 0.03282 | extracted | met |

`signoff/honsar_vcm.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `vcm_error` | Largest difference of vcm from vref/2 at the sampling instants while both T-switches sample a full-scale sine at 200 kS/s, extracted divider | ≤ 5 | mV | 0.4403 | 2.23 | 0.7987 | extracted | met |

`signoff/honsar_clkbuf.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `clock_edge` | Slowest 10% to 90% edge of clk_comp and clk_logic, loaded by the comparator and the logic's clock input, extracted clock buffer | ≤ 0.5 | ns | 0.1366 | 0.1698 | 0.1139 | extracted | met |

<!-- end of results -->
