# Honsar datasheet

Honsar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2, for battery-powered sensor chips. The input is sampled on the top plates of a split binary capacitor DAC by CMOS T-switches. The comparator is a preamplifier with a PMOS input pair in weak inversion on NMOS diode loads in strong inversion, a 5-bit current DAC at the preamplifier outputs that trims its offset, a StrongARM latch and an SR latch. Synchronous SAR logic in SystemVerilog runs the conversion. Every device is sg13_lv.

The weak-inversion input pair sets the comparator apart. The loads' offset and noise, referred to the input, shrink by the factor 2nVT/Vov,load, so the offset before trim stays near 2 mV on a preamplifier current of a few microamperes. Its gain is only about 3, so the latch's own offset still counts, and the offset is trimmed in production to within 1 mV.

| Figure | Value | Source |
|---|---|---|
| Resolution, rate | 10 bits, 200 kS/s | |
| SNDR, full-scale 10 kHz sine, worst corner | 56.05 dB at fast_hot, below the 57 dB asked | model, extracted cells |
| Largest DNL | 0.231 LSB | model |
| Largest code error, eight DC inputs, every corner | 2 LSB | transistors, extracted cells |
| DAC gain, bit-8 step against vref/2 | 0.39% to 0.55% short, against ±0.05% | extracted DAC |
| Comparator offset sigma before trim | 1.88 mV | extracted, 40 samples |
| Residual within 1 mV after trim, slow_cold | 40 of 40 samples | extracted |
| Analog current at 1.2 V, 27 C | 15.78 uA | transistors |
| Logic power | 20.4 uW | routed logic, typical Liberty corner |
| Walden figure of merit, whole converter at tt | 331 fJ a conversion step | model SNDR, transistor current, flow power |
| Area of the drawn cells | comparator 47.6 um by 128.2 um; DAC half 239.9 um by 162.7 um (four in the macro); T-switch 11.3 um by 51.1 um (two); divider 81.8 um by 35.9 um; clock buffer 6.7 um by 13.3 um | layout |

These figures are from the CI run of commit 91734dc, and the section Results gives every row. The drawn DAC's top-plate parasitic is three times what its gain allows, which costs the SNDR at fast_hot and the largest code error of `adc_run` at tt; `signoff/pending` lists those rows with the analysis, and the README's section Results sums it up.

## Block diagram

```
 vinp ──[T-switch]──┬── topp ─────────┐                  trim[4:0]
          vcm ┘     │                 │                      │
   DAC, P side (halves a, b)          ├──► preamplifier ──► trim DAC ──► StrongARM ──► SR latch ──► comp, valid
         drivers on vref              │    (tail mirror from ibias)          ▲
 vinn ──[T-switch]──┬── topn ─────────┘                                      │
          vcm ┘     │                          vref ──► vcm divider        clk ──► clock buffer ──► clk_logic
   DAC, N side (halves a, b)                                                            │
              ▲                                                                         ▼
              └──────────── pa, pb, na, nb, sample ◄──────────── SAR logic ◄──── comp
```

| Block | Design |
|---|---|
| T-switch | CMOS transmission gates in a T, with the middle node pulled to vcm while open, PMOS wells on the middle node, every finger under 12 um |
| Divider | eight rhigh segments of 30 um from vref to vss, vcm at the middle, 195 kohm there, two 30 um cap_cmim to vss |
| DAC | Split binary cap_cmim array, 1022 units of 5.0 um (38.3 fF) a side, about 39 pF, inverter bottom-plate drivers on vref and vss; each side two drawn halves of 511 units |
| Preamplifier | PMOS pair in weak inversion, NMOS diode loads of 1.3 um by 5.5 um in strong inversion, tail mirrored from ibias |
| Trim DAC | 31 PMOS unit sources, each with its own steering pair, into the preamplifier outputs |
| StrongARM and SR latch | NMOS input pair of 4 um by 1 um, SR latch that holds the decision while the StrongARM resets |
| SAR logic | `honsar_sar`, 16 clock cycles a conversion, on sg13g2_stdcell |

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
| `sample`, `pa`, `pb`, `na`, `nb` | out | To the macro |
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
| Residual within 0.5 mV, the same samples (`trim_residual_half`, stretch) | 34 of 40, missed |
| Residual without mismatch (`trim_residual_nominal`) | 0.48 mV at tt, 0.35 mV at slow_cold, 0.82 mV at fast_hot |

These are figures of the CI run of commit 926a9dc. The counts carry the comparator's whole noise estimate, preamplifier and latch (0.16 mV at slow_cold). Where the counts at both codes around the flip are all zeros and all ones, nothing in them tells which code is nearer, and the procedure keeps the lower one. With the step of 0.85 mV and 0.16 mV of noise at slow_cold, that happens when the trip at the lower code lies between about 0.33 mV and 0.52 mV; five of the six samples that missed 0.5 mV (0.55 mV to 0.65 mV) are such ties, and in the sixth the nearer count, 15 of 16 at the upper code, still left 0.60 mV. The plot of offsets below shows the samples before trim at tt and after trim at slow_cold.

## Error and noise model

The model converts in numpy what is too long for the transistors: a full-scale sine of 8192 conversions near 10 kHz, and a ramp of 128 points an LSB for the DNL. A conversion is the binary search of the held top-plate difference against DAC levels built from each half's capacitance and the top-plate parasitic Cp. Each top plate tracks its input for five clock periods through the T-switch, whose on-resistance is a table over the top-plate voltage, so the lag of a fast input becomes distortion where the resistance changes. The held value then takes the switch's held error, the kT/C noise of its charge and the comparator's noise, and the comparator trips at its residual offset after the production trim, run on the model's comparator with its trim step.

Every parameter comes from the model bench's own block runs at its corner: each half's bit weights and each side's Cp from a step of every bit of every half on the held top plates of the drawn DAC, which the netlist's cap_cmim lines could not give since they miss the wiring (the steps fix the weights against each other; their scale is set by bit 8 at 256 of the kit's units, and matters only to kT/C and tracking), the on-resistance and held error from the T-switch, the noise from `.noise` of the preamplifier and the StrongARM, and the trip point and trim step from the comparator session. The unit capacitor's mismatch sigma is the kit's coefficient for cap_cmim (1 %·um, so 0.2 % for the 5.0 um unit), read from its model file, and each DAC half is drawn from it with a fixed seed. `adc_dc` runs the same model with the noise off on its own runs and prints the largest difference from the transistor codes as `model_error_lsb`.

The model bench's figures at each corner, with the budget's terms in mV rms referred to the input (the CI run of commit 926a9dc):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| DAC unit, kit cap_cmim of 5.0 um (fF) | 38.30 | 42.05 | 34.55 |
| Top-plate parasitic Cp, P and N side (kit units, from the bit steps) | 5.52, 5.53 | 5.06, 4.94 | 6.21, 6.23 |
| Largest switch on-resistance, 0 V to 0.9 V (kohm) | 0.66 | 1.47 | 0.43 |
| Comparator noise, preamplifier and StrongARM (mV rms) | 0.161 and 0.078 | 0.148 and 0.065 | 0.179 and 0.089 |
| Trim step in the model (mV), and the trip at the code found | 1.1, +0.5 | 0.9, +0.4 | 1.4, +0.8 |
| Quantization | 0.507 | 0.507 | 0.507 |
| Noise | 0.179 | 0.161 | 0.199 |
| Clipping of the last half LSB | 0.108 | 0.108 | 0.108 |
| DAC mismatch | 0.032 | 0.032 | 0.032 |
| kT/C | 0.015 | 0.013 | 0.017 |
| Tracking distortion | 0.085 | 0.242 | 0.031 |
| Held error | 0.014 | 0.046 | 0.146 |
| SNDR from the budget (dB) | 61.17 | 60.55 | 60.86 |
| SNDR of 8192 conversions, `sndr` (dB) | 57.22 | 57.87 | 56.05 |
| Largest DNL, `dnl` (LSB) | 0.185 | 0.169 | 0.223 |
| Tracking harmonics, transistors against the model (mV) | 0.0843, 0.0848 | 0.2414, 0.2425 | 0.0325, 0.0309 |
| Model against transistor codes, `model_agreement` (LSB) | 0 | 0 | 0 |

The budget leaves out the DAC's gain: it takes the clipping of a full-scale sine as that of an ideal converter. With every DAC step 0.39% to 0.55% short, the sine's peaks run past the last code, and the SNDR of the 8192 conversions falls 3 dB to 5 dB below the budget. The DNL holds the bit weights of the drawn DAC, whose halves differ by about 0.2 units on bit 8 (a half that pulls its top plate down against one that lifts it, through the input pair's gate charge).
Of the budget's terms, tracking distortion is largest at slow_cold, where the T-switch's on-resistance peaks and the lag of a full-scale 10 kHz sine turns into distortion; the SNDR itself is lowest at fast_hot, where the DAC's gain is shortest. The trim step in the model is read from two clocked trip points at 0.1 mV resolution. The model leaves out DAC settling and the change of Cp with the top-plate voltage, which it takes as the bit steps read it about the sampled level. `tests/test_model.py` holds the model to the ideal converter's 61.96 dB within 0.1 dB, and checks that a known bit error gives its DNL at the right code in both signs and that a factor of 2 in the noise or in a capacitor is seen.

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
| Worst setup slack, `logic_setup_slack` | 5.08 ns | slow Liberty corner, 1.08 V, 125 C |
| Worst hold slack, `logic_hold_slack` | 0.13 ns | fast Liberty corner, 1.32 V, -40 C |
| Routing DRC and antenna violations, `logic_violations` | 0 | |
| Slew, capacitance and fanout violations | 0 | slow and fast |
| Power at 200 kS/s, `logic_power` | 20.4 uW | typical Liberty corner, 1.2 V, 25 C |

The setup path that limits is `comp` into the DAC registers, whose budget is the comparator's 150 ns resolve time before the falling clock edge. Against the analog part's 15.78 uA at 1.2 V (18.94 uW, `adc_run` at tt, of which the divider draws about 1.15 uA since its segments were shortened to hold vcm against the switches' leakage), the whole converter takes 39.34 uW at 200 kS/s. With the model's SNDR of 57.22 dB at tt (9.21 effective bits), its Walden figure of merit is 331 fJ a conversion step (160 fJ for the analog part alone) and its Schreier figure of merit 151.3 dB.

## Plots

The plots are drawn by `scripts/plot_datasheet.py` from the CI run of commit 91734dc; the layout plots by `make layout-plot`.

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

The figures below come from the CI run of commit 91734dc. A dash marks a corner at which the row does not stand.

`signoff/honsar.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `offset_sigma` | Comparator input offset sigma before trim, 40 fixed-seed samples, typical, extracted once drawn | ≤ 3 | mV | 1.876 (sigma of 40 samples) | — | — | extracted | met |
| `trim_residual` | Share of 40 samples whose residual offset after the production trim procedure is within 1 mV, extracted once drawn | ≥ 0.95 |  | — | 1 (mean of 40 samples) | — | extracted | met |
| `trim_residual_half` (stretch) | Share of 40 samples whose residual offset after the production trim procedure is within 0.5 mV | ≥ 0.95 |  | — | 0.85 (mean of 40 samples) | — | extracted | missed |
| `resolve_time` | Clock edge to valid SR latch output for a +0.9 mV and a -0.9 mV input, extracted once drawn | ≤ 150 | ns | 5.217 | 5.807 | 6.04 | extracted | met |
| `comparator_noise` | Comparator input-referred noise, rms, an estimate from .noise and not a transient measurement | ≤ 0.4 | mV | 0.2737 | 0.2458 | 0.3066 | schematic comparator, an estimate from .noise | met |
| `function_typical` | Largest code error of consecutive conversions at 200 kS/s, whole converter on transistors, typical | ≤ 2 | LSB | 2.342 | — | — | extracted | missed |
| `supply_current` | Analog supply current at 200 kS/s, transistors, typical | ≤ 30 | uA | 15.78 | — | — | extracted | met |
| `dc_accuracy` | Largest code error for eight DC inputs, whole converter on transistors, trim code found at the corner | ≤ 2 | LSB | 2 | 2 | 2 | extracted | met |
| `model_agreement` | Largest difference between model codes with noise off and transistor codes for the eight DC inputs | ≤ 1 | LSB | 0 | 0 | 0 | model against transistors, extracted cells | met |
| `sndr` | SNDR for a full-scale 10 kHz sine with fixed-seed mismatch, model | ≥ 57 | dB | 57.22 | 57.87 | 56.05 | model, parameters from block runs on the extracted cells | missed |
| `dnl` (stretch) | Largest DNL, model | ≤ 0.5 | LSB | 0.1847 | 0.1694 | 0.2312 | model, parameters from block runs on the extracted cells | met |
| `logic_bench` | Failed checks of the self-checking SAR logic bench | ≤ 0 |  | 0 | — | — | RTL in Icarus | met |
| `logic_reset` | Outputs still unknown after reset in Icarus | ≤ 0 |  | 0 | — | — | RTL in Icarus | met |
| `logic_setup_slack` | Worst setup slack of the routed SAR logic at the slow and fast corners | ≥ 0 | ns | 5.081 | — | — | routed logic | met |
| `logic_hold_slack` | Worst hold slack of the routed SAR logic at the slow and fast corners | ≥ 0 | ns | 0.1297 | — | — | routed logic | met |
| `logic_violations` | Routing DRC and antenna violations of the routed SAR logic | ≤ 0 |  | 0 | — | — | routed logic | met |
| `logic_power` (stretch) | SAR logic power at 200 kS/s, reported by the flow | reported | uW | 20.4 | — | — | routed logic | reported |
| `switch_on_resistance` | Largest T-switch on-resistance from in to top over inputs 0 V to 0.9 V (R2) | ≤ 7 | kohm | — | 1.466 | — | extracted | met |
| `switch_hold_error` | Top-plate droop over 3 us of hold plus the spread of the switch-off step (R2) | ≤ 0.5 | LSB | — | — | 0.4356 | extracted | met |
| `tracking_harmonics` | Harmonics 2 to 9, rms, of the top-plate difference while both T-switches track a full-scale 10 kHz sine onto the DAC (M1) | ≤ 0.3 | mV | 0.08562 | 0.2448 | 0.03306 | extracted | met |
| `switch_full_scale_droop` | Top-plate droop over one clock period of hold with inputs at 0 V and 0.9 V, where the inner NMOS and the PMOS well junction leak most (review case N3) | ≤ 0.25 | LSB | 0.007009 | 0.002166 | 0.1899 | extracted | met |
| `dac_settling` | Bit-8 step on the held top plate settled to 0.25 LSB, within the low half cycle | ≤ 156 | ns | 28.82 | 40.98 | 19.3 | extracted | met |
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
| `dac_gain_error_low` | Bit-8 step on the held top plates against vref/2, with the switches and comparator attached (R1) | ≥ -0.05 | % | -0.3867 | -0.5472 | -0.4628 | extracted | missed |
| `dac_gain_error_high` | Bit-8 step on the held top plates against vref/2, with the switches and comparator attached (R1) | ≤ 0.05 | % | -0.3867 | -0.5472 | -0.4628 | extracted | met |
| `trim_residual_nominal` | Residual offset after the production trim procedure without mismatch, at every corner, where the step is largest at fast_hot (review case S1) | ≤ 1 | mV | 0.483 | 0.3501 | 0.8215 | extracted | met |
| `trim_carry_low` | Smallest clocked trip step across a trim carry (7 to 8, 15 to 16, 23 to 24) over the mean step (L1) | ≥ 0.5 |  | 1 | 1 | 1 | extracted | met |
| `trim_carry_high` | Largest clocked trip step across a trim carry (7 to 8, 15 to 16, 23 to 24) over the mean step (L1) | ≤ 1.5 |  | 1.093 | 1.118 | 1 | extracted | met |
| `preamp_gain_trim_ends` | Low-frequency differential gain at trim codes 0 and 31, the smaller, where one load carries all the trim current; R4 names fast_hot (L5) | ≥ 2.8 |  | 3.046 | 3.127 | 2.989 | schematic cells in the deck | met |
| `preamp_tail_supply` | Change of the preamplifier tail current from avdd = 1.08 V to 1.32 V, against its value at 1.2 V (R5, L5) | ≤ 5 | % | 3.906 | 4.867 | 3.285 | schematic cells in the deck | met |
| `offset_predicted` | Offset sigma before trim predicted by the offset equation from single-device Monte Carlo of the input pair, the loads and the latch in each sample, against the 3 mV limit of the comparator's own sigma; it judges the prediction, not the drawn comparator | ≤ 3 | mV | 1.782 and 1.698 (2 samples) | — | — | single-device Monte Carlo on schematic devices | met |
| `model_tracking` | Difference of the model's tracking harmonics from those of both T-switches tracking a full-scale 10 kHz sine onto the DAC's capacitance, on transistors (M1) | ≤ 20 | % | — | 0.445 | — | model, parameters from block runs on the extracted cells | met |

`signoff/honsar_comparator.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `resolve_time` | Clock edge to valid SR latch output for a +0.9 mV and a -0.9 mV input about the trip point, extracted comparator | ≤ 150 | ns | 5.172 | 5.763 | 6.032 | extracted | met |

`signoff/honsar_cdac_half.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `dac_weight_error` | Largest difference of a bit's top-plate step from its binary share of the half's total step, bits 0 to 8, in unit steps (one unit step on each side is one LSB), extracted half loaded by the rest of its side, the switches and the comparator | ≤ 0.25 | LSB | 0.06149 | 0.06333 | 0.06016 | extracted | met |

`signoff/honsar_tgate.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `tgate_tracking_harmonics` | Harmonics 2 to 9, rms, of the top-plate difference while both extracted T-switches track a full-scale 10 kHz sine onto the DAC's capacitance | ≤ 0.3 | mV | 0.08392 | 0.2404 | 0.03234 | extracted | met |

`signoff/honsar_vcm.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `vcm_error` | Largest difference of vcm from vref/2 at the sampling instants while both T-switches sample a full-scale sine at 200 kS/s, extracted divider | ≤ 5 | mV | 0.4436 | 2.237 | 0.8035 | extracted | met |

`signoff/honsar_clkbuf.toml`:

| Row | What | Limit | Unit | tt | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| `clock_edge` | Slowest 10% to 90% edge of clk_comp and clk_logic, loaded by the comparator and the logic's clock input, extracted clock buffer | ≤ 0.5 | ns | 0.1344 | 0.1655 | 0.1136 | extracted | met |

<!-- end of results -->
