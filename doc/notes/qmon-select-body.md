# qmon: PMOS chop select stuck at mid-rail

## What failed

In the first run of qmon_char on the second cut (schematic, typical corner), every trip code with chop low came out as 64.5, whatever the skew. With chop high the three skews gave 21.5, 33.5 and 45.5, so only the path through the PMOS select was broken.

## Cause

The chop select is one PMOS (gate on chop, passes mx) and one NMOS (gate on chop, passes my). The PMOS had its body on vdd. With its source near 0.55 V the body effect raised its threshold to about the gate drive, so it barely conducted. The comparator kickback then set vdet instead of the mixer, and the comparator read the same level for every skew.

## Fix

MSX now sits in its own n-well tied to mx, which removes the body effect. vdet then follows mx within 3.5 mV at typical (scratch transient, average over 8 ns), and the chop-low trip codes move with the skew. The NMOS select was widened to 1 um at the same time, because its gate drive at the slow corner is only about 0.6 V.
