# Switch bench started from an undefined top plate

Each transient of `benches/switch.sp` starts from an operating point with the switch tracking. At slow_cold that operating point needed dynamic gmin stepping for an input of 0.9 V, and ngspice falls back to a transient operating point when that fails too, so the held charge on the top plate depended on how the solver got there.

The deck now sets the input through the parameter `level`, and a `.nodeset` puts the top plate and the middle node at that level. Each run changes `level` with `alterparam` and `reset`, so the nodeset follows the input. The slow_cold log no longer shows gmin stepping, and the figures of the bench did not move (`hold_error_lsb` 0.1153 against 0.1153 at slow_cold, schematic).
