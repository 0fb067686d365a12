# qmon: comparator nodes floated while disabled

## What failed

The second cut first disabled the comparator with an NMOS footer alone (gate on en), which saves the en inverter. In qmon_char at typical the static current with en low was 554 nA and the mean current over a reference period was 5.4 uA, against under 10 nA for the first cut.

## Cause

With the footer open, oa and ob had no path to vss and floated to about vdd minus a PMOS threshold. The NOR latch saw these middle levels on its inputs and conducted from vdd to vss. The clock also kept moving the floating nodes through the reset devices.

## Fix

A small PMOS (MKU, gate on en) now pulls the footer node kfoot to vdd while en is low. The reset devices then hold oa and ob at vdd, so the NOR latch drives cmp_out low with no static current. The ladder returns to the same node, so one footer and one pull-up serve both. The steady current with en low is now about 0.5 nA (scratch transient at typical, 36 ns after the operating point).
