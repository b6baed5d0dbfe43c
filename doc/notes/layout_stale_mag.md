# A leftover .mag stopped the layout script from writing its GDS

The second run of `make layout` ended with "Failure to read entire subtree of the cell" and "I/O error in writing file honsar_comparator.gds", and left an empty GDS. The first run had passed.

The first version of `layout/honsar_comparator.tcl` saved the top cell as `build/layout/honsar_comparator.mag` before writing the GDS. The device cells that the kit's generators make live in memory only, so the saved top cell named subcells that were not on disk. On the next run `load honsar_comparator` read that file instead of starting an empty cell, and the GDS writer could not find the subcells.

The fix is that the script saves no .mag at all and deletes any `honsar_comparator.mag` in its folder before it loads the top cell, so every run starts from nothing and the GDS is the only output.
