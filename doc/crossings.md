# Crossings

The sign-off corners of Honsar pair slow devices with the cold end at low supply and fast devices with the hot end at high supply. The specification's ranges allow the other combinations too, so each block's shortest bench is run once at the crossings below, outside CI, with `make crossings`. The configuration is `crossings/honsar_crossings.toml`, and its rows are the project's own block rows and the comparator's resolve time, each held at every crossing.

| Crossing | Devices | avdd | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss 1.08 V 85 C | ss | 1.08 V | 85 C | wcs |
| ff 1.32 V -20 C | ff | 1.32 V | -20 C | bcs |
| ff 1.08 V 85 C | ff | 1.08 V | 85 C | bcs |
| ss 1.32 V -20 C | ss | 1.32 V | -20 C | wcs |
| ss, bcs passives | ss | 1.2 V | 27 C | bcs |
| ff, wcs passives | ff | 1.2 V | 27 C | wcs |

## Results

These are the figures of `make crossings` on the sources of commit 2fa9bd9, on 8 cores (426 s for the benches). It ended SIGNOFF PASS, with all 20 rows met at all six crossings. The comparator's resolve time is from its extracted netlist. The `preamp_op` and `latch_speed` rows are from the schematics of the comparator's cells with their estimated wire loads, and the switch, DAC and tracking rows from the schematics of the T-switch, divider and DAC, with the extracted comparator attached where the bench holds it.

| Row | ss 1.08 V 85 C | ff 1.32 V -20 C | ff 1.08 V 85 C | ss 1.32 V -20 C | ss, bcs passives | ff, wcs passives | Unit |
|---|---|---|---|---|---|---|---|
| `switch_on_resistance` | 1.29 | 0.4548 | 0.7401 | 0.7373 | 0.996 | 0.6073 | kohm |
| `switch_hold_error` | 0.2523 | 0.1425 | 0.3953 | 0.08801 | 0.1187 | 0.1446 | LSB |
| `dac_settling` | 38.3 | 18.14 | 16.01 | 38.91 | 32.39 | 21.86 | ns |
| `tracking_harmonics` | 0.1594 | 0.00626 | 0.03191 | 0.01103 | 0.02512 | 0.01357 | mV |
| `switch_full_scale_droop` | 0.03612 | 0.002016 | 0.1141 | 0.001252 | 0.001148 | 0.01031 | LSB |
| `dac_gain_error_low`, `_high` | 0.0117 | -0.008874 | -0.02963 | 0.02703 | -0.01385 | 0.02074 | % |
| `preamp_common_mode_low`, `_high` | 0.5438 | 0.455 | 0.4669 | 0.5313 | 0.5361 | 0.4596 | V |
| `preamp_tail_headroom` | 141 | 430.4 | 241.1 | 334.6 | 232 | 329.9 | mV |
| `preamp_gain` | 3.095 | 2.922 | 2.923 | 3.133 | 3.098 | 2.913 |  |
| `latch_overdrive` | 299.6 | 225.4 | 308.5 | 215.9 | 250.3 | 259.6 | mV |
| `trim_span` | 18.17 | 16.04 | 20.66 | 13.56 | 15.63 | 18.11 | mV |
| `trim_step` | 1.158 | 1.018 | 1.313 | 0.8642 | 0.9962 | 1.15 | mV |
| `preamp_gain_trim_ends` | 3.13 | 2.968 | 2.961 | 3.172 | 3.135 | 2.956 |  |
| `preamp_tail_supply` | 3.641 | 4.137 | 3.285 | 4.867 | 4.206 | 3.681 | % |
| `latch_resolve` | 4.828 | 3.184 | 3.68 | 4.214 | 4.402 | 3.345 | ns |
| `latch_decisions` | 1 | 1 | 1 | 1 | 1 | 1 |  |
| `latch_reset` | 1 | 1 | 1 | 1 | 1 | 1 |  |
| `resolve_time` | 6.256 | 5.155 | 5.568 | 5.182 | 5.481 | 5.218 | ns |

The common-mode and gain-error rows hold one figure against a lower and an upper limit.

## What the crossings changed

The first run, on commit b7813ec, met 19 of the 20 rows. The preamplifier's output common mode read 0.559 V at ss, 1.08 V, 85 C, above the 0.55 V of `preamp_common_mode_high`. The loads were widened from 1.2 um to 1.3 um, and the run above is the one after that change. The note on the preamplifier's common mode at a crossing, under `doc/notes/`, has the cause and the figures.
