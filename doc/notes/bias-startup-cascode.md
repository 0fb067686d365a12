# bias: start-up did not start the core

## What failed

With the supply ramped in 1 ns or 1 us, or with en raised after the supply, every output stayed below 25 nA. Only a run released from a forced high-current state settled correctly.

## Cause

The start-up pulled the PMOS mirror gates (pd) down, but every PMOS mirror device sits under a cascode whose gate (pcas) is made by a diode fed from the core itself. With no core current pcas floats near vdd, the cascodes are off, and no current reaches the NMOS diode however low pd goes.

## Fix

A second start-up device (MS4) pulls pcas down together with pd while st is high. The core now reaches 90 % of its current within 9 to 19 ns of a 1 ns ramp and of en, and follows a 1 us ramp, at the three corners (bench bias_char, schematic).
