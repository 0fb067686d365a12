# qmon: series ladder not monotonic at the slow corner

## What failed

The second-cut ladder is a string of binary rppd segments, each shorted by an NMOS switch while its bit is high. A DC sweep of all 128 codes on the schematic gave a negative step at code 63 to 64 at the slow corner (down to -21 mV with a minimum-width switch on the top segment) and at code 95 to 96 (-3.7 mV).

## Cause

The step between two codes is one segment plus the on-resistance of every switch that opens, minus that of the switch that closes. The switches of the two top segments sit near vlad, where the gate drive is only about 0.6 V at the slow corner. Their on-resistance grew until it cancelled the unit step.

## Fix

- Every switch is sized so that its on-resistance is a small and nearly fixed fraction of its own segment (16 um for the unit segment down to 1.2 um for 32 units). The on-resistance then mostly adds an offset, which the chop removes.
- The switches of the 32 and 64 unit segments are wider than that rule (1.2 um and 2 um), because they work with the weakest gate drive.

The sweep now rises monotonically at all three corners. The smallest step is 2.0 mV, and the largest excess is at code 31 to 32 (about 2 mV above its neighbours).
