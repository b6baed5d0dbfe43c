# Honsar datasheet

Honsar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2, for battery-powered sensor chips. The input is sampled on the top plates of a split binary capacitor DAC by CMOS T-switches. The comparator is a preamplifier with a PMOS input pair in weak inversion on NMOS diode loads in strong inversion, a 5-bit current DAC at the preamplifier outputs that trims its offset, a StrongARM latch and an SR latch. Synchronous SAR logic in SystemVerilog runs the conversion. Every device is sg13_lv.

The weak-inversion input pair sets the comparator apart. The loads' offset and noise, referred to the input, shrink by the factor 2nVT/Vov,load, so the offset before trim stays near 2 mV on a preamplifier current of a few microamperes. Its gain is only about 3, so the latch's own offset still counts, and the offset is trimmed in production to within 1 mV.

## Block diagram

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

| Block | Design |
|---|---|
| T-switch | CMOS transmission gates in a T, with the middle node pulled to vcm while open, PMOS wells on the middle node |
| DAC | Split binary cap_cmim array, 1022 units of 5.0 um (38.3 fF) a side, about 39 pF, inverter bottom-plate drivers on vref and vss |
| Preamplifier | PMOS pair in weak inversion, NMOS diode loads of 1.3 um by 5.5 um in strong inversion, tail mirrored from ibias |
| Trim DAC | 31 PMOS unit sources, each with its own steering pair, into the preamplifier outputs |
| StrongARM and SR latch | NMOS input pair of L ≥ 1 um, SR latch that holds the decision while the StrongARM resets |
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
| Trim step, mean over 31 codes | see `trim_step` below |
| Expected residual | within half a step and the noise, see `trim_residual` |

## Results

The whole converter was simulated in ngspice on transistors, with the comparator's extracted netlist (capacitance only) and the other analog cells as schematics with estimated wire loads. SNDR and DNL come from the model, whose parameters come from block runs at the same corner. Rows with samples hold fixed-seed mismatch.

<!-- results: generated by scripts/datasheet_tables.py -->
<!-- end of results -->
