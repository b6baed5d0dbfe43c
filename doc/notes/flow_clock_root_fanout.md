# The SAR logic's clock root drove 16 branches

The first run of `make flow` routed the SAR logic without a violation and with positive slack, but `report_check_types -max_fanout` on the routed logic found the clock tree's root buffer driving 16 branches, twice the fanout limit of 8 in the kit's Liberty. The flow then had `CTS_BUF_DISTANCE = 100` on a core of 100 um, so the tree builder placed no buffer between the root and the 16 leaf buffers of its four-level H-tree. The tree builder's own buffers were `sg13g2_buf_8`, and the clock took 5.5 uW of the logic's 17.3 uW at the typical corner (with the activity that OpenSTA propagated then, as the note "Propagated activity left the SAR logic's state counter idle" describes).

The fix sets `CTS_BUF_DISTANCE = 50`, which adds buffers at the branch points (three in every clock path) and leaves no fanout, slew or capacitance violation at the slow or fast corner. The extra buffers, still `sg13g2_buf_8`, raised the clock to 9.0 uW, so the tree is now built from `sg13g2_buf_2` and `sg13g2_buf_4` (`CTS_BUF_LIST`), which brings it to 6.1 uW and the logic to 17.9 uW on the same activity. The slack moved by less than 20 ps.

None of the bench's first four figures would have shown this, so the bench now prints `electrical_violations` as well, the pins over a slew, capacitance or fanout limit at the slow and fast corners.
