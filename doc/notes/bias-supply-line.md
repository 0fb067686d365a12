# bias: vref and vbvar followed the supply

## What failed

The tank core's pushing bench, run with an earlier netlist of this cell, gave 77 MHz/V against 30 MHz/V with ideal references. Over 1.14 to 1.26 V that netlist moved vref by 0.21 V/V, vbvar by 0.18 V/V and every output current by about 37 %/V.

## Cause

The NMOS half of the beta multiplier had no cascode. MN2's drain sat on pd, which is one PMOS Vsg below vdd, so its drain voltage followed the supply and, through its output conductance, so did the core current. vref is that current across 89 kohm, and vbvar follows vref.

## Fix

MN2 now has a cascode (MN2c) whose gate, nbc, comes from a long NMOS diode fed by a fifth of a unit. MN2's drain stays within 5 mV over the supply range. The currents now move by 4.4 %/V and vref by 45 mV/V at the typical corner (bench bias_char, schematic). At the slow corner vref still moves by 84 mV/V, because the string's cascode is close to the edge of saturation with vbcm at 0.75 V and vdd at 1.14 V. A separate, higher gate for that cascode was tried and starved the string, so it was dropped. With a gain of 150 MHz/V, vbvar's 40 mV/V (typical) and 73 mV/V (slow) add about 6 and 11 MHz/V of pushing.
