# div_correct: runt clock after a forced start at the slow corner

## What failed

At the slow corner every forced start state failed div_correct (reported as 99), while the counter divided
by six in the other benches. The waveform showed the second clock low phase as a runt (clk fell only to
0.48 V), which the counter took as no edge.

## Cause

The bench set the input path with `.ic` values from an operating point (the trip point of the first
inverter plus a fixed step). At the slow corner the step did not match the running charge of the 96 fF
coupling capacitor, and the self-bias time constant (about 2.5 ns) is far longer than one input cycle.

## Fix

The bench now runs the input path for eight cycles first and samples b1, a1, b2, b3, clk, inp and inn just
before an input edge. Each start state begins from these values, so the coupling capacitors start at
their running charge. The counter nodes are still set from the start state under test.
