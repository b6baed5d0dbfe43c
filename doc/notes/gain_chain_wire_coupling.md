# The drawn gain chain ran up to eight times slower than its schematic

The first drawn gain block of `honsar_cdac_half` passed DRC and LVS, but on the extracted half each gain bit's four-inverter chain took up to eight times as long as on the schematic. The order still held, with the gate opening at least 3.1 ns after the T-switch's inner gate, but at slow_cold the enable PMOS came on 16.2 ns after the sampling instant, and 6.7 fC left vref while `track` rose, against 0.4 fC on the schematic.

| Times in ns, input 0 V, bit 3 | Gain NMOS off | Enable NMOS on | Enable PMOS on |
|---|---|---|---|
| Schematic, slow_cold | 1.13 | 1.75 | 1.96 |
| First cut, slow_cold | 7.86 | 13.77 | 16.18 |
| Third cut, slow_cold | 4.82 | 7.32 | 8.32 |
| Schematic, fast_hot | 0.75 | 0.98 | 1.16 |
| First cut, fast_hot | 5.23 | 7.32 | 9.21 |
| Third cut, fast_hot | 3.03 | 3.92 | 4.69 |

## Cause

Each bit's seven Metal4 trunks ran 0.5 um apart in the chain's order, and its Metal3 tracks lay in the same order, so every net of the chain ran beside the nets before and after it for 20 um of trunk and about 40 um of track. Those are an inverter's input and output, which move in opposite directions, so their coupling counts twice. The chain's devices are minimum or 2 um long, and they drive about 1 fF of gates.

| Bit 3, fF | `pass_bar` | `pass` | `drive` | `track` to `pass_bar` | `pass_bar` to `pass` | `pass` to `drive` | `drive` to `drive_bar` |
|---|---|---|---|---|---|---|---|
| First cut | 11.0 | 13.1 | 12.0 | 3.0 | 4.6 | 5.3 | 3.4 |
| Second cut | 8.6 | 6.8 | 6.2 | 0.4 | 0.2 | 0.6 | 0.2 |
| Third cut | 8.9 | 9.2 | 5.8 | 0.2 | 0.7 | 0.8 | 0.1 |

The second cut spread the trunks to 1.5 um and kept successive nets apart, but it put `track` beside `pass` (1.2 fF) and `pass_bar` beside `drive` (0.9 fF). Those pairs move the same way, so the edge of `track` pulled `pass` down before `pass_bar` had risen. At slow_cold with a 0.6 V input, where the gain NMOS is barely on at the end of tracking, bit 0's gain NMOS turned off at 563 ps, 2.25 ns ahead of bit 3's and only 320 ps after the inner NMOS. Its gain PMOS still held the gate until 909 ps, so the order held, but a later step coupled to an earlier one can run ahead of the T-switch.

## Fix

In `layout/honsar_cdac_half.tcl` (third cut), no two nets of the chain lie on neighbouring tracks: spare tracks or the bit's static nets (`bottom`, `d`, `in`, the enable sources) lie between them. The trunks are 1.5 um apart in an order where neighbours on the chain either are two or more steps apart and move in opposite directions (`track` and `drive`, `pass_bar` and `drive_bar`), or have a static trunk between them. No pair of the chain's nets then couples by more than 0.84 fF, and bits 0 and 3 agree to within 170 ps. The margins on the extracted half are in the note "Gain units: timing against the T-switch". The wiring that is left is mostly to the rails, `bottom` and `in`, and holds the chain about four times slower than the schematic. A tighter layout of each bit's chain, as one cell with its inverters abutted, would take most of it away.

The runs are in `/tmp/helper_layout/timing` (`ext_*` first cut, `v2_*` second, `v3_*` third), each at slow_cold and fast_hot with inputs of 0, 0.45, 0.6 and 0.9 V, on the deck of the timing note.

If you move a track or trunk of the gain block, put a static net or a spare track between any two nets of the chain, and rerun the sequence on the extracted half at slow_cold with 0.6 V and at fast_hot with 0 V.
