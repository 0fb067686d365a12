# clkbuf power

## What failed

One clkbuf should draw at most 9.5 mW at typical, so that two instances and the rest of the macro come under 36 mW with room to spare. The five-stage cell drew 11.55 mW with 0.28 V of drive, and 11.65 mW in the present bench at 0.40 V (schematic, clkbuf_char, typ_1p20V_27C). The best cell we found that passes clkbuf_char at all three corners draws 10.49 mW, 0.99 mW over the target. The three attempts are recorded below, with the other ideas that we measured.

Unless a line says otherwise, the figures come from scratch decks built like clkbuf_char (schematic, 0.40 V of drive, 6.0 GHz), and the slow corner's output levels are given as low and high in percent of vdd. Full swing needs at most 10 and at least 90 %.

## Cause

At the slow corner an inverter has almost no gain at 6 GHz. In a chain of identical, AC-coupled, self-biased inverters (4 and 8 um) at the slow corner, each loaded with extra gates, the swing grows from 0.82 to 0.99 V pp over seven stages at a fanout of 1.0, decays from 0.70 to 0.43 V pp at a fanout of 1.3, and dies out at 2. The path from the CML drain (about 0.4 V pp) to the driver of a 150 fF load therefore needs class-A stages, whose gain is set by their bias current, or many stages at a fanout near 1. At typical both kinds cost their full current: a class-A stage draws its bias at every corner, and an inverter chain's current is mostly C V f of its own gates, which the process does not change.

## Attempt 1: fewer stages, class-A predriver

A class-A stage biased like stage A gains more at the slow corner than an inverter of the same size for the same power. Five-stage cell with its inverters C and D turned into class-A stages (0.28 V drive): 11.69 mW, slow corner 6.7 and 96.6 % at 6.0 GHz and 12.4 and 90.9 % at 6.6 GHz, against 5.6 and 95.5 % and 15.2 and 86.4 % for the plain cell. One stage could then go.

| variant | power at typical (mW) | slow corner, 6.0 GHz |
|---|---|---|
| stage A, class-A predriver, AC-coupled driver (0.28 V drive) | 7.4 to 8.5 | 20 to 23 and 78 to 81 % |
| A, B, class-A predriver, AC-coupled driver, tap on the CML load, after a search over nine sizes (0.30 V drive) | 10.39 | 8.0 and 93.3 % |
| the same with the tap on the outputs, the present cell (0.30 V drive) | 10.49 | 8.4 and 92.2 % |

The present cell's remaining margin costs about 0.1 mW at typical for each 5 mV at the slow corner.

## Attempt 2: a current-limited supply for the inverters

Stages C and D of the five-stage cell ran from a rail fed by a PMOS current source from vbp, with 4 pF of cap_cmim on the rail and the driver AC-coupled on vdd. The idea was that the rail would sag at typical, where the inverters are fast, and stay near vdd at the slow corner. With a 2.5 mA source the cell drew 9.49 mW at typical, but the slow corner fell to 20.0 and 81.1 %. With 3.5 mA it drew 10.35 mW and gave 15.6 and 84.4 %. The rail settled at 0.93 and 0.96 V at typical and slow with the smaller source and at 1.02 V at both corners with the larger one. The chain's current is mostly C V f, so the rail has nothing to take back at typical.

## Attempt 3: an inverter on the tank

Without a CML stage, an inverter took its gate straight from the tank through 150 fF, biased from a replica inverter through 40 kohm. Its Miller current, which cut the tank's parallel resistance to 2.5 kohm, was cancelled by 10 fF from each gate to the opposite phase's output (14.6 kohm after). Three stages (10/20, 14/28 and 20/40 um) drew 6.5 to 6.7 mW at typical, but the slow corner gave 20 to 26 and 77 to 83 %. Five stages (the tank inverter, A, B, a class-A predriver and the driver) drew 10.25 mW and passed the slow corner. We dropped it because each primary then carries 42.7 fF, 21 fF more than today, and that capacitance follows vdd by 8.4 fF/V against -2.3 fF/V for the CML input. Scaled from the band step (about 30 MHz for 4.6 fF on every winding), that is about 14 MHz/V of pushing, against -4 MHz/V from the CML input, and the pushing is already at the specification's limit.

## Other ideas measured

- Cross-coupled inverters between outp and outn (4 to 8 um NMOS): 0.7 mW more, and at 6 to 8 um the outputs latch at the slow corner (duty 74 and 27 % at 6.6 GHz).
- A CML stage with PMOS current-source loads driving a 10/20 um inverter and the driver: 6.1 mW at typical, slow corner 34 and 73 %.
- A beta-multiplier bias for the class-A stages, so that they draw less at typical: with rppd in the multiplier the current at the slow corner came out only 9 % above typical, because rppd is 10 % higher in the slow corner's resistor model.

## Fix

The present cell (note: clkbuf design) keeps the CML stage, stages A and B, and a class-A predriver, and its driver is AC-coupled. It draws 10.49 mW at typical, 8.13 mW at the slow corner and 12.41 mW at the fast corner (bench clkbuf_char, schematic), 1.16 mW less than the five-stage cell in the same bench. It also moves the divider tap to the outputs, after which the Q buffer's tap needs only two capacitors instead of a working div2_cml, which draws 1.66 mW at typical (note: clkbuf tap load). Two buffers at 10.49 mW and a capacitor dummy would take the macro from 39.5 to about 35.5 mW at typical. That is an estimate from the block figures, not a loop run.

## Still open

Reaching 9.5 mW needs a trade outside this cell, such as a smaller load per phase or full swing at the slow corner only at 6.0 GHz. Spending the slow corner's remaining margin of about 15 mV would give back about 0.3 mW, which still leaves the cell above the target.
