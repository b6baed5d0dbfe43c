# The latch copies' staircase repeated its top level

The first `offset_equation` run stopped at tt with "latch copy 0: the staircase's steps are not equal". The latch deck took its level index from the comparator's staircase deck, which counts from 1 after the first falling edge so that the dropped first evaluation already sits on the lowest level. The latch deck runs one evaluation more than it has levels, so the last evaluation repeated the top level and the trip reader saw a step of zero.

The level index now counts from 0 after the first falling edge. The first two evaluations sit on the lowest level, the first is dropped as it settles the copies, and the 19 levels follow once each.
