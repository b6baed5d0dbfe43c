# Short stubs and a via on a rail's end failed DRC

Besides the errors in the generated devices, the kit's deck found two vias with too little Metal1 around them (V1.c, V1.c1) in the first drawn comparator, and 43 Metal2 islands under the minimum area (M2.d) in the second.

The Metal2 islands were the gate stubs of the tallest device in a row, which rose from the gate via to the first gate track 0.6 um above the contact: 0.665 um of 0.2 um wire is 0.133 um², under the 0.144 um² of M2.d. The vias were the ties between the input pair's rails and their `common` track, which sat on the rails' last 0.1 um.

The fix puts the first gate track of every row 0.8 um above the highest gate contact, which makes the shortest stub 0.17 um², and starts the rails of the `common` well 0.3 um before their tie.
