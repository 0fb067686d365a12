# vreg: start-up and enable of the fast regulator

## What failed

Three faults showed up in vreg_char at typical while the fast regulator was being built (schematic):

- With en low, vref fell from 0.60 to 0.36 V. The bias block's vref also feeds the pump.
- With the mirror's cascode gates on fb, start-up from en with the running load stopped at 1.03 us on a time step too small at node en. In a probed copy of the same run vclk went from 0 to 0.71 V in 9 ns while vdd delivered 12 mA, and enb rang by +-8 mV from one step to the next.
- The operating point for 1 mA more load came out with vclk at 0.16 V, en at 0.57 V and the pass device off.

## Cause

- The switch that empties the soft-start capacitor (MSS) sat on the far side of RSS, so with en low it drew 2.5 uA from vref, which the bias block drives through about 96 kohm.
- The cascodes turn off while fb is below about 0.35 V. The mirror then cannot pull ao down, the amplifier drives the pass device fully on, and the soft start has no effect. enb had no capacitance beyond the gates on it, which trapezoidal integration does not damp.
- MDIS had its gate on pg and its source on en. With pg at vdd it joined en to vclk, and the load pulled en below the threshold of the cell's own en inverter, which then held the regulator off. The cell before the rebuild had the same device.

## Fix

- MSW, with its gate on en, opens the path from vref to RSS while en is low. vref carries no DC load.
- The cascode gates are on vref, which is at 0.60 V before en rises. en and enb carry their wire loads (6 and 4 fF). vclk now follows the soft-start ramp from 0 V, and start-up takes 3 to 4 us without overshoot at every corner (vreg-design).
- MDIS has its gate on enb and its source on vss, so nothing joins en to vclk.
