# Lock count at a VCO edge

## What failed

CI's `signoff run` of commit 6480339 judged the loop bench at fast_1p26V_m40C unlocked
(locked 0), where the same bench had given locked 1 before qmon's third cut went into the
macro. The ten-cycle run passed; the settling run failed on one count: 24 VCO cycles in nineteen
of the last 20 reference cycles and 25 in the tenth (settle_counts_max = 25), with a phase-error
span of 0.42 ps, a vtune span of 0.02 mV and a static phase error of 8.53 ps.

## Cause

Read on that run's record (`loop_settle.txt`): in lock, one VCO edge sat 0.008 to 0.22 ps from
every ref edge of the window, and it moved 0.02 ps a cycle as the loop finished settling. At the
tenth cycle it crossed from just after a ref edge to just before the next, so the count taken at
the ref edges held that edge twice: 25, with no 23 after it, though the oscillator had not gained a
cycle. The divider chain's delay (674 ps, 4.04 VCO periods at fast) puts a VCO edge within a
picosecond of the ref edge when fb is 8.5 ps late. The fit run gave a chain delay 0.23 ps longer
than in the earlier run that locked (673.68 against 673.45 ps, with qmon's third cut now on the
phases), and that was enough: in the earlier record the nearest VCO edge stayed 0.54 to 0.98 ps
ahead of the ref edges over the whole window.

## Fix

`kisqua.lock.count_cycles` counts the VCO edges between points a fixed time ahead of each ref
edge, less than one VCO period, placed in the middle of the widest gap that the VCO edges leave
when folded onto one VCO period. The rule is unchanged (exactly 24 in every one of the last 20
cycles); only the place where a cycle is cut moves away from the edges. A slip of a whole VCO
cycle still shows, because the counts add up to the cycles between the first and last cut. The
ten-cycle run (`kisqua.loop_cycles`) counts the same way. Tests: an edge drifting 0.02 ps a cycle
across a ref edge counts 24 in every cycle, where the count at the ref edges does not; a gained
and a lost VCO cycle give one 25 and one 23, also while an edge sits at the ref edge; no VCO
edges count zero; a phase-domain record with an edge at the ref edge passes. The saved record of
CI's run at fast, judged again with the new count, gives locked 1, 24 in every cycle, and the same
static phase error (8.53 ps).
