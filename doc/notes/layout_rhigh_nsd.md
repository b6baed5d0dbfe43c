# The divider's rhigh segments needed nSD and EXTBlock added to the GDS

Magic's kit generator draws rhigh with its poly, salicide block and pSD, but the GDS that Magic writes has neither the nSD (7/0) nor the EXTBlock (111/0) over the body. By the kit's GDS input rules for Magic, a segment without either layer reads back as plain poly, a wire, and one with EXTBlock alone as an rppd, so LVS would fail on every resistor of `honsar_vcm`; the kit's deck likewise needs nSD to recognise rhigh. The output style has a mask hint for EXTBlock (`MASKHINTS_EXTBLOCK`, as the comparator uses for its rppd), but none for nSD, so a property cannot draw it.

`layout/honsar_vcm.tcl` therefore writes the GDS and then appends one rectangle on 7/0 and one on 111/0 per segment to the top cell, with the procedure `gds_add_rectangles`. Each rectangle is the segment's pSD, the body and its end contacts grown by 0.18 um (0.2 um across the body for EXTBlock), as in the kit's own rhigh cell. The procedure walks the GDS records, reads the database unit from the UNITS record and inserts the rectangles before the top cell's ENDSTR.

Two runs failed on the way:

| Run | DRC | Cause |
|---|---|---|
| 1 | EXTB.b, EXTB.c, Rhi.a, Rhi.c, Rhi.e, Rhi.f and off-grid nSD and EXTBlock | The database unit was read one byte late, so every rectangle landed at 0.37 of its place |
| 2 | M2.d on the dummies' top ends | The generator's Metal2 pad there is 0.133 um², and only a via to the Metal3 strap touched it |

With the unit read from the whole 8-byte real and a 0.4 um Metal2 pad on each dummy end, the deck reports no error and LVS matches eight rhigh of 0.5 um × 30 um and two cap_cmim of 30 um × 30 um. The two dummies have both ends on vss and are dropped as shorted.

If you change the segments' length or pitch, check the layer 7/0 in the GDS (not in Magic) before you run LVS.
