# The link resistor vanished from the drawn comparator

The first `signoff extract signoff/honsar_comparator.toml honsar_comparator` of the drawn comparator found no rppd: "rppd: 0 in the layout, 1 in the schematic", and the net `bias` lost its link to `ibias`. Every transistor matched.

The cause is the GDS that Magic writes for the kit's rppd cell. It carries the poly, the salicide block and the pSD, but not the EXTBlock layer (111/0) over the resistor body, and without EXTBlock the kit's extraction sees plain poly, which is a wire. The EXTBLOCK rule in Magic's output style is only a mask hint.

The fix is a mask hint on the top cell. `layout/honsar_comparator.tcl` sets the property `MASKHINTS_EXTBLOCK` of type `dimension` to the resistor's body grown by 0.18 um (Rppd.d) as soon as it places the resistor, and Magic writes that rectangle as 111/0. A plain string property is skipped ("Skipping bad property line"), so the type matters. After the fix the match passed with one rppd of w=0.5u l=4u between `ibias` and `bias`.
