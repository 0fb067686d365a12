# Trim search: sign decisions at code 64 miss by several steps

## What failed

A search with one sign decision a trim step at dac code 64 fits in 20 reference cycles, but its final code can lie several trim steps from the best one. A sweep of the search against the monitor law (centre C from 61 to 67 codes, gain k from 2.5 to 6 codes a degree, skew from -8 to +8 degrees, model trim law, numpy scratch script) put 32 % of the points more than one step off and the worst five steps off. Decisions in both chop states at code 64 were no better (13 %, four steps).

## Cause

With chop low a decision at dac code D says whether e lies below (D - C)/k, with chop high whether it lies above (C - D)/k. At D = 64 the threshold sits (64 - C)/k off zero, up to 1.2 degrees (3.5 steps of the model's 0.344 degree) at C = 67 and k = 2.5. The two chop states give thresholds symmetric about zero, so a pair of decisions has a dead zone of that width in which it cannot tell the sign. Chop cancels C in a reading (T0 - T1), not in a single comparison.

## Fix

The search decides at the centre code that the last reading measured, (T0 + T1) / 2 in quarter codes, so kisqua_ctrl takes a reading before the search. The decision code is the centre rounded to a whole code, with the chop state that puts the threshold on the lag side, up to one code off zero. That is up to 1.2 steps at k = 2.5, which was still too much for the last bits (12 points of 17.7 million two steps off in the scratch sweep), so bits 1 and 0 are decided in both chop states, where the dead zone is centred on zero. No point of the scratch sweep or of the sequence testbench's sweep (4264 points) is more than one step off, and the search takes 20 cycles.

The first scratch sweep of this search still missed by two steps at 1162 of its 17.7 million points, all with the cal-high pair of the reading at a ladder end (for example e = 8 degrees and k = 4.8, where T1 with cal high is 0). Such a pair is now left out of the centre, and a reading with any trip code at a ladder end saturates.
