# qmon: series ladder settled too slowly

## What failed

With a 1.5 kohm unit and a 144 kohm top resistor, the ladder took more than 8 ns to settle after en rose. The first decision of a search therefore came out wrong, and qmon_char reported a chop-low trip code of 64.5 for all three skews after the select fault had been fixed.

## Cause

An rppd carries about 90 aF/um2 of area and 25 aF/um of edge capacitance to the substrate. The 280 um top resistor and the 187 um top segment put close to 30 fF on vlad and more inside the string, so vlad settled with a time constant of about 3 ns.

## Fix

The unit segment is now 750 ohm and the top resistor 72 kohm. The lengths and the resistance both halved, so the time constant fell from about 3 ns to about 1 ns. A step from code 64 to 32 settles within 1 mV in 4 ns, and the first decision after en rises is correct. The switches were widened by the same factor to keep their share of each segment.
