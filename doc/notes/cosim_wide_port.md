# d_cosim hangs on a wide Verilog port

The first co-simulation shell packed all 48 outputs of the SAR logic into one Verilog port. ngspice then sat at 100% CPU right after the initial transient solution and never advanced time.

## Cause

ivlng's step function walks the changed bits of each output port with a 32-bit mask built as `1 << (bits - 1)`. For a port of more than 32 bits the shift wraps, some changed bits are never cleared, and the loop never ends. A stack trace of the hung run showed the main thread spinning in `step()` of `ivlng.so`.

## Fix

The shell `honsar_sar_cosim` keeps one input vector and one output vector on the ngspice side, but carries the 48 output bits in three Verilog ports of 18, 18 and 12 bits. d_cosim fills them in declaration order, most significant bit first, so the deck's node list is unchanged.

## Related hazard

The reset of `honsar_sar` is asynchronous on the falling edge of `rst_n`. Icarus sees no edge when `rst_n` starts low, so the registers stay unknown until the first falling clock edge with `rst_n` low. Benches hold `rst_n` low for at least two clock periods.
