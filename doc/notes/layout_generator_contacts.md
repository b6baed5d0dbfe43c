# The kit's transistor generator gave contacts that fail DRC

The first drawn comparator passed LVS but failed the kit's DRC deck with several hundred errors, all inside or beside cells made by the kit's Magic transistor generator:

| Rule | Where | Cause |
|---|---|---|
| V1.b, M1.b, M2.b | 0.13 um length | The generator's gate via sits closer than 0.22 um to the source and drain vias, and its Metal2 pad 0.12 um from theirs |
| M2.b | 2 um length, several fingers | The Metal2 strip that joins the gate vias across fingers (`conn_gates`) passes 0.15 um above the source and drain Metal2 |
| M1.b | 0.15 um width | The gate contact and its via pad span the whole gate length, and their corners come 0.16 um from the dogbone contacts' Metal1 |
| M1.d | 0.3 and 0.15 um width | A source or drain stripe has under 0.09 um² of Metal1 (0.078 um² at 0.3 um) |

The fix is in `layout/honsar_comparator.tcl`. Devices under 0.42 um length or 0.3 um width are generated without a gate via (`viagate 0`), and the script draws one 0.225 um above the contact, on a short Metal1 strap. No device joins its fingers with the generator's strip (`conn_gates 0`): each finger gets its own stub to the gate track. Fingers under 0.3 um width get a poly contact of half the gate length (`polycov 50`), and fingers under 0.35 um get extra Metal1 below each stripe. It took four runs of the deck to find all four; with these changes it reports no error.
