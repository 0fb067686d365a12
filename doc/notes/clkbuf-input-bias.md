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

The table was taken with the five-stage cell's tail of 28 units. The four-stage cell runs 22 units, because its CML stage no longer carries the divider tap, and keeps 147, 89 and 193 mV at vbcm 1.00 V and 74 mV at the slow corner with vbcm 0.98 V. A tail of 32 units was tried in the five-stage cell for more converter drive, but the slow corner then fell to 42 mV.

## Gate stress

The tank swings 0.44 to 0.53 V on each primary (note: clkbuf tank amplitude). With 0.55 V of drive the input gate peaks at 1.45 V at typical, 1.46 V at the slow corner and 1.44 V at the fast corner (bench clkbuf_char, schematic). That is above the highest supply of 1.26 V, but the oxide of the conducting device sees much less. The peak Vgs is 1.01, 1.08 and 0.95 V, and the peak gate-to-drain voltage is 0.89, 0.96 and 0.81 V, all inside the 1.2 V rating of the thin-oxide devices and its usual 10 % margin. When the gate is at its peak the channel is formed, so the full 1.46 V never appears across the oxide to the bulk.

## Load on the tank

RBP and RBN are 14 kohm rather than the first cut's 20 kohm. The converter loads the CML drains more than the first cut's driver did, and through the gate-drain capacitance of the pair that raised the parallel resistance the tank sees from 7.4 to 8.4 kohm. The smaller bias resistor brought it back within 3 % of the first cut's 7.4 kohm, so the oscillator's load did not move. The four-stage cell gives 7.8 kohm at 0.40 V of drive (note: clkbuf design). The input high-pass corner rises from about 60 to about 90 MHz.
