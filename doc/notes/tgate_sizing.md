# T-switch sizing: hold leakage and charge injection

The first cut of `honsar_tgate` used four equal gates of 8 um / 0.3 um. In the `switch` bench at tt (schematic) its switch-off step spread over inputs 0, 0.45 and 0.9 V was 0.51 LSB, already over the 0.5 LSB budget for droop and injection together. A sweep of the same cell with the DAC replaced by a 22.8 pF capacitor gave a hold droop of 1.09 LSB over 3 us at fast_hot (schematic) for an input of 0.055 V.

Both come from the inner gate alone, because the outer gate opens later and its charge goes back to the source. The droop is subthreshold leakage of the inner NMOS. With the top plate at 0.055 V and the middle node at vcm, that device holds 0.4 V drain-source with its gate only 55 mV below its source, and at 85 C a wide low-threshold channel leaks a fraction of a nanoampere. The inner PMOS is off by 0.47 V at the other end of the range and adds nothing. The injection spread scales with the inner channel area, and the NMOS and PMOS terms add rather than cancel across the input range.

The fix keeps L = 0.3 um for the low threshold and moves width out of the inner gate. The inner NMOS is 2 um, since it only has to conduct for low inputs where its overdrive is large. The inner PMOS stays at 8 um and carries the mid-range R_on. The outer gate grows to 10 um (NMOS) and 14 um (PMOS) to hold R_on under 7 kohm at slow_cold. See the results of `benches/switch.sp` for the figures of this sizing.

If you enlarge the inner NMOS, recheck `droop_lsb` at fast_hot first.
