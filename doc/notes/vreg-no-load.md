# vreg without a load

## What failed

With nothing on vclk but its own feedback divider, the regulator does not regulate well. The first cell stood at 1.17 V at the end of a 12 us start-up at typical and at 1.13 V at the slow corner (vreg_quick, an extra unloaded instance), and its loop crossed unity at 48 kHz with 19 degrees of phase margin. The rebuilt cell, as the unloaded instance in vreg_char, crosses at 6.0 to 12 MHz with 12 to 21 degrees of phase margin at the three corners (schematic).

## Cause

In the first cell the amplifier's tail followed the pass current through a replica, so with a 4 uA load the tail fell to about 0.05 uA and both poles sat near 50 kHz. At 125 C the pass device leaked more than the divider drew. In the rebuilt cell the pass current sets the current of the diode MDIO, which falls to about 0.3 uA with the divider alone, and the pole at pg then lies near the crossover.

## Fix

None in the cell. vclk always carries the static current of the div6_tspc input stages (0.08 to 0.12 mA with the clocks stopped), and with that load the phase margin is above 58 degrees at every corner. The regulator must not be enabled with div6_tspc removed from vclk. vreg_char reports the unloaded case as phase_margin_noload_deg.
