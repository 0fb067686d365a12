# div6_tspc: ring correction in the evaluate stage missed the illegal state

## What failed

The 36-transistor ring of three inverting TSPC flops has a second, illegal cycle (q1 q2b fb = 000 and 111).
The first correction added a series pair (gates q1 and q2b) in parallel with the evaluate device of flop 1,
so that 111 would discharge n2 and go to 100. In div_correct at typical the start state 111 stayed in the
illegal cycle (reported as 99).

## Cause

A TSPC output that holds a 1 dips at every rising clock edge, because its n2 starts precharged high and the
clocked pull-down conducts until n2 has evaluated. In 111 all three outputs dip at once. q1 and q2b fell
below threshold within about 60 ps, before the four-high stack could discharge n2 of flop 1.

## Fix

The correction moved into the input stage of flop 1, which is transparent while clk is low, when every
output is steady. Its inputs are fb and the n1 nodes of flops 2 and 3 (the complements of q1 and q2b), so
n1 = !(fb & (n1b | n1c)). This sends 111 to 100, and 000 reaches 100 through 111. A domino input in the
evaluate stage must be steady for the whole clock-high phase, which no held-high output of this flop is.
