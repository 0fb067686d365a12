# bias: vbvar put the varactor step too high

## What failed

The tank core's tuning bench found vbvar about 50 mV above the value that centres the varactor's C-V step, so the step sat high in the window and the lowest Kvco segment at the slow corner fell to 0.56 of the average.

## Cause

The replica that sets vbvar (vref minus one NMOS Vgs) was 0.5 um long and its current density was chosen against a 0.5 um varactor. The tank core's varactor is 0.25 um long with 14 fingers, and its threshold is higher, so the same replica left vbvar high.

## Fix

The replica is now 1.4 um / 0.25 um at 5 uA, and bias_char carries a copy of the tank's varactor (14 um / 0.25 um, 14 fingers) with its source and drain on vbvar, ramping its gate to find the middle of the C-V step. The step now sits 3.6, 3.5 and -7.2 mV from vref at the typical, slow and fast corners, and vbvar is about 0.19 to 0.21 V (schematic).
