# A clean clone had no LVS netlist of the newly drawn cells

A copy of the project without its `build/` folder, made to check a planted fault, stopped in `signoff` with "schematic of honsar_clkbuf: there is no file build/lvs/honsar_clkbuf.spice", while the working checkout ran.

## Cause

The rule `lvs-netlist` names the LVS netlist of every drawn cell through `DRAWN_CELLS`, which the Makefile set further down, beside the layout rules. make expands a rule's prerequisites as it reads the rule, so the list was empty there and only the comparator's netlist was a prerequisite. The working checkout had the other netlists from earlier runs by hand.

## Fix

`DRAWN_CELLS` is set at the top of the Makefile, before any rule reads it. A clean clone's `make all` now writes `build/lvs/` for all five drawn cells.
