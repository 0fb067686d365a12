# QVCO band bank: off switches opened by the swing

## What failed

In the first cut the switch nodes of the band bank (between the MIM caps and the NMOS switch) were
biased to vss through rppd. The 31-code span came out at about half the designed value. Each unit
added 3.2 fF to the tank where the MIM and switch sizes predicted 6.2 fF.

## Cause

With the switch off, both of its nodes sit at 0 V and carry about 0.35 V of the tank swing. On the
negative peaks the off switch sees a gate-source voltage near its threshold and conducts, so an
off unit behaves partly as an on unit.

## Fix

The switch nodes of a bit that is off are now held at vbvar (about 0.22 V), so the swing never opens
the switch. When the bit is on they go to vss, so the switch still gets the full supply as gate
drive. Each bit has a small inverter and two 0.5 um NMOS devices that pass vbvar or vss to the bias
node, and no node is biased from vdd. The on-state gate drive also raised the small-signal loop gain
at the slow corner by about 15 %.
