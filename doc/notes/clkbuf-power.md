# clkbuf power

## What failed

We set out to bring one clkbuf from 11.97 mW to 9.5 mW at typical, so that two instances leave room under the specification's 40 mW for the macro. The best cell we found that still passes bench clkbuf_char at all three corners draws 11.55 mW (schematic, typ_1p20V_27C). That is 0.42 mW less per instance, and 2.05 mW short of the target.

A first trim reached 11.50 mW (MAP cut to 8 fingers, larger coupling capacitors into stages A and B, the MAN, MBN, RL and RD changes described below, stage C at 11 um and stage D at 14 um). It passed at typical and at 0.28 V of drive at the slow corner, but with 0.20 V of drive at the slow corner outp only reached 1.024 V, under the 90 % level of 1.026 V, so the bench failed.

## Cause

At the slow corner the output is close to a full-amplitude sine. The 10 to 90 % time of a sine is 0.295 of its period, 49 ps at 6 GHz, so the 60 ps limit leaves almost nothing between the edge and the swing. Every cut that lowers the chain's gain at the slow corner shows up at once as a slower edge, or as a low level that leaves the 10 % band with 0.20 V of drive. The start cell had 3.6 ps of edge margin and 9 mV of band margin there.

At typical the same chain has gain to spare, and the excess goes into crowbar current. With no drive at all, stages C, D and E draw 0.57, 0.75 and 1.06 mA (both phases) at typical, against 0.37, 0.49 and 0.67 mA at the slow corner, because each sits at its own trip point. The class-A stages A and B draw about 1.9 mA at every corner, and the CML stage 1.3 mA. The two 150 fF loads alone take 2.6 mW.

We measured each knob alone against the start cell in a scratch deck with a separate supply for each stage (schematic, 0.28 V drive).

| change | power at typical (mW) | slow rise outp (ps) |
|---|---|---|
| start cell | 11.97 | 56.4 |
| tail 24 units, loads scaled up | 11.74 | 57.9, tap 239 mV |
| MBN 6 um | 11.76 | 61.7 |
| driver 18 and 36 um | 11.53 | 61.7 |
| predriver 13 and 26 um | 11.63 | 60.1 |
| stage C 10 and 20 um | 11.73 | 60.5 |
| MAP 8 fingers | 11.67 | 59.1 |
| MAP 7 fingers | 11.48 | 63.0 |
| stages C and D at 0.75 of their size | 11.16 | 68.8, low level 0.136 V |

Each knob costs 10 to 17 ps of slow-corner edge for every milliwatt it saves, and cutting MAP also loses the 0.20 V case. Removing a stage does not help either.

| variant | power at typical (mW) | slow corner outp |
|---|---|---|
| stage C removed, stage B 8 and 16 um | 10.00 | 0.125 to 1.020 V, 83 ps |
| stage C removed, stage B 12 and 24 um | 10.48 | 0.094 to 1.048 V, 67 ps |
| stage B removed | 9.80 | 0.146 to 0.924 V, 83 ps |

## Fix

Two changes give back some slow-corner gain for nearly no power. MAN and MBN are 10 um instead of 8 um, and RL and RD are 384 and 177 ohm instead of 358 and 140 ohm. In the scratch deck each of them alone shortened the slow-corner edge at 0.20 V of drive by 3 to 4 ps, and the new RL and RD also shortened it by 1.3 ps at 0.28 V. We spent that gain on smaller inverters: stage C is 11 and 22 um, the predriver 14 and 28 um, and the driver 20 and 40 um. The transistor count stays at 26. At 11.55 mW two instances and the other blocks (QVCO 10.6 mW, dividers about 4 mW, the rest about 2 mW) come to about 39.7 mW.

The price is margin at the slow corner (bench clkbuf_char, schematic).

| figure | start cell | present cell |
|---|---|---|
| power at typical (mW) | 11.97 | 11.55 |
| rise, fall at the slow corner (ps) | 56.4, 55.3 | 59.1, 57.5 |
| duty outp, outn at the slow corner (%) | 51.5, 51.8 | 51.3, 51.3 |
| 0.20 V drive, outn low at the slow corner (V) | 0.105 | 0.109 |
| tap swing, typical and slow (mV) | 263, 253 | 257, 244 |
| input parallel resistance at typical (kohm) | 7.53 | 7.21 |

## Still open

Any further saving with this topology must come out of the slow-corner edge or the 0.20 V drive case. Reaching 9.5 mW needs a different trade at the system level, such as a smaller load per phase, or a slower edge and a narrower drive range at the slow corner. We have not shown that a looser edge limit alone would be enough, because the variants near 10 mW also leave the 10 % band.
