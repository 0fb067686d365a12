# QVCO feed: slow power-up of the top sources

## What failed

In the first cm bench run the supply ramp gave no oscillation within 30 ns. The tap voltages had
reached only 0.25 V and 0.09 V, because the top current sources were still nearly off.

## Cause

The gate filter of the PMOS sources (40 kohm rppd) charges the MIM filter cap together with the gate
capacitance of the two large sources, about 4.5 pF in all. The resulting 180 ns time constant
left the sources off long after the supply was up.

## Fix

The filter resistor is now 2 kohm (0.5 um by 3.5 um) and the cap 1.35 pF, which gives a 9 ns time
constant with the gates. The gate still follows vdd above about 20 MHz. The sources are up about
30 ns after the ramp, and the ring builds up within the 70 ns ramp run. At the end of the run the
taps agree within 3 mV at every corner, with the 1 % mismatch current applied.
