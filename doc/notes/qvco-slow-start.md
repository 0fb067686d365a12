# QVCO start-up at the slow corner

## What failed

The first sizing (2.0 nH windings, 60 um gm devices, switch nodes at vbvar in both states) started
at the typical corner with a small-signal loop gain near 4, but at the slow corner (ss, 1.14 V,
125 C, coupling 0.135) the lowest band did not oscillate. The opened-ring loop gain there was 0.77.

## Cause

At 125 C the coil Q falls from 10 to 7. The lowest band has every bank switch on, and at 1.14 V
and ss a switch with 0.88 V of gate drive has about 1.6 times its typical resistance. The PMOS
sources also delivered only 3.3 mA, because their Vds was close to Vdsat.

## Fix

- Windings of 2.5 nH (differential) instead of 2.0 nH, with the banks scaled down by 0.8.
- gm devices of 100 um at 0.13 um. Wider devices added more gate capacitance than gain.
- Switch nodes tied to vss when a bit is on (see the band bank note), so the switch gets the whole supply.
- PMOS sources twice as wide at the same length, mirror ratio 21, so 4.2 mA flows at typical and
  about 4 mA at the slow corner.

The loop gain at the slow corner is now 2.4 in the lowest band and 3.7 in the highest
(`benches/qvco_startup.sp`, schematic).
