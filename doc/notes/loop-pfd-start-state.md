# Loop bench: the detector started with a pump output on

## What failed

The first full run of the loop bench at typical stopped in its pre-runs with "the preset band puts lock
outside the tuning window". The two pre-runs at vtune 0.5 V and 0.7 V gave 5.943 and 5.933 GHz, a gain of
only -50 MHz/V, and the lock voltage came out at -0.62 V.

## Cause

With ref and fb both still, the detector's two flip-flops and their reset have three stable states: both
clear, up set, or dn set. The operating point picked dn set (qd at vclk, rstb high), so the pump drove
vtune to a rail in the first nanoseconds of each pre-run, whatever `.ic` asked for. Both frequencies were
then read with vtune near the rail, where the varactors are flat. An earlier build of the same bench had
found the clear state by chance.

## Fix

The bench starts both flip-flops cleared with `.ic` on their storage nodes, as after a reset edge. The
pre-runs then gave 6.010 and 5.973 GHz (-184 MHz/V) and a lock voltage of 0.555 V (schematic, loop at
typ_1p20V_27C, band 13, trim 32).
