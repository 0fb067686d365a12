# clkbuf drive limit: the drivers left vclk

## What failed

The architecture put the CML-to-CMOS stage and the drivers of both clkbuf instances on vclk (0.95 V), and asked for full swing into 150 fF per phase at 6 GHz, edges of about 40 ps and a duty cycle within 47 to 53 %. The first cut of the cell reached only 0.42 to 0.53 V on its outputs at typical (bench clkbuf_char, schematic), so it had no CMOS levels and no 10 to 90 % edge.

## Cause

The kit's inverters are too slow at 0.95 V for 6 GHz. A fanout-2 chain of four inverters (NMOS 4, 8, 16 and 32 um at 0.13 um, PMOS 2.5 times wider) into 150 fF, driven by ideal 25 ps edges, gives full swing at 1.1 and 1.2 V at typical (tt, 27 C) but only 0.25 V at 0.95 V. At the slow corner (ss, 125 C) it reaches full swing only at 1.14 V, and its third stage then swings just 0.18 to 1.04 V.

Scratch decks outside the repository gave the rest.

| case | typical | slow | fast |
|---|---|---|---|
| ring stage delay at fanout 1, 0.95 V (ps) | 40 | 49 | 32 |
| ring stage delay at fanout 1, 1.2 V (ps) | 23 | 29 | 18 |
| five-stage ring of 6/12 um inverters at the corner's vdd (ps a stage) | 21.2 | 29.4 | 15.7 |
| NMOS current at Vgs = Vds = 0.95 V (uA/um) | 188 | 144 | 237 |

A half period at 6 GHz is 83 ps, and at 0.95 V a stage at fanout 2 needs 70 to 90 ps to swing 10 to 90 %, so no chain can grow from the 0.5 V pp that the CML stage delivers up to a driver for 150 fF.

## Fix

The CML-to-CMOS stage and the drivers now run from vdd, and the cell has no vclk port. The new cell meets full swing at all three corners (note: clkbuf design), but even on vdd the slow corner needed a stronger converter and larger stages than a plain inverter chain (note: clkbuf slow corner).

## Consequences for the rest of the design

- The supply-ripple budget no longer has the 20 dB of vreg in front of the clock drivers. The delay of the five-stage cell fell by 105 to 130 ps per volt of vdd across the corners, so 20 mV pp at 10 MHz moved both phases by up to 2.7 ps pp, and with the oscillator's 1.5 ps that came to 4.0 to 4.2 ps pp before the dividers and the PFD, against a limit of 4 ps pp. The four-stage cell falls by 59 to 78 ps/V (note: clkbuf design), which gives 1.2 to 1.6 ps pp and 2.7 to 3.1 ps pp with the oscillator. Most of it is common to the four phases, since clkbuf I and Q see the same vdd.
- The converter and the drivers draw about 9.9 mW of the five-stage cell's 11.55 mW at typical, and about 9.2 mW of the four-stage cell's 10.49 mW, so the two instances take about 21 mW against the 12 mW that the power budget gave the clkbuf stages on vdd and vclk together (note: clkbuf power).
- vreg keeps only div6_tspc and the PFD as load. Near 1 mA its rejection at 10 MHz was 17 to 20 dB (note: vreg rejection).
