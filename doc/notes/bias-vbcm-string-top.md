# bias: taking vbcm off the vref string moved vref and vbvar

## What failed

With vbcm moved to its own amplifier, the 23 kohm resistor above vref was first removed and the cascode of the vbvar replica (MVc) kept its gate on the new 1.00 V vbcm. In scratch operating-point runs vref rose from 0.614 to 0.622 V at the slow corner and vbvar rose by 13 to 20 mV at all three corners.

## Cause

At the slow corner the string's cascode (MCv) had been squeezed with its drain at 0.75 V, and the vref balance over the corners had been set with that squeeze in place. With the drain at 0.6 V it carried slightly more current. The replica (0.25 um long) sees its drain 0.25 V higher under a gate of 1.00 V, and drain-induced barrier lowering reduces its Vgs.

## Fix

The 23 kohm resistor (Rb) stays on top of the vref string, and its top node vtop (about 0.72 V, the old vbcm level) now only biases the gate of MVc. vref and vbvar are back within 1.1 mV of their earlier values at the three corners (bench bias_char, schematic).

Rb and vtop were later removed, and MVc now takes its gate from vref (see bias-vdd-slope).
