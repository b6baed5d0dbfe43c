# SR latch loading gave the StrongARM a hysteresis

The first SR latch put its two cross-coupled NAND gates and the valid NAND straight on the StrongARM outputs. Under `latch_speed` at tt (schematic), the StrongARM then pulled outp low in every cycle, for +2.5 mV and for -2.5 mV alike, so q never left 0.

The cause is the Miller capacitance of the NAND inputs. A NAND gate whose output is high loads its input differently from one whose output is low, so the load on outn and outp followed the stored state of q. The imbalance was worth more than the 2.5 mV input, and it favoured the decision already held. With the SR latch replaced by two equal 2 fF capacitors, the StrongARM decided correctly in every cycle.

The fix is one inverter on each SR latch input, ahead of a second inverter and the NAND latch. In every reset both inputs are high, so both inverter outputs are low and the StrongARM sees the same load whatever q holds. The inverters have a strong NMOS and trip near 0.45 V, below the dip that both StrongARM outputs take together early in evaluation, so q and qb do not glitch. The cost is two gate delays, a few tens of picoseconds.
