# clkbuf tap load: the output delay followed the divider

## What failed

In the five-stage cell the divider tap sat between the two halves of each CML load, so the tap was the top of the node that fed the converter. The Q buffer's tap therefore carried a working div2_cml as its dummy, which draws 1.66 mW at typical. We tried a pair of cap_cmim in its place. In the present bench clkbuf_char (schematic, 0.40 V drive, 15 fF of route on the tap), two 4.8 um capacitors left the five-stage cell's outputs 0.26, 0.01 and 0.67 ps early at the typical, slow and fast corners, and removing the divider moved them by 3.5 to 4.0 ps. At 2.2 degrees per picosecond the capacitors leave up to 1.5 degrees of quadrature error that moves with the corner, so the trim would have to absorb it again at every temperature.

## Cause

The converter's input node and the tap shared one branch of the CML load. Every femtofarad on the tap changed the drain waveform that stage A amplifies, by about 0.1 ps a femtofarad, and the divider's input capacitance does not track a MIM capacitor across the corners.

## Fix

The tap now comes from the driver outputs through 30 fF (CTP, CTN), with 30 kohm of rppd to vss for its DC level. The driver is about as strong as the 150 fF it drives, so the divider is a small, attenuated load on a hard node. The CML loads carry only stage A. In bench clkbuf_char (schematic) the tap's load no longer reaches the tank and hardly reaches the outputs.

| case, against the divider on the tap | typical | slow | fast |
|---|---|---|---|
| output delay, 4.8 um cap_cmim pair on the tap (ps) | -0.049 | +0.003 | -0.059 |
| output delay, divider removed (ps) | -0.51 | -0.39 | -0.40 |
| input capacitance at 6 GHz, 4.8 um pair (aF) | +26 | -1 | -18 |
| input capacitance at 6 GHz, divider removed (aF) | +101 | -140 | +43 |

With the capacitor pair the difference stays under 0.06 ps (0.13 degree) at every corner, so the dummy div2_cml on the Q tap can be replaced by two 4.8 um cap_cmim. The tap swings 387 mV at typical and 273 mV at the slow corner at 6.6 GHz, above the 250 mV that the first div2_cml needs there.
