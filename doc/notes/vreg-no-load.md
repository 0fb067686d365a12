# vreg without a load

## What failed

With nothing on vclk but its own feedback divider, the regulator does not hold 1.00 V. In vreg_quick (schematic, an extra regulator instance with no load beside the loaded one) vclk stood at 1.17 V at the end of the 12 us start-up run at typical and at 1.13 V at the slow corner. At typical the loop gain also crossed unity at 48 kHz with 19 degrees of phase margin.

## Cause

The amplifier's tail is set from a 1/200 replica of the pass device, so with a 4 uA load the tail falls to about 0.05 uA and the gate pole and the output pole both sit near 50 kHz. At the slow corner (125 C) the pass device leaks more than the 4 uA that the divider draws, so vclk rises until the divider takes the leakage.

## Fix

None in the cell. vclk always carries the static current of the div6_tspc input stages (about 0.1 mA with the clocks stopped), and with that load the phase margin is above 90 degrees at every corner. The regulator must not be enabled with div6_tspc and pfd removed from vclk. We dropped the no-load case from vreg_char, which now covers the clock stages at rest instead.
