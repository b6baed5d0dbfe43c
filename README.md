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

The figures below come from the CI run of commit a5f082c (`signoff run signoff/honsar.toml`, 24 minutes on 8 cores). Every one is from the schematic with estimated wire loads, and none is from an extracted layout yet, because the comparator is not drawn. Each names the bench and the corner that gave the worst value. Rows that are not met, and parts that are not built, are in `signoff/pending`, which CI prints.

| Figure | Limit | Result | Bench and corner |
|---|---|---|---|
| Largest code error, eight consecutive conversions of a sine at 200 kS/s | ≤ 2 LSB | 0.83 LSB | `adc_run`, tt |
| Analog supply current at 200 kS/s | ≤ 30 uA | 11.9 uA | `adc_run`, tt |
| Largest code error, eight held inputs, trimmed at the corner | ≤ 2 LSB | 1 LSB | `adc_dc`, all three corners |
| Comparator offset sigma before trim, 40 samples | ≤ 3 mV | 1.95 mV | `comparator_offset`, tt |
| Samples within 1 mV after the production trim, of 40 | ≥ 95% | 100% | `trim`, slow_cold |
| Samples within 0.5 mV after the production trim, of 40 (stretch) | ≥ 95% | 87.5% | `trim`, slow_cold |
| Comparator resolve time for ±0.9 mV | ≤ 150 ns | 3.9 ns | `comparator_speed`, fast_hot |
| Comparator input-referred noise, an estimate from .noise | ≤ 0.4 mV | 0.34 mV | `comparator_noise`, fast_hot |
| Failed checks of the SAR logic bench, and outputs unknown after reset | 0 | 0 and 0 | `sar_logic` |
| DAC bit-8 step against vref/2 | within ±0.05% | -0.14% | `dac_step`, fast_hot, listed as pending |

The noise figure is the .noise of the preamplifier and trim DAC with the latch in reset. ngspice has no periodic noise analysis and its devices are silent in transient, so the StrongARM's own noise is not in it yet. The model rows (model agreement, SNDR, DNL) and the logic flow rows wait for the model and the OpenROAD script.

## Commands

Convert a sine at the typical corner on transistors and print the codes:

```
make sine
```

Run the tests, then the whole sign-off:

```
make test
```

`make test` runs the Python tests and then `signoff run signoff/honsar.toml`. The project needs the sign-off command `signoff`, as well as ngspice with XSPICE and d_cosim, xschem, Icarus Verilog and Python 3 with numpy, scipy and pytest. `.ci/run` installs the packages. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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
| `xschem/` | Leaf cells. `honsar_cdac.sch` is typed out by `scripts/make_cdac.py` |
| `spice/` | The comparator and the analog macro above the leaf cells |
| `rtl/` | SAR logic |
| `benches/` | ngspice decks, command benches and the logic testbench |
| `honsar/` | Measurement code and the production trim procedure |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and notes on design failures |
