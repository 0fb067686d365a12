# Clock buffer (clkbuf)

Each primary of the QVCO drives one input of a clkbuf through a 100 fF cap_cmim. The gates of the CML input pair sit at vbcm through 14 kohm of rppd, so the tank common mode does not reach the tail. The CML isolation stage runs on vdd from 22 times the 50 uA that the bias block sinks into the cell's own diode, into 690 ohm loads, and its only load is stage A of the converter. There are two instances, I and Q.

The converter and the drivers also run on vdd (note: clkbuf drive limit). Each phase has its own chain of four stages, fed from the drain of the opposite CML output:

- Stage A is an inverter whose two gates are AC-coupled separately from the CML drain. The PMOS gate sits at vbp through 15 kohm, so MAP is a current source of eight times MB2 (400 uA). The NMOS gate follows the stage output through 15 kohm, so MAN sinks what MAP sources. Both devices run at about three times the current density of an inverter at its trip point, which roughly doubles the gain at 6 GHz.
- Stage B takes its NMOS gate straight from x1, so MBN copies the current of MAN in the ratio of their widths. The PMOS gate is AC-coupled from x1 and biased from the stage output through 10 kohm.
- Stage C, the predriver, is built like stage A with sixteen units of MB2 (800 uA). A class-A stage keeps its gain at the slow corner, where a plain inverter of the same size has almost none at 6 GHz (note: clkbuf power).
- The driver is AC-coupled through 1.4 pF and held at its own trip point by 10 kohm, so its duty cycle does not depend on the predriver's output level. It drives the 150 fF load and the tap.

Each output also drives its divider tap through 30 fF (CTP, CTN), and 30 kohm of rppd holds the tap at vss. The divider and its route see about a third of the output swing. Because the tap hangs on the driver output, neither the tank nor the output delay depends on what the tap drives, and the Q buffer's tap can carry two capacitors instead of a working divider (note: clkbuf tap load).

MB1 takes a 50 uA copy of the reference and MB2 turns it into vbp for stages A and C of both chains.

## Ports

| port | direction | level |
|---|---|---|
| inp, inn | in | tank primaries, 6 GHz, 0.44 to 0.53 V amplitude on about 0.45 V |
| outp, outn | out | CMOS on vdd, outp in phase with inp, 150 fF each |
| tapp, tapn | out | about 0.39 V pp at 6 GHz through 30 fF, DC at vss through 30 kohm; the divider input must be AC-coupled |
| ibias | in | 50 uA sunk into the cell's diode |
| vbcm | in | input gate bias, 1.00 V (0.98 to 1.04 V) |
| vdd, vss | supply | 1.2 V, ground |

tapp follows outp, so it rises with inp as before.

## Sizes

The cell has 22 transistors, 18 rppd resistors and 16 cap_cmim.

| device | size | reason |
|---|---|---|
| CINP, CINN | 8.1 x 8.1 um cap_cmim, 100 fF | coupling from the tank, bottom plate on the tank node |
| RBP, RBN | rppd 0.5 x 27 um, 13.9 kohm | gate bias, most of the parallel resistance the tank sees |
| M1, M2 | 12 um / 0.13 um, 4 fingers | tail out of triode at the slow corner with vbcm 0.98 V |
| MT, MD | 22 and 1 units of 8 um / 0.3 um, 2 fingers | 1.0 mA tail from the 50 uA |
| RLP, RLN | rppd 2 x 5.06 um, 690 ohm | drain swing for stage A |
| MB1, MB2 | 8 um / 0.3 um NMOS, 1.6 um / 0.13 um PMOS | vbp from a 50 uA copy of the reference |
| CAN, CAP | 6.4 and 8.1 um, 62 and 100 fF | coupling into stage A |
| RFA, RAP | rppd 0.5 x 29.1 um, 15 kohm | bias of stage A |
| MAN, MAP | 8 um in 4 fingers, 12.8 um in 8 fingers of 1.6 um | 384 uA in stage A at typical |
| MBN, MBP | 11 um, 18 um | stage B, NMOS copies MAN |
| CBP | 8.4 um, 107 fF | coupling into the PMOS of stage B |
| RFB, RFD | rppd 0.5 x 20 um, 10.3 kohm | self-bias of the PMOS of B and of the driver |
| CCN, CCP | 8.3 and 11.4 um, 105 and 197 fF | coupling into stage C |
| RFC, RCP | rppd 0.5 x 29.1 um, 15 kohm | bias of stage C |
| MCN, MCP | 14 um, 25.6 um in 16 fingers of 1.6 um | predriver, 800 uA |
| CD | 30.6 um, 1.41 pF | about fifteen times the driver gate |
| MDN, MDP | 26 and 52 um | driver for 150 fF and the tap, the smallest that keeps about 15 mV of margin on the slow corner's levels |
| CTP, CTN | 4.4 um, 30 fF | tap, 250 mV on the divider and its route at the slow corner and 6.6 GHz |
| RTP, RTN | rppd 0.5 x 58.3 um, 30 kohm | DC level of the tap |

Wire loads assume 20 um of route on each input, 15 um on each CML drain, 10 to 20 um on the converter nodes, 30 um of vbp and 20 um on each output inside the cell. The bottom plates of the coupling capacitors sit on the driving node and are counted in its wire load. The route from the tap to the divider belongs to the macro's wire loads (15 fF), and the bench adds it.

## Results

Schematic, bench clkbuf_char: tank drive through 100 ohm per side on 0.45 V, 150 fF on each output, the built div2_cml on the tap behind 15 fF of route, vbcm 1.00 V and 50 uA from sources. The main figures use 0.40 V of amplitude at 6.0 GHz. Every run below passed its own checks.

| figure | typical | slow | fast |
|---|---|---|---|
| outp low, high (V) | -0.024, 1.235 | 0.083, 1.062 | -0.029, 1.309 |
| duty cycle outp, outn (%) | 50.7, 50.7 | 51.3, 51.3 | 50.3, 50.2 |
| rise, fall 10 to 90 % (ps) | 36.7, 39.9 | 59.2, 68.0 | 28.0, 29.2 |
| delay, input zero crossing to output at vdd/2 (ps) | 130.3 | 148.6 | 112.3 |
| delay slope on vdd (ps/V) | -78 | -59 | -70 |
| tap swing (mV) | 387 | 324 | 377 |
| divider output swing (mV) | 677 | 553 | 691 |
| vdd current (mA) | 8.75 | 7.14 | 9.85 |
| power (mW) | 10.49 | 8.13 | 12.41 |
| tail Vds minus Vdsat (mV) | 147 | 89 | 193 |

outn matches outp within 1 mV, 0.1 % of duty cycle and 0.3 ps of edge at every corner. The internal nodes of the outp chain swing as follows.

| node | typical (V) | slow (V) | fast (V) |
|---|---|---|---|
| x1p, stage A | 0.199 to 1.037 | 0.254 to 0.990 | 0.160 to 1.093 |
| x2p, stage B | 0.034 to 1.112 | 0.057 to 0.953 | 0.021 to 1.240 |
| x3p, stage C | 0.066 to 1.129 | 0.135 to 1.064 | 0.009 to 1.244 |

The other cases of the same runs give the following.

| case | figure | typical | slow | fast |
|---|---|---|---|---|
| 0.30 V drive | outp low, high (V) | -0.022, 1.233 | 0.096, 1.051 | -0.028, 1.308 |
| 0.30 V drive | duty outp (%), rise, fall (ps) | 50.7, 37.0, 40.1 | 51.2, 63.6, 71.9 | 50.3, 28.3, 29.2 |
| 0.55 V drive | outp low, high (V) | -0.025, 1.236 | 0.075, 1.068 | -0.029, 1.310 |
| 0.55 V drive | duty outp (%), rise, fall (ps) | 50.8, 36.5, 39.8 | 51.5, 57.3, 66.3 | 50.2, 27.8, 29.3 |
| 5.5 GHz | outp low, high (V) | -0.029, 1.245 | 0.032, 1.116 | -0.029, 1.311 |
| 6.15 GHz | outp low, high (V) | -0.022, 1.231 | 0.101, 1.044 | -0.029, 1.309 |
| 6.15 GHz | duty outp (%), rise, fall (ps) | 50.8, 36.7, 40.0 | 51.3, 64.3, 72.9 | 50.3, 28.0, 29.1 |
| 6.6 GHz | outp low, high (V) | -0.011, 1.215 | 0.159, 0.984 | -0.028, 1.306 |
| 6.6 GHz | duty outp (%) | 51.0 | 51.3 | 50.3 |
| 6.6 GHz | tap swing, divider output swing (mV) | 378, 654 | 273, 511 | 379, 684 |

The divider divides in every case. The bench requires full swing (10 and 90 % of vdd) and a duty cycle within 2 % of 50 % from 5.5 to 6.15 GHz, the top of the specification's tuning range, at 0.30 V of drive and above. At 6.6 GHz it requires only that the divider divides on at least 250 mV of tap swing. At the slow corner the outputs are not full swing at 6.6 GHz, but the oscillator there ends at 6.28 GHz (tune bench), and the outputs are used only in lock at 6.0 GHz.

The slow corner's edges are 57 to 73 ps, against the 60 ps that the five-stage cell was sized for. The samplers take their levels from these outputs and their timing from the crossing at vdd/2, and both are met. A slower edge converts more device noise into jitter, but the buffers' share of the random-jitter budget is 0.10 ps rms against the specification's 1.5 ps, so 20 % more at the slow corner does not matter.

With vbcm at 0.98 V the tail keeps 74 mV above Vdsat at the slow corner and the outputs do not move (scratch run of the same bench at that vbcm).

The bench's drive range, 0.30 to 0.55 V, brackets the tank's own 0.44 to 0.53 V (note: clkbuf tank amplitude). At 0.55 V the input gate peaks at 1.45 V with a Vgs of at most 1.08 V (note: clkbuf input bias).

## Crossings

A scratch copy of clkbuf_char was run once outside the project's corners (schematic, 1.14 V, 15 fF of route on the tap). The class-A stages follow the reference current, so each crossing was also run with the current that the bias block gives there (note: bias design).

| crossing, reference current | 6.0 GHz, 0.40 V: outp low, high (V), duty (%) | 6.15 GHz, 0.30 V: outp low, high (V), duty (%) |
|---|---|---|
| ss, -40 C, 50 uA | 0.030, 1.127, 52.4 | 0.059, 1.098, 52.1 |
| ss, -40 C, 36 uA | 0.085, 1.072, 52.0 | 0.135, 1.017, 51.6 |
| ff, 125 C, 50 uA | -0.007, 1.158, 51.0 | -0.001, 1.153, 51.0 |
| ff, 125 C, 75 uA | -0.010, 1.165, 50.8 | -0.006, 1.160, 50.9 |

Slow and cold with 36 uA the outputs miss full swing at 6.15 GHz with 0.30 V of drive, and with 50 uA the duty cycle sits 2.4 % above 50 %, close to the specification's 53 % before any mismatch. The five-stage cell gave 47.1 and 41.5 % duty in the two 36 uA cases. The divider divides in every case.

## Input load seen by the tank

At 6 GHz each input presents 21.93 fF in parallel with 7.77 kohm at typical (large signal, fundamental of the input current over twelve periods, 0.40 V drive). The slow corner gives 21.77 fF and 7.75 kohm, and the fast corner 22.14 fF and 7.88 kohm. The two inputs agree to 0.01 fF. The small-signal figures are 24.1 fF and 5.7 kohm at typical. The five-stage cell gave 21.28 fF and 8.33 kohm in the same bench, so the new cell adds 0.65 fF and about 7 % more loss. The tune bench at the slow corner, run with the present CML stage and converter front end, moved by about 1 MHz at both ends of the range (5.3253 and 6.2779 GHz against 5.3261 and 6.2792 GHz), and the smallest tank amplitude stayed at 0.441 V, so the loop's band presets stand.

What the tap drives does not reach the tank. With two 4.8 um cap_cmim on the tap instead of the divider the input capacitance moves by 0.03 fF or less, and with the divider removed by 0.14 fF or less (note: clkbuf tap load).

## Power and supply sensitivity

At typical the cell draws 10.49 mW, against 11.65 mW for the five-stage cell in the same bench. A scratch deck with a separate supply for each stage splits it as follows (schematic, typical, 0.40 V drive, both phases).

| part | current (mA) |
|---|---|
| CML stage and vbp | 1.12 |
| stage A | 0.85 |
| stage B | 1.23 |
| stage C | 2.09 |
| driver, with the two 150 fF loads and the taps | 3.45 |

The two loads alone take 2.6 mW. The power target of 9.5 mW was not reached (note: clkbuf power).

The delay falls by 78 ps per volt of vdd at typical, 59 ps/V at the slow corner and 70 ps/V at the fast corner, against 130, 127 and 105 ps/V for the five-stage cell. A 20 mV pp ripple therefore moves both phases by 1.6 ps pp at typical and 1.2 ps pp at the slow corner, common to outp and outn. The class-A stages take their current from the reference, so their delay follows vdd less than an inverter's.
