# vreg: vclk droops when the divider starts

## What failed

In the loop bench, vclk fell from 1.00 V to about 0.85 V within the first 100 ns at typical and to 0.87 V at the slow corner, and then rose by only about 1 mV every 80 ns (loop, schematic, the cell before the rebuild). At the slow corner div6_tspc stopped dividing once vclk was below about 0.88 V, fb stayed low from about 100 ns on, and the loop ran vtune to the rail (locked = 0). With a preset sink on vclk to hide the step, vclk still wandered by 14 mV over the 0.5 us run, which moves div6_tspc's delay by about 14 ps.

## Cause

When the ring starts, div6_tspc and the detector step their current from about 0.1 to 0.32 mA within 3 ns (vreg_step). The cell held its pass gate to vdd with 18.8 pF and moved it with an amplifier of about 0.5 MHz and a 5 uA tail, so the step discharged the 83 pF on vclk at about 2.5 mV/ns and the amplifier restored the gate only over microseconds. The logic starts and stops the divider in every step of the band search, so the step is normal operation.

## Fix

The regulator was rebuilt with a loop that crosses unity at 20 to 55 MHz (see vreg-design). The pass device's gate is now set by a mirror diode on vdd instead of a capacitor, which keeps the supply rejection above 26 dB at 10 MHz.

vreg_step runs the real div6_tspc and pfd on vclk and judges each event against vclk settled at the end of its 200 ns window, averaged over one 4 ns reference period (schematic):

| event | typical | slow | fast |
|---|---|---|---|
| ring starts: from the settled value, from before (mV) | -9.8, -10.2 | -11.3, -11.7 | -8.1, -8.3 |
| ring starts: back within 1 mV (ns) | 55 | 71 | 39 |
| div_rst_n falls, input running (mV; ns) | +4.2; 35 | +4.9; 52 | +3.5; 28 |
| div_rst_n rises (mV; ns) | -4.1; 35 | -4.9; 50 | -3.7; 25 |
| ring stops: from the settled value, from before (mV) | +10.3, +10.9 | +11.3, +12.4 | +8.3, +8.7 |
| ring stops: back within 1 mV (ns) | 47 | 61 | 35 |
| settled vclk, running less at rest (mV) | -0.7 | -1.1 | -0.5 |

The loop bench no longer needs its preset sink on vclk.
