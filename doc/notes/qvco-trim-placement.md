# QVCO fine trim: MIM units on the primaries were too weak

## What failed

The first trim bank sat on the primaries, built of 1.3 um MIM units with 1 um switches and a
78 kohm rppd bias resistor on every switch node. Over the whole code range it moved the quadrature
by only 1.9 deg (90.95 to 89.05 deg), against a target of 16 deg or more.

## Cause

- A primary moves the quadrature about 5.5 times less than a secondary for the same capacitance
  (0.10 deg/fF against 0.57 deg/fF at the typical corner).
- The rppd bias resistor carries about 7 fF of its own capacitance at each end. On a 2.7 fF unit
  this swamps the off state, so a unit changed the tank by 0.4 fF instead of 1.5 fF.

## Fix

The trim moved to the secondaries, where a step of 0.3 fF is enough. A MIM unit cannot be made that
small, so each unit is a 0.4 um by 0.2 um NMOS capacitor whose gate is driven by the trim bit. It is
switched between depletion and inversion. The channel nodes of all units on a side share one
150 fF coupling MIM and one bias resistor to vbvar. The trim now spans 79.2 to 100.8 deg in an
average step of 0.34 deg at the typical corner.
