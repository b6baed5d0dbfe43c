# Preamplifier and trim DAC: problems met in the first cut

## Narrow trim units carried too much current and lost tracking

The first trim unit was a copy of the mirror's L = 2 um with W scaled down to 0.34 um, for Iu = Ibias/29. In a scratch operating point of the bare mirror (schematic, tt) it carried 45 nA, not 34 nA, and at ss, -20 C only 0.85 of that, while the wide tail unit held within 1%. The cause is the narrow-width effect of a 0.34 um channel. The unit is now W = 1 um, L = 7.5 um: the width is out of the narrow-width region, and both lengths are past threshold roll-off. It gives 34.5 nA at tt, 33.2 nA at ss -20 C and 36.2 nA at ff 85 C in the same scratch run. You get a trim step that follows the input pair's gm as planned.

## Two ports on one net do not netlist as a short

A wire between the `ibias` and `bias` pins in xschem does not join them: the netlist keeps two nets. The cell joins them through `Rlink`, a small rppd resistor that carries no DC current. The diode's own gate stays on `ibias`, so the resistor lies outside the diode's loop and cannot make it ring.

## The tail cannot reach Vdsat of 70 mV as the model reports it

The plan asks for Vdsat at or below 70 mV for the tail and mirror. The PSP model's `vdss` does not fall below about 4 kT/q even in deep weak inversion: 105 mV for a PMOS at 1 nA at tt in a scratch run. The tail (five 10 um / 2 um units) reports 123 mV at tt in `preamp_op`. What R5 needs is the margin, so the bench prints `tail_headroom_mv` = Vsd - vdss from the model, which is 96 mV at slow_cold (schematic), above the 50 mV asked.
