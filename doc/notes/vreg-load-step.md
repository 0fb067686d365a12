# vreg: vclk droops when the divider starts

## What failed

In the loop bench, vclk fell from 1.00 V to about 0.85 V within the first 100 ns at typical and to
0.87 V at the slow corner, and then rose by only about 1 mV every 80 ns (loop, schematic). At the slow
corner div6_tspc stopped dividing once vclk was below about 0.88 V, fb stayed low from about 100 ns on,
and the loop ran vtune to the rail (locked = 0). At typical the first build's loop lost lock the same
way.

## Cause

The operating point has a still ring, so div6_tspc and the detector draw little from vclk. Once the
ring runs they draw about 250 uA more, which discharges the 83 pF on vclk at about 2.5 mV/ns. The pass
device's gate is held to vdd by its capacitor above the amplifier's bandwidth (about 0.5 MHz), so it
cannot follow, and the amplifier's 5 uA tail restores the gate only over microseconds.

## Fix

In the loop bench the regulator now starts at its running point: a sink of the running load's size
sits on vclk in the operating point and is released in the first picosecond, like the current kicks
that start the ring. The start run trims its size from the residual slope of vclk. The regulator's
slow response to a load step remains a design fault and stands on the pending list; a faster loop,
or a load that does not step when the ring starts, is needed before the logic starts and stops the
divider.
