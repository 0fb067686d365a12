# bias: reference current and vref moved with the corner

## What failed

A beta multiplier with an rppd resistor gave 49, 58 and 45 uA at the typical, slow and fast corners, and its drop across an rppd string on a diode at 1 uA/um made vref 0.60, 0.62 and 0.57 V. With an rsil resistor instead the current went the other way (49, 40 and 64 uA).

## Cause

The multiplier runs in moderate inversion, so its drive voltage rises with temperature roughly as T^0.7, and the current is that over the resistor. rppd has almost no temperature coefficient, so the slow corner (hot) gave more current; rsil rises by 3100 ppm/K and over-corrected. For vref the resistor drop rose by about 12 % at the slow corner while the diode at 1 uA/um fell by only 16 mV, so the two did not cancel.

## Fix

The core resistor is rppd (1.8 kohm) in series with rsil (2.0 kohm), which holds the output currents at 50.2, 52.0 and 51.8 uA. The diode under the vref string now runs at 0.03 uA/um, deep in weak inversion, where its Vgs falls by about 55 mV at the slow corner and rises by about 20 mV at the fast one, against the resistor drop. vref is 0.602, 0.614 and 0.594 V (bench bias_char, schematic). The balance holds only because the slow corner is hot and the fast corner cold; at the crossings of process and temperature the current moves from 35 to 75 uA and vref from 0.54 to 0.67 V (see bias-design).
