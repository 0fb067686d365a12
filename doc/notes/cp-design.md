# Charge pump (cp)

The pump steers two fixed currents. A PMOS source (MPs, twelve 6/1 um units, 120 uA) feeds node sp, and two PMOS switches pass that current either into out (MSu) or into a dummy node dum (MSud). An NMOS sink (MNs, four 12/1 um units, 120 uA) draws from node sn through two NMOS switches, MSd to out and MSdd to dum. At rest both currents flow through dum, so neither source ever turns off. A dummy follower (A1) holds dum at out's voltage with 6 pF on dum, so sp and sn sit at the same voltage whichever way the current goes.

The drains of the two main switches meet at node sw, which reaches out through a pass gate that opens only while cal_hold parks the filter (see Parking).

The cell has 42 transistors, three cap_cmim and no resistors. An earlier version had 83 transistors, most of them in two amplifiers with four mirrors each and in a two-gate driver for every switch.

up means "source current into out" and dn means "sink current from out". The macro wires the detector to the pump with the sign that the oscillator needs.

## Switch drive

The detector's four outputs drive the switch gates directly, with no gate in between. They swing to vclk (1.00 V), which is enough for both polarities:

- sp sits one small switch drop above dum or out, which never rises above vdd - 0.3 V, so sp stays near or below vclk and a PMOS switch with vclk on its gate is off.
- An NMOS switch with vclk on its gate conducts as a cascode at the top of the window, with sn near 0.3 V. It must be three times the width (6 um) that a vdd drive would need, because a 2 um switch left sn at 0.1 V and pushed the sink into triode (see cp-switch-drive).

The switches of a pair cross near half swing, so both are briefly partly off at each edge and sn or sp moves. The detector therefore drives the two main switches (its up to MSd and its dnb to MSu) from 6 um pull-ups, which keeps that interval short, and the charge that remains is trimmed in the detector (see pfd-lock-offset).

## Matching

A quarter-scale replica (MPr, MSur, MSdr and MSdb, MNr, 30 uA) has its switches always on. The replica NMOS switch is split into two units whose gates are dn and dnb, so one of them always sees vclk on its gate, as the main switch does. The matching amplifier (A2) compares the replica's middle node x with out and drives the source gates (pg), so the up current equals the dn current at out's voltage whatever the output conductance of the two devices. This matters in this kit because the sink's current rises about 5 % for 0.1 V of drain voltage. A 1 pF Miller capacitor across MPr closes the loop at 11 to 26 MHz.

A1 and A2 each have an NMOS pair with a PMOS mirror and a PMOS pair with an NMOS mirror, with the two outputs tied. The NMOS half works from about 0.5 V up and the PMOS half up to about vdd - 0.55 V, so one of them covers every point of the window. The NMOS tails are mirrored from ibias. The PMOS tails take their gate from pg, so they carry a fixed share of the source current (5 uA in A2, 30 uA in A1) and need no bias branch of their own. The mirrors are 0.5 um long to keep their poles well above the follower's bandwidth (see cp-follower-peaking).

The sinks take their gate straight from the ibias diode (MN0). The gate line carries 2 pF (Cg) to keep the switch edges that couple through MNs from moving the dn current (see cp-sink-gate).

## Parking

The mirrors and both amplifiers keep running while parked, so pg and the sink gate stay at their running values and nothing has to recover on release (see cp-parking-release). cal_hold high does three things:

- The output pass gate (MTn, MTp) opens, so the switches no longer reach out, and a second pass gate (MKs, MKsn) ties sw to dum. Pulses that still arrive only move charge between sw and dum.
- MKd ties out to dum. dum equals out in normal operation, so this device leaks nothing when it is off.
- The follower's input moves from out to vref (MXn and MXp off, MXr on), so the follower drives the filter to vref through MKd, with both of its halves running.

## Devices

| device | size (W/L, um) | role |
|---|---|---|
| MPs | 12 x 6/1 | 120 uA source |
| MSu, MSud | 4 x 1.5/0.13 each | up switch and its dummy |
| MSd, MSdd | 4 x 1.5/0.13 each | dn switch and its dummy |
| MNs | 4 x 12/1 | 120 uA sink |
| MN0 | 20/1 | ibias diode, 50 uA; a sink unit is 0.6 of it |
| MPr, MSur, MSdr, MSdb, MNr | 3 x 6/1, 1.5/0.13, 1.5/0.13, 1.5/0.13, 12/1 | replica, 30 uA |
| A2 | NMOS pair 2/0.5, tail 2/1, PMOS mirror 2/0.5, PMOS pair 4/0.5, tail 3/1, NMOS mirror 1/0.5 | matching amplifier, 5 uA a half |
| A1 | NMOS pair 12/0.5, tail 12/1, PMOS mirror 12/0.5, PMOS pair 24/0.5, tail 18/1, NMOS mirror 6/0.5 | dummy follower, 30 uA a half |
| MXn, MXp, MXr | 1/0.13 | follower input, out or vref |
| MTn, MTp | 10/0.13, 20/0.13 | output pass gate, sw to out, open while parked |
| MKs, MKsn | 8/0.13 each | tie sw to dum while parked |
| MKd | 8/0.13 | ties out to dum while parked |
| MIcn, MIcp | 0.5/0.13, 1/0.13 | cal_hold inverter |
| Cc, Cd, Cg | 1 pF, 6 pF, 2 pF (cap_cmim) | matching loop, dum, sink gate line |

## Ports

| port | direction | level |
|---|---|---|
| up, upb | in | CMOS on vclk, complementary, up sources current into out |
| dn, dnb | in | CMOS on vclk, complementary, dn sinks current from out |
| out | inout | vtune, 0.3 V to vdd - 0.3 V |
| cal_hold | in | CMOS on vdd, high parks out at vref |
| vref | in | 0.60 V from the bias cell |
| ibias | inout | 50 uA sunk into MN0 (about 0.31 V), also the sink gate |
| vdd, vss | supply | 1.2 V +-5 %, ground |

Each of up, upb, dn and dnb loads the detector with one 6 um switch gate, plus 1.5 um of replica gate on dn and dnb. In the macro the detector's up and upb reach the pump's dn and dnb.

## Static figures

The static figures and the loops below were measured with the earlier 200 uA pump (source and sink units at 10/1 and 20/1 um) and have not been rerun at 120 uA.

Schematic, bench cp_dc: the pump alone with static inputs at vclk levels (1.00 V), vref and the 50 uA from sources. The mismatch is the current into out with both switches on, over the mean of the two currents measured one at a time. The top of the window is vdd - 0.3 V.

| figure | typical | slow | fast |
|---|---|---|---|
| up and dn at 0.3 V (uA) | 190.0, 187.9 | 188.4, 185.3 | 193.5, 190.0 |
| up and dn at 0.6 V (uA) | 196.4, 196.7 | 191.1, 194.8 | 201.4, 201.2 |
| up and dn at vdd - 0.3 V (uA) | 192.6, 199.2 | 176.5, 197.2 | 201.7, 203.8 |
| mismatch at 0.3 V (%) | 0.39 | 0.29 | 1.10 |
| mismatch at 0.6 V (%) | 0.05 | 0.03 | 0.07 |
| mismatch at vdd - 0.3 V (%) | -0.36 | -1.65 | -0.14 |
| leakage from out at 0.3, 0.6, vdd - 0.3 V (nA) | 0.10, 0.00, -0.12 | 5.28, 3.45, 2.11 | 0.33, 0.01, -0.36 |
| x less out, largest (mV) | 10.8 | 13.8 | 26.4 |
| dum less out, largest (mV) | 10.3 | 14.3 | 11.9 |
| vdd current, with the 50 uA reference (uA) | 352 | 346 | 363 |

A current measured alone flows through the output pass gate, which at the slow corner is about 750 ohm at mid-window (150 mV at 200 uA), because neither half has much drive there from a 1.14 V supply at 125 C. At the top of the window the source then loses its headroom, and its current alone falls to 176.5 uA. In lock both currents flow during the overlap and the pass gate carries only their difference, so the lock point and the release figures below include it. The loop's gain for large errors at the slow corner is lower by up to 9 % for a source pulse near the top of the window.

## Loops

Schematic, bench cp_loops:

| figure | typical | slow | fast |
|---|---|---|---|
| dummy follower, peaking out to dum (dB) | 0.45 | 0.19 | 0.65 |
| dummy follower, bandwidth (MHz) | 26 | 17 | 35 |
| matching loop, out to x bandwidth (MHz) | 18 | 12 | 26 |
| matching loop, largest gain (dB) | -0.10 | -0.13 | -0.10 |
| parking into the filter, gain at 1 kHz (dB) | -0.32 | -0.41 | -0.31 |
| capacitance of out (fF) | 206 | 230 | 200 |

The two pass gates' junctions on sw add about 90 fF to out, so vtune now sees about 0.88 pF at typical against the 0.7 pF that the filter was sized for.

## Results with the detector

Schematic, bench pump: the detector and the pump wired as in the macro, with the filter and 0.35 pF for the tank core on vtune. ref comes from a kit sg13g2_buf_4 on its own supply through 50 ohm, fb from a copy of div6_tspc's output stage with its reset cut (rising in about 111, 143 and 83 ps), vclk from 1.00 V behind 5 ohm with vreg's 83 pF, and ibias from a 50 uA source with 2 Mohm beside it. Each window point starts C1 at its voltage and finds, in three short runs, the phase error (fb less ref at the detector's pins) at which the net charge per cycle is zero. The spur uses the tune bench's Kvco at mid-window in the middle band.

| figure | typical | slow | fast |
|---|---|---|---|
| lock point at 0.3, 0.5, 0.6, 0.7 V (ps) | 1.6, 7.2, 6.2, 3.9 | 8.8, 13.7, 11.8, 8.4 | 4.5, 8.4, 7.7, 5.4 |
| lock point at vdd - 0.3 V (ps) | -4.8 | -1.9 | -3.8 |
| overlap of the main switch gates in lock (ps) | 283 | 357 | 223 |
| slope near lock over Icp, +-20 ps, least | 1.20 | 1.17 | 1.24 |
| vtune fundamental, largest over the window (mV) | 0.29 | 0.33 | 0.23 |
| reference spur, worst point (dBc) | -79.2 | -77.9 | -81.0 |
| vtune less vref, parked, worst with 1 ns pulses (mV) | -1.9 | -4.3 | 0.2 |
| largest net charge in one cycle after release (fC) | 0.41 | 1.14 | 0.58 |
| net charge over the 20 cycles after release (fC) | 0.82 | 2.06 | 0.80 |

The net charge is linear from -20 to +20 ps at every corner with no dead zone. The slope near lock is above Icp (see pfd-design), and the loop model must use it.

The table is from the 120 uA pump at each corner (signoff sim of the pump bench on the cells of commit 1cc87ec, schematic). pump_char is now wired as in the macro and driven like the pump bench, and was last run on the 200 uA pump. It holds out from a source and reads the plateau currents of one-sided pulses, which pass through the output pass gate. At typical (schematic, the only corner rerun) they are 189.9 and 188.0 uA (source, sink) at 0.3 V, 195.2 and 197.6 uA at 0.6 V, and 188.9 and 200.3 uA at vdd - 0.3 V. Its times refer to the sources, so its charge at zero source skew (-11.3 fC at 0.6 V) includes the 44 ps by which the divider's output stage delays fb.
