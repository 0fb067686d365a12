# Clock buffer (clkbuf)

Each primary of the QVCO drives one input of a clkbuf through a 100 fF cap_cmim. The gates of the CML input pair sit at vbcm through 14 kohm of rppd, so the tank common mode does not reach the tail. The CML isolation stage runs on vdd from 28 times the 50 uA that the bias block sinks into the cell's own diode. Each load is split in two, and the divider tap (tapp, tapn) is taken between the halves. There are two instances, I and Q. The I tap clocks the first div2_cml, and the Q tap carries an identical dummy divider.

The CML-to-CMOS conversion and the drivers also run on vdd (note: clkbuf drive limit). Each phase has its own chain of five stages, fed from the full drain swing of the opposite CML output:

- Stage A is an inverter whose two gates are AC-coupled separately from the CML drain. The PMOS gate sits at vbp through 15 kohm, so MAP is a current source of ten times MB2. The NMOS gate follows the stage output through 15 kohm, so MAN sinks what MAP sources. Both devices run at about three times the current density of an inverter at its trip point, which roughly doubles the gain at 6 GHz.
- Stage B takes its NMOS gate straight from x1. MBN has the size of MAN, so it copies the current of stage A. The PMOS gate is AC-coupled from x1 and biased from the stage output through 10 kohm.
- Stages C and D are plain inverters, each AC-coupled and held at its own trip point by 10 kohm of feedback. They remove the offsets that the two class-A stages leave.
- Stage E drives the 150 fF load and is DC-coupled from D. D and E use the same 2 um fingers, so they switch at the same level.

MB1 takes a 50 uA copy of the reference and MB2 turns it into vbp for both chains. We dropped the cross-coupled inverters between the two chains. They latched when they were strong enough to matter and only cost swing when they were weak (note: clkbuf slow corner).

## Ports

| port | direction | level |
|---|---|---|
| inp, inn | in | tank primaries, 6 GHz, 0.2 to 0.35 V amplitude on about 0.45 V |
| outp, outn | out | CMOS on vdd, outp in phase with inp, 150 fF each |
| tapp, tapn | out | CML to the divider, high level near vdd |
| ibias | in | 50 uA sunk into the cell's diode |
| vbcm | in | input gate bias, 1.00 V (0.98 to 1.04 V) |
| vdd, vss | supply | 1.2 V, ground |

## Sizes

The cell has 26 transistors and 16 rppd resistors.

| device | size | reason |
|---|---|---|
| CINP, CINN | 8.1 x 8.1 um cap_cmim, 100 fF | coupling from the tank, bottom plate on the tank node |
| RBP, RBN | rppd 0.5 x 27 um, 13.9 kohm | gate bias, sets the parallel resistance the tank sees |
| M1, M2 | 12 um / 0.13 um, 4 fingers | tail out of triode at the slow corner with vbcm 0.98 V |
| MT, MD | 28 and 1 units of 8 um / 0.3 um, 2 fingers | 1.25 mA tail from the 50 uA |
| RLP, RLN | rppd 2 x 2.7 um, 384 ohm | tap swing |
| RDP, RDN | rppd 2 x 1.1 um, 177 ohm | extra drain swing for the converter |
| MB1, MB2 | 8 um / 0.3 um NMOS, 1.6 um / 0.13 um PMOS | vbp from a 50 uA copy of the reference |
| CAN, CAP | 7 x 7 um, 75 fF | coupling into stage A |
| RFA, RAP | rppd 0.5 x 29 um, 15 kohm | bias of stage A |
| MAN, MAP | 10 um, 16 um in 10 fingers | 480 uA in stage A at typical |
| MBN, MBP | 10 um, 16 um | stage B, NMOS copies MAN |
| CBP | 8 x 8 um, 95 fF | coupling into the PMOS of stage B |
| RFB, RFC, RFD | rppd 0.5 x 20 um, 10.3 kohm | self-bias of B, C and D |
| CC, CD | 22 x 22 and 27 x 27 um, 0.73 and 1.1 pF | about 15 times the gate they drive |
| MCN, MCP | 11 and 22 um | fanout 1.4 from stage B |
| MDN, MDP | 14 and 28 um | predriver, fanout 1.4 |
| MEN, MEP | 20 and 40 um | driver, smallest that keeps the slow-corner edges under 60 ps |

Wire loads assume 20 um of route on each input, 50 um from the tap to the divider, 10 to 25 um on the converter nodes and 20 um on each output inside the cell. The bottom plates of the coupling capacitors sit on the driving node and are counted in its wire load.

## Results

Schematic, bench clkbuf_char, tank drive through 100 ohm per side on 0.45 V, 150 fF on each output, the built div2_cml on the tap, vbcm 1.00 V and 50 uA from sources. The main figures use 0.28 V of amplitude. Every run below passed its own checks.

| figure | typical | slow | fast |
|---|---|---|---|
| outp low, high (V) | -0.042, 1.256 | 0.069, 1.093 | -0.047, 1.329 |
| duty cycle outp, outn (%) | 50.7, 50.7 | 51.3, 51.3 | 51.2, 51.2 |
| rise, fall 10 to 90 % (ps) | 37.8, 33.6 | 59.1, 57.5 | 27.3, 25.4 |
| delay, input zero crossing to output at vdd/2 (ps) | 158.3 | 187.4 | 132.2 |
| delay slope on vdd (ps/V) | -130 | -127 | -105 |
| tap swing (mV) | 257 | 244 | 258 |
| divider output swing (mV) | 535 | 504 | 531 |
| vdd current (mA) | 9.62 | 7.62 | 10.91 |
| power (mW) | 11.55 | 8.69 | 13.74 |
| tail Vds minus Vdsat (mV) | 121 | 61 | 169 |

outn matches outp within 1 mV, 0.1 % of duty cycle and 0.2 ps of edge at every corner. The internal nodes of the outp chain swing as follows.

| node | typical (V) | slow (V) | fast (V) |
|---|---|---|---|
| x1p, stage A | 0.280 to 1.005 | 0.345 to 0.958 | 0.237 to 1.044 |
| x2p, stage B | 0.051 to 1.063 | 0.066 to 0.911 | 0.033 to 1.209 |
| x3p, stage C | 0.017 to 1.166 | 0.103 to 1.004 | -0.010 to 1.267 |
| x4p, stage D | 0.008 to 1.190 | 0.073 to 1.050 | -0.030 to 1.315 |

At the ends of the tank amplitude the same runs give:

| figure | typical | slow | fast |
|---|---|---|---|
| 0.20 V drive: outp low, high (V) | -0.040, 1.254 | 0.101, 1.055 | -0.047, 1.327 |
| 0.20 V drive: outn low, high (V) | -0.040, 1.254 | 0.109, 1.064 | -0.047, 1.327 |
| 0.20 V drive: duty outp, outn (%) | 50.7, 50.7 | 50.8, 51.6 | 51.1, 51.1 |
| 0.20 V drive: rise, fall (ps) | 37.8, 33.8 | 70.4, 68.9 | 27.3, 25.5 |
| 0.20 V drive: delay (ps) | 160.9 | 190.2 | 135.1 |
| 0.20 V drive: tap swing (mV) | 204 | 191 | 206 |
| 0.35 V drive: outp low, high (V) | -0.041, 1.257 | 0.058, 1.103 | -0.047, 1.328 |
| 0.35 V drive: duty outp, outn (%) | 50.7, 50.7 | 51.2, 51.2 | 51.1, 51.2 |
| 0.35 V drive: rise, fall (ps) | 37.8, 33.4 | 56.6, 55.1 | 27.2, 25.5 |
| 0.35 V drive: delay (ps) | 157.0 | 186.0 | 130.8 |

The divider divides in every one of these runs. With 0.20 V of drive at the slow corner the output stays only 5 mV inside the 10 % band (0.114 V) on its low side, and the edges are 70 ps.

The same bench with vbcm at the ends of its range (scratch copies of the deck that change only vbcm) gives the following.

| figure | slow, vbcm 0.98 V | fast, vbcm 1.04 V |
|---|---|---|
| tail Vds minus Vdsat (mV) | 46 | 200 |
| outp low, high (V) | 0.070, 1.093 | -0.047, 1.329 |
| duty cycle outp, outn (%) | 51.2, 51.3 | 51.2, 51.2 |
| rise, fall (ps) | 59.1, 57.6 | 27.3, 25.4 |
| tap swing (mV) | 244 | 261 |
| 0.20 V drive: outp, outn low (V) | 0.102, 0.110 | -0.047, -0.047 |

The tail margin at the slow corner with vbcm 0.98 V is 46 mV, under the 50 mV that the design review asks for. The bias block should hold vbcm at 0.99 V or more at the slow corner (note: clkbuf input bias).

## Input load seen by the tank

At 6 GHz each input presents 22.24 fF in parallel with 7.21 kohm at typical (large signal, fundamental of the input current over twelve periods, 0.28 V drive). The slow corner gives 21.87 fF and 7.45 kohm, and the fast corner 22.61 fF and 7.13 kohm. The two inputs agree to 0.01 fF. The small-signal figures are 23.0 fF and 6.2 kohm at typical. The power trim took the parallel resistance at typical from 7.53 to 7.21 kohm (note: clkbuf power).

## Power and supply sensitivity

At typical the cell draws 11.55 mW. A scratch deck with a separate supply for each stage splits it as follows (schematic, typical, 0.28 V drive, both phases).

| part | current (mA) |
|---|---|
| CML stage and vbp | 1.34 |
| stage A | 0.99 |
| stage B | 1.08 |
| stage C | 1.39 |
| stage D | 1.87 |
| stage E, with the two 150 fF loads | 2.96 |

The two loads alone take 2.6 mW. The power target of 9.5 mW was not reached (note: clkbuf power).

The delay falls by 130 ps per volt of vdd at typical, 127 ps/V at the slow corner and 105 ps/V at the fast corner. A 20 mV pp ripple therefore moves both phases by 2.6 ps pp at typical and 2.5 ps pp at the slow corner, common to outp and outn. The slope is the sum of five CMOS stages, and every change that removed a stage cost the slow corner its swing.
