# Charge pump (cp)

The pump steers two fixed currents. A PMOS source (MPs, twelve 10/1 um units, 200 uA) feeds node sp, and two PMOS switches pass that current either into out (MSu) or into a dummy node dum (MSud). An NMOS sink (MNs, four 20/1 um units, 200 uA) draws from node sn through two NMOS switches, MSd to out and MSdd to dum. At rest both currents flow through dum, so neither source ever turns off. A dummy follower (A1) holds dum at out's voltage with 6 pF on dum, so sp and sn sit at the same voltage whichever way the current goes.

The cell has 40 transistors, three cap_cmim and no resistors. The earlier version had 83 transistors, most of them in two amplifiers with four mirrors each and in a two-gate driver for every switch.

up means "source current into out" and dn means "sink current from out". The macro wires the detector to the pump with the sign that the oscillator needs.

## Switch drive

The detector's four outputs drive the switch gates directly, with no gate in between. They swing to vclk (1.00 V), which is enough for both polarities:

- sp sits one small switch drop above dum or out, which never rises above vdd - 0.3 V, so sp stays near or below vclk and a PMOS switch with vclk on its gate is off.
- An NMOS switch with vclk on its gate conducts as a cascode at the top of the window, with sn near 0.3 V. It must be three times the width (6 um) that a vdd drive would need, because a 2 um switch left sn at 0.1 V and pushed the sink into triode (see cp-switch-drive).

The switches of a pair cross at half swing, so near the ends of the window both are briefly off and sn or sp moves at each edge. This sets the charge at zero phase error listed below.

## Matching

A quarter-scale replica (MPr, MSur, MSdr and MSdb, MNr, 50 uA) has its switches always on. The replica NMOS switch is split into two units whose gates are dn and dnb, so one of them always sees vclk on its gate, as the main switch does. The matching amplifier (A2) compares the replica's middle node x with out and drives the source gates (pg), so the up current equals the dn current at out's voltage whatever the output conductance of the two devices. This matters in this kit because the sink's current rises about 5 % for 0.1 V of drain voltage. A 1 pF Miller capacitor across MPr closes the loop at 11 to 26 MHz.

A1 and A2 each have an NMOS pair with a PMOS mirror and a PMOS pair with an NMOS mirror, with the two outputs tied. The NMOS half works from about 0.5 V up and the PMOS half up to about vdd - 0.55 V, so one of them covers every point of the window. The NMOS tails are mirrored from ibias. The PMOS tails take their gate from pg, so they carry a fixed share of the source current (5 uA in A2, 30 uA in A1) and need no bias branch of their own. The mirrors are 0.5 um long to keep their poles well above the follower's bandwidth (see cp-follower-peaking).

The sinks take their gate, ng, from the ibias diode (MN0) through a pass device (MKg) that cal_hold turns off. Because the pass device separates ng from the ibias line, ng carries 2 pF of its own (Cg) to keep the switch edges that couple through MNs from moving the dn current (see cp-sink-gate).

## Parking

cal_hold high does three things:

- MKz grounds ng, so the sinks stop. MPr then lifts x, and A2 pulls pg up to within 0.2 V of vdd, which leaves the sources nearly off. The follower absorbs what is left.
- MKd ties out to dum. dum equals out in normal operation, so this device leaks nothing when it is off.
- The follower's input moves from out to vref (MXn and MXp off, MXr on), so A1 drives the filter to vref. Only A1's NMOS half is active while parked, because its PMOS tail follows pg. vref is 0.6 V, where the NMOS half works.

The switches keep following the detector while parked, but with both currents off they only move charge between out and dum, which are tied. Recovery of the matching loop after cal_hold is released (pg must come down from vdd) was not simulated.

## Devices

| device | size (W/L, um) | role |
|---|---|---|
| MPs | 12 x 10/1 | 200 uA source |
| MSu, MSud | 4 x 1.5/0.13 each | up switch and its dummy |
| MSd, MSdd | 4 x 1.5/0.13 each | dn switch and its dummy |
| MNs | 4 x 20/1 | 200 uA sink |
| MN0 | 20/1 | ibias diode, one sink unit |
| MPr, MSur, MSdr, MSdb, MNr | 3 x 10/1, 1.5/0.13, 1.5/0.13, 1.5/0.13, 20/1 | replica, 50 uA |
| A2 | NMOS pair 2/0.5, tail 2/1, PMOS mirror 2/0.5, PMOS pair 4/0.5, tail 3/1, NMOS mirror 1/0.5 | matching amplifier, 5 uA a half |
| A1 | NMOS pair 12/0.5, tail 12/1, PMOS mirror 12/0.5, PMOS pair 24/0.5, tail 18/1, NMOS mirror 6/0.5 | dummy follower, 30 uA a half |
| MXn, MXp, MXr | 1/0.13 | follower input, out or vref |
| MKd | 16/0.13 | ties out to dum while parked |
| MKg, MKz | 2/0.13, 1/0.13 | sink gate pass and clamp |
| MIcn, MIcp | 0.5/0.13, 1/0.13 | cal_hold inverter |
| Cc, Cd, Cg | 1 pF, 6 pF, 2 pF (cap_cmim) | matching loop, dum, ng |

## Ports

| port | direction | level |
|---|---|---|
| up, upb | in | CMOS on vclk, complementary, up sources current into out |
| dn, dnb | in | CMOS on vclk, complementary, dn sinks current from out |
| out | inout | vtune, 0.3 V to vdd - 0.3 V |
| cal_hold | in | CMOS on vdd, high parks out at vref |
| vref | in | 0.60 V from the bias cell |
| ibias | inout | 50 uA sunk into MN0 (about 0.31 V) |
| vdd, vss | supply | 1.2 V +-5 %, ground |

Each of up, upb, dn and dnb loads the detector with one 6 um switch gate, plus 1.5 um of replica gate on dn and dnb.

## Static figures

Schematic, bench cp_dc: the pump alone with static inputs at vclk levels (1.00 V), vref and the 50 uA from sources. The mismatch is the current into out with both switches on, over the mean of the two currents measured one at a time. The top of the window is vdd - 0.3 V.

| figure | typical | slow | fast |
|---|---|---|---|
| up and dn at 0.3 V (uA) | 190.1, 189.3 | 188.5, 187.9 | 193.5, 191.3 |
| up and dn at 0.6 V (uA) | 197.6, 197.5 | 196.1, 196.1 | 201.9, 201.7 |
| up and dn at vdd - 0.3 V (uA) | 198.7, 199.4 | 194.3, 197.7 | 203.8, 204.0 |
| mismatch at 0.3 V (%) | 0.39 | 0.29 | 1.10 |
| mismatch at 0.6 V (%) | 0.05 | 0.03 | 0.07 |
| mismatch at vdd - 0.3 V (%) | -0.36 | -1.72 | -0.14 |
| leakage from out at 0.3, 0.6, vdd - 0.3 V (nA) | 0.04, 0.02, 0.01 | 2.03, 1.34, 0.93 | 0.09, 0.04, -0.02 |
| x less out, largest (mV) | 10.8 | 13.8 | 26.4 |
| dum less out, largest (mV) | 10.3 | 14.3 | 11.9 |
| vdd current, with the 50 uA reference (uA) | 352 | 346 | 363 |

## Loops

Schematic, bench cp_loops:

| figure | typical | slow | fast |
|---|---|---|---|
| dummy follower, peaking out to dum (dB) | 0.45 | 0.19 | 0.65 |
| dummy follower, bandwidth (MHz) | 26 | 17 | 35 |
| matching loop, out to x bandwidth (MHz) | 18 | 12 | 26 |
| matching loop, largest gain (dB) | -0.10 | -0.13 | -0.10 |
| parking into the filter, gain at 1 kHz (dB) | -0.45 | -0.60 | -0.34 |
| capacitance of out (fF) | 113 | 150 | 126 |

## Results with the detector

Schematic, bench pump_char: the detector and the pump together, ref and fb from 100 ohm sources with 30 ps edges, vclk 1.00 V from a source, vref and the 50 uA from the bias cell, and the routes between the blocks as in the macro netlist. out is held by a bench source, or left free on the loop filter where stated. Currents are averaged 1.35 to 1.95 ns after the source edge of a one-sided pulse (fb 1.5 ns late or early). The charge at zero error is given as the time error that it stands for, positive for net up.

| figure | typical | slow | fast |
|---|---|---|---|
| up and dn at 0.3 V (uA) | 188.4, 190.4 | 193.0, 194.8 | 197.1, 197.6 |
| up and dn at 0.6 V (uA) | 197.3, 200.2 | 202.5, 203.9 | 206.4, 208.6 |
| up and dn at vdd - 0.3 V (uA) | 197.8, 202.5 | 198.9, 205.6 | 208.3, 211.3 |
| up less dn at 0.3, 0.6, vdd - 0.3 V (%) | -1.08, -1.45, -2.32 | -0.94, -0.68, -3.31 | -0.21, -1.05, -1.42 |
| charge at zero error at 0.3, 0.6, vdd - 0.3 V (ps) | 11.9, 1.5, -6.7 | 3.6, -15.9, -49.5 | 6.5, -4.5, -2.7 |
| gain near zero over mean current, +-10 ps and +-30 ps | 1.070, 1.064 | 1.058, 1.056 | 1.062, 1.058 |
| narrowest up and dn pulses (ps) | 670, 662 | 837, 830 | 535, 529 |
| leakage from out, largest (nA) | 0.02 | 1.05 | 0.06 |
| vtune step a cycle, fb 200 ps late, early, aligned (mV) | not recorded | 12.00, -19.07, -2.11 | 11.03, -9.65, -0.33 |

These runs were made before the follower was raised to 30 uA a half (with 20 uA, 4 pF on dum and a 4 um MKd), and the typical run also before Cg was added. The typical filter rows were lost with that run's folder. A hand run of the same bench with Cg, at the top of the window at the typical corner, gave 197.6 uA up and 200.6 uA dn (-1.5 %).

The charge is linear through zero and the gain near zero is within 7 % of the mean current at every corner, so there is no dead zone. The plateau difference between up and dn is larger than the DC mismatch because the dn current is still settling from the switch edge (see cp-sink-gate), and it reaches -3.3 % at the top of the window at the slow corner. The charge at zero error is largest at the slow corner at the top of the window (-50 ps), where both NMOS switches are off for longest at each edge.

## Parking

Schematic, hand runs of the parking section of pump_char with the final cell: clocks stopped, cal_hold high, out free on the filter and starting from 0.3 V or 0.9 V, read at 3.5 us. The drift is out's change over five cycles with the clocks running and fb 1 ns late, starting from the 0.9 V result.

| figure | typical | slow | fast |
|---|---|---|---|
| out less vref, from 0.3 V and from 0.9 V (mV) | 5.5, 8.6 | -1.8, 5.2 | 9.7, 10.6 |
| last time out was 10 mV from its end value, from 0.3 V and 0.9 V (us) | 1.88, 1.72 | 2.56, 3.24 | 1.48, 1.37 |
| drift while parked, five cycles with fb 1 ns late (mV) | -0.27 | -0.20 | -0.10 |

The parked voltage sits above vref at the typical and fast corners, and at the fast corner the start from 0.9 V ends just outside 10 mV (see cp-parking-settling).

