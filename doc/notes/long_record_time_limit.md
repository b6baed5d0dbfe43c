# The long record's tt repeat was cut off

The first run of `make long-record` with the converter runner gave the bench the 90 minutes of the earlier deck. At tt the first analysis stopped after 33 minutes at 302.1975 us, and its repeat with 2 ns steps was still running when signoff ended the bench at 90 minutes ("the converter run failed twice (exit -9)"), so tt gave no record.

## Fix

The target gives the bench 180 minutes (`minutes = 180` in the configuration that it writes). On commit 91734dc the tt repeat then finished in 36 minutes, after a first analysis of 33 minutes, on a machine with no other load; the first run's repeat had shared the machine with four to five other ngspice runs.
