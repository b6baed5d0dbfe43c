# The drawn T-switch distorted more than its schematic

The first drawn `honsar_tgate` gave 0.400 mV of tracking harmonics at slow_cold in `signoff run signoff/honsar_tgate.toml`, against 0.237 mV from its schematic in the same bench, and the locked row `tgate_tracking_harmonics` allows 0.3 mV. The layout drew each wide switch device as fingers of 4 um to 6 um.

## Cause

The wire capacitance did not explain it: the extracted netlist without its 50 coupling and ground capacitors gave the same 0.400 mV, and so did the extracted devices with the model's own junction areas in place of the drawn ones. The difference is the finger width. The schematic gave every switch device as one finger (`ng=1`), and the kit's PSP models change with the width of a finger far outside what a wide device should do:

| Device at slow_cold, 0.55 V | Conductance per um of width |
|---|---|
| sg13_lv_pmos, L = 0.3 um, one finger of 6 um | 29.7 uS |
| same, one finger of 16 um | 27.0 uS |
| same, one finger of 20 um | 17.5 uS |
| same, one finger of 42 um | 0.38 uS |
| sg13_lv_nmos, L = 0.3 um, one finger of 5 um | 80.5 uS |
| same, one finger of 45 um | 164 uS |

The schematic's outer PMOS (42 um, one finger) was thus nearly off, and its outer NMOS (45 um, one finger) had the low threshold of a very wide finger. Drawn as fingers, the outer gate is stronger than before and the inner gate weaker. In a sizing sweep on the schematic with drawn fingers, doubling the outer gate changed nothing (0.402 mV), while the inner NMOS set the distortion: its on-resistance near 0.45 V, where the NMOS runs out of drive and the PMOS has not yet taken over, sets the bulge of R(v) + R(0.9 V - v). The inner NMOS also sets the droop at fast_hot, so width alone traded one row for the other (6 um in two fingers: 0.290 mV, but 0.52 LSB of hold error, both on the schematic).

## Fix

The inner NMOS is 10 um at L = 0.2 um, as two fingers. The halo implant of the shorter channel gives it less leakage at Vgs = 0 for the same conductance: at fast_hot a 4 um / 0.2 um device leaks 3.0 nA where 4 um / 0.3 um leaks 5.4 nA. Every multi-finger device in the schematic now gives its drawn fingers as `ng`, so the schematic and the layout simulate alike.

| Figure | Before (drawn) | After (drawn) | Limit |
|---|---|---|---|
| `tracking.harmonics_mv`, slow_cold | 0.400 mV | 0.240 mV | ≤ 0.3 mV |
| `switch.hold_error_lsb`, fast_hot | 0.305 LSB | 0.435 LSB | ≤ 0.5 LSB |
| `switch.full_scale_droop_lsb`, fast_hot | 0.117 LSB | 0.190 LSB | ≤ 0.25 LSB |

Runs: `build/work_sampling/track_sc3` and `build/work_sampling/switch_fh3`, extracted switch.

Keep every finger of an sg13_lv device under 12 um. If you widen the inner NMOS further, recheck `switch_hold_error` at fast_hot first.
