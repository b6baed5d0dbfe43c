# StrongARM kickback into 40 kohm inputs

With a fast tail switch (W 2 um, L 0.13 um) and minimum reset devices (W 0.5 um, L 0.13 um), `latch_speed` at tt (schematic) showed the latch inputs, fed through 40 kohm a side, dipping by about 190 mV when clk rises and jumping to about 1.23 V, above avdd, when clk falls. The peak common-mode kickback read 784 mV and the differential one 52 mV.

The cause is the channel charge of the long input pair (4 um by 1 um). The channel forms when the tail falls and disappears when the drains and tail are pulled back up, and its charge must pass through the 40 kohm source, whose time constant with the gate capacitance is about 1 ns. Fast edges turn that charge into large voltage steps.

The fix slows the edges instead of shrinking the pair, whose size is set by offset and by finding R3: the tail is W 0.5 um, L 1 um, the drain reset devices W 0.15 um, L 2 um, and the output reset devices W 0.15 um, L 1 um. The same bench then reads a common-mode kickback of 128 mV and a differential one of 33 mV at tt, and the resolve time grows from 2.5 ns to 3.7 ns (schematic), far inside the 40 ns budget. The kickback settles within a few nanoseconds, long before the next decision.
