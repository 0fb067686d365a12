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
- The top sources and the PMOS diode each have a cascode (MP1c, MP2c, MP0c) on pcf. pcf comes from a narrow PMOS diode (MPb, four 4/0.8 um units) fed by a cascoded copy of MN2, so it follows vdd and leaves each source about 0.22 V of Vds at the typical corner. pcf has 0.6 pF to vdd so the cascodes follow supply ripple. The leg runs at 200 uA so that pcf comes down quickly at power-up (see qvco-feed-cascode-start).

The sources are now 20/0.3 um units, because the cascode sets the output resistance and a short unit keeps the gate capacitance near that of the old 10/0.5 um units. In scratch runs of the push bench's circuit with only the feed's supply stepped, the first cascoded version moved the feed current by 2 to 3 %/V in oscillation and the frequency by under 2 MHz/V at the three corners. At the slow corner the cascode leg is short of headroom (pcf is 0.25 V), and the slope there is the largest. The pushing figures are in the note on QVCO pushing.
