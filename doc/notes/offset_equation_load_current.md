# The offset equation as written reads the loads and the latch 17% low

The offset equation of the specification refers the loads' offset and the latch's offset to the input by 2nVT/Vov,load. That factor is gm,load/gm,in only where the loads carry the input devices' current. In Honsar each load also carries half the trim DAC's current: at trim code 15 and tt, 3.31 uA in a load against 2.73 uA in an input device. With n = 1.468 fitted on the input device and Vov,load = 290 mV fitted on the load at its real current, 2nVT/Vov,load is 0.262, while gm,load/gm,in read from the operating point is 0.315. The first `offset_equation` figures in the specification's form gave 1.589 mV and 1.650 mV (tt, two samples), 12% to 15% under the comparator's 1.88 mV.

The bench now multiplies the factor by Iload/Iin (1.214), so the referral is (2nVT/Vov,load)·(Iload/Iin) = 0.3175, within 0.7% of gm,load/gm,in. That gives 1.698 mV and 1.796 mV in the same samples. It prints both: `offset_predicted_mv` with the load current, and `offset_predicted_spec_form_mv` as the specification writes the equation.
