# clkbuf input bias

## What failed

With the input network that the architecture assumed (10 um input pair, gates at vbcm = 0.75 V) the CML tail sits in triode. In bench clkbuf_char at typical the tail has Vds 65 mV below its Vdsat and carries 0.93 mA instead of about 1.2 mA, so the tap swing and the stage's current follow the tail's Vds.

## Cause

At 0.6 mA per side a 10 um, 0.13 um NMOS needs about 0.7 V of Vgs at typical and more at the slow corner, which leaves the tail node near 0.05 V with the gates at 0.75 V. A wider pair would lower Vgs, but its gate capacitance lands on the tank through the coupling capacitor.

## Fix

The pair is 12 um and vbcm is 1.00 V. The bias block must deliver at least 0.99 V at the slow corner. The margin is Vds minus Vdsat of the tail mirror at the operating point (schematic, bench clkbuf_char).

| vbcm | typical | slow | fast |
|---|---|---|---|
| 0.75 V | -59 mV | | |
| 0.90 V | 46 mV | | |
| 0.95 V | 83 mV | 25 mV | 130 mV |
| 1.00 V | 121 mV | 61 mV | 169 mV |

The cell whose drivers run from vdd keeps the same tail of 28 units and about the same margin. We tried 32 units for more converter drive, but the slow corner then fell to 42 mV, so the extra gain came from the converter instead.

## Gate stress

With the largest tank swing (0.35 V amplitude) the input gate peaks at 1.28 V at typical, 1.29 V at the slow corner and 1.28 V at the fast corner (bench clkbuf_char, schematic). That is above the highest supply of 1.26 V, but the oxide of the conducting device sees much less. The peak Vgs is 0.93, 0.98 and 0.89 V, and the peak gate-to-drain voltage is 0.65, 0.72 and 0.57 V, all well inside the 1.2 V rating of the thin-oxide devices and its usual 10 % margin. When the gate is at its peak the channel is formed, so the full 1.29 V never appears across the oxide to the bulk.

## Load on the tank

RBP and RBN are 14 kohm rather than the first cut's 20 kohm. The converter loads the CML drains more than the first cut's driver did, and through the gate-drain capacitance of the pair that raised the parallel resistance the tank sees from 7.4 to 8.4 kohm. The smaller bias resistor brings it back within 3 % of the first cut's 7.4 kohm (note: clkbuf design), so the oscillator's load does not move. The input high-pass corner rises from about 60 to about 90 MHz.
