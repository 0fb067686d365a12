# QVCO feed: the source current followed vdd

## What failed

With vdd stepped by 30 mV each way and everything else held, the first feed cell moved the QVCO's supply current by 31 %/V at the typical corner, in oscillation, and the frequency by 28 MHz/V. That was most of the 38 MHz/V of pushing that the push bench found at the typical corner. In the operating point the slope was 35, 45 and 33 %/V at the typical, slow and fast corners.

## Cause

Two devices in the feed saw the supply on their drains:

- MN2, the 4x NMOS copy that feeds the PMOS diode, had its drain on the diode node, one PMOS Vsg below vdd. Its output conductance alone moved the feed by about 25 %/V.
- The top sources (0.5 um long, about 0.7 V of Vds) passed the rest through their own output conductance.

The tank runs below the voltage-limited edge at the slow and typical corners, so the amplitude, and with it the frequency, followed the current.

## Fix

Both halves of the mirror are cascoded:

- MN2 has a cascode (MN2c) whose gate is the ibias pin. A 3.6 kohm rppd between ibias and the diode (MN1, now 16/1 um) lifts that gate 0.18 V above the mirror gate, which leaves MN2 about 0.18 V of Vds and the bias block's output well inside its compliance (ibias is 0.52 to 0.56 V).
- The top sources and the PMOS diode each have a cascode (MP1c, MP2c, MP0c) on pcf. pcf comes from a narrow PMOS diode (MPb, 1/1.25 um) fed by a cascoded quarter copy of MN1, so it follows vdd one for one and leaves each source about 0.2 V of Vds. pcf has 0.6 pF to vdd so the cascodes follow supply ripple.

The sources are now 20/0.3 um units, because the cascode sets the output resistance and a short unit keeps the gate capacitance near that of the old 10/0.5 um units. The feed's own slope in oscillation is now 2 to 3 %/V and its share of the pushing under 2 MHz/V at the three corners (scratch runs of the push bench's circuit with only the feed's supply stepped). The pushing figures are in the note on QVCO pushing.
