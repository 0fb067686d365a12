# bias: vbvar and the currents still followed vdd

## What failed

With the cascode on MN2 in place (see bias-supply-line), the push bench still found 10.5 MHz/V of pushing from the bias block at the typical corner. Over the corner's vdd plus and minus 30 mV the cell moved vbvar by 34, 119 and 23 mV/V and the 50 uA pins by 3.4, 5.2 and 2.2 %/V at the typical, slow and fast corners. vbvar biases the varactors, the band switches and the trim bank, and the tank moves by about 300 MHz for each volt on it, so vbvar alone was worth 10 MHz/V at typical and over 30 MHz/V at the slow corner.

## Cause

We held one node at a time against vdd with a controlled source on scratch copies of the netlist and found three paths:

- The mirror devices had only 0.15 to 0.17 V of Vds. At the edge of saturation their current follows Vds strongly, so the small difference between the cascode sources of MP1 (drain on nb) and MP2 (drain on pd) moved the core current by about 1.4 %/V.
- MN2c's source moved by 20 to 40 mV/V with pd, through drain-induced barrier lowering, which does not shrink with length in this kit (about 0.03 V/V from 0.5 to 8 um). That lowered MN2's threshold by 1 to 1.5 mV/V, and because the core resistor carries only about 95 mV, each mV of threshold moves the core current by about 1 %. The core current followed vdd by about 2 %/V this way.
- The vref string's cascode (MCv) had only 0.11 V of Vds at the slow corner under vtop (0.74 V), so vref and vbvar followed vdd there by 0.1 V/V and more.

## Fix

- MNn now regulates MN2c's gate from n2d, with a cascoded load (MPn, MCn), so n2d moves by 2 to 4 mV/V.
- MPc is 3 um long instead of 2 um, which lowers pcas and gives every mirror device 0.24 to 0.29 V of Vds.
- Rb and vtop are gone. The string hangs directly under MCv, and the replica's cascode MVc (now 10/0.5 um) takes its gate from vref, which keeps the replica's drain near its old level. The replica is 1.5 um wide instead of 1.4 um to put the varactor step back within 9 mV of vref.

The 50 uA pins now move by 0.76, 1.11 and 0.42 %/V and vbvar by 9.3, 18.9 and 6.9 mV/V (bench bias_char, schematic). We tried a self-cascoded pcas source as well. It made pcas follow vdd more closely but raised pcas and took back the mirror devices' Vds, and the currents then moved by 2 to 3 %/V, so we dropped it. At the slow corner vref still moves by 20 mV/V, through the string's cascode, which keeps only 0.24 V of Vds between pcas and vref.
