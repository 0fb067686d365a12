# vreg_char operating points

## What failed

After div6_tspc was reworked, several operating points of vreg_char stopped converging (schematic, the same vreg). At typical the operating point of the 10 MHz ripple run failed, and before the change below so did the en-low sweep and the loop case with the clock stages at rest. At the fast corner the ripple run, the dropout, line and load-regulation sweeps and the loop case at 1 mA more failed. ngspice reports "Transient op failed, timestep too small" after gmin and source stepping.

## Cause

The counter's clocked nodes have no DC path while the clocks are parked, so the operating point depends on the solver's path. Without rshunt even the first operating point of the deck failed at typical. With it, the first operating point and the en-low and at-rest cases converge, but the ripple run still does not.

## Fix

- 1 Gohm from every node to ground (rshunt), which cured the en-low and at-rest cases at typical.
- The en-low figures are read from the first microsecond of the start-up run, whose operating point has en low and converges.
- The ripple run is the first analysis of the deck, so it starts from a fresh load of the circuit.
- Every sweep and the ripple run check that they ran to the end. After a failed analysis these checks did not always fire, but the ngspice errors and the empty figures still fail the run.

The ripple run at typical and fast and the sweeps at the fast corner still fail with the present div6_tspc netlist. A .nodeset on the counter's internal nodes in vreg_char is the next thing to try.
