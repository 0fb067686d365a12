# QVCO band bank: bias resistors broke the binary weighting

## What failed

With one 78 kohm rppd per unit switch node (multiplied with the unit), the tune bench at the typical
corner gave band steps of 15 to 59 MHz. Every carry into bit 3 or bit 4 gave the largest steps, and
the fine range came to only 1.3 times the largest step against the required 1.8.

## Cause

An rppd of 0.5 um by 150 um adds about 7 fF at each end to the substrate. That load sits on the
switch node of every unit, and in the smallest bits it is a large share of the off-state capacitance.
As a result bit 0 added 3.3 fF per unit and bit 4 added 5.3 fF per unit.

## Fix

Each bit node now has a single 26 kohm resistor (0.5 um by 50 um), whatever its number of units,
and the caps and switches of bits 0 to 3 are slightly larger (bit 0 uses 2.42 um squares against
2.24 um for bit 4). Every bit now adds 5.2 to 5.4 fF per unit (small-signal, typical). The off-branch
Q of bit 0 falls to about 6, which costs the tank little because the branch is about 1 % of its
capacitance.
