# The logic's flow stopped when the configurations ran side by side

The first clean-clone run with `make test` running the six configurations at once (`make -j6`) ended with `sar_flow` stopped at the floorplan: the flow's own Makefile reported "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc", and the four rows of the logic's flow had no value.

## Cause

make passes its job count to every make below it through `MAKEFLAGS`. signoff ran the bench `sar_flow`, whose script runs the OpenROAD flow's Makefile, so that Makefile inherited `-j` and started steps whose inputs no rule had yet written. The flow's Makefile is meant to run one step at a time.

## Fix

The recipe that runs each configuration clears `MAKEFLAGS`, `MFLAGS` and `MAKELEVEL` before `signoff run`, and `benches/sar_flow.py` removes them from the flow's environment as well, so that `make -j4 flow` can't do the same. A run of the flow script with `MAKEFLAGS=-j4` set then routed the logic with no violation (20.4 uW).
