# Bias cell (bias)

The cell makes one reference current and hands it out through cascoded PMOS mirrors. The core is a beta multiplier: MN1 (10/1 um) as a diode, MN2 (eight units) with the core resistor in its source, and a PMOS mirror of cascoded units (10/1 um with a 10/0.5 um cascode) that forces both branches to 25 uA. MN2 has its own cascode (MN2c), whose gate nbc comes from a long NMOS diode, so MN2's drain no longer follows vdd. The diode is fed by a plain PMOS copy (MPn) without a cascode, because nbc only sets a gate. That puts nbc about 20 mV higher and raises the core current by 1.1 %, which the length of the rppd part takes back. The core resistor is rppd (1.8 kohm, 6.9 um long) in series with rsil (2.0 kohm). The multiplier's drive voltage rises with temperature at about T^0.7 and rsil's +3100 ppm/K offsets it, so the currents stay within 4 % at the three corners (see bias-reference-corners).

Each output is a cascoded PMOS mirror from vdd into the receiving block's diode-connected NMOS: two units (50 uA) on every ib pin and one unit (25 uA) on ib_div2. The mirror gates pd and the cascode gate pcas carry 1 pF each to vdd, so they move with vdd ripple and the currents do not. pcas comes from a narrow PMOS diode at 5 uA and leaves each mirror device about 0.17 V of Vds.

## Voltages

vref is a 5 uA copy of the core current through Ra (rppd, 89 kohm) on top of MD, a diode-connected NMOS run deep in weak inversion (eight of 20/1 um, 0.03 uA/um). The resistor drop rises with temperature and the diode voltage falls, and over the process corners the diode moves against the resistor, so vref stays within 15 mV of 0.6 V at the three corners. Rb (23 kohm) sits above Ra, and its top node vtop (about 0.72 V) biases the replica cascode described below. vref carries 2 pF of cap_cmim to vss.

vbcm is 1.00 V from a five-transistor amplifier that holds the tap of an rppd divider (Rtop 87 kohm, Rbot 111 kohm, 5 uA) at vref. The pair (MBref, MBfb, 20/1 um) has a 25 uA tail from nb, the load is a PMOS mirror (MBload, MBout, 40/1 um), and MBout drives vbcm directly. We chose a vss-referenced level because the clkbuf window cannot follow vdd. The supply moves by 0.12 V between the slow and fast corners, while vbcm may move by only 60 mV (0.98 to 1.04 V), and the clkbuf tail needs at least 0.99 V at the slow corner, where vdd is lowest. The level is a resistor ratio times vref, so it inherits the corner balance of vref and none of the rppd spread. A mirrored current into rppd was tried first and failed for lack of headroom (see bias-vbcm-headroom).

At the slow corner MBout has only 0.14 V of Vds, so the mirror runs in weak inversion. Because MBout also sources the divider current, bfb settles about 36 mV below vref, and the divider ratio (1.78) includes that offset. Cb (2 pF) on vbcm is the dominant pole. In a scratch transient of the built netlist a 2 uA step into vbcm moved it by 10 to 15 mV at the three corners with no overshoot, which is a closed-loop output resistance of 5 to 8 kohm. vbcm has no DC load. The 6 GHz kickback from the four clkbuf input gates arrives through 14 kohm each, and Cb is 13 ohm at 6 GHz, so the gate swing is divided by about 1000 before the phases cancel.

vbvar is vref less the Vgs of a replica of the tank varactor (sg13_lv_nmos, 1.4/0.25 um, body on vss) at 5 uA. Its drain sits under a cascode (MVc) whose gate is vtop, so vdd does not reach it. The gate must stay at the old 0.72 V, because the short replica's Vgs falls with its drain voltage (see bias-vbcm-string-top). The replica's density was set with a copy of the tank's varactor in bias_char: the middle of its C-V step, with the source and drain on vbvar, falls within 8 mV of vref at every corner. vbvar carries 2 pF to vss.

## Enable and start-up

en low pulls pd to vdd, grounds nb and holds the start-up node st low, so every current and voltage goes to zero. The vbcm amplifier takes its tail from nb and stops with the core, and the divider then pulls vbcm to vss. With en high a weak PMOS (0.5/8 um) lifts st, which pulls pd and pcas down through MS2 and MS4 until the core conducts. Once nb rises, MS3 pulls st low again. pcas must be pulled as well, because it is made from the core current itself (see bias-startup-cascode).

## Ports

| port | direction | level |
|---|---|---|
| en | in | CMOS on vdd, high enables |
| ib_feed, ib_bufi, ib_bufq, ib_div1, ib_dummy, ib_cp, ib_mon | out | 50 uA sourced from vdd into a diode-connected NMOS |
| ib_div2 | out | 25 uA, same |
| vbvar | out | about 0.2 V, gates and resistors only |
| vbcm | out | 1.00 V, gates and resistors only |
| vref | out | 0.60 V, gates only |
| vdd, vss | supply | 1.2 V +-5 %, ground |

## Results

Schematic, bench bias_char. Every current pin sinks into a copy of a receiving diode (10/1 um, 20/1 um for ib_cp, 5/1 um for ib_div2). vref and vbvar each drive 20 fF, and vbcm drives four copies of the clkbuf input network (14 kohm of rppd to a 100 fF cap_cmim).

| figure | typical | slow | fast |
|---|---|---|---|
| ib_feed, ib_bufi, ib_bufq, ib_div1, ib_dummy, ib_mon (uA) | 50.3 | 52.1 | 51.8 |
| ib_cp (uA) | 50.4 | 52.2 | 51.8 |
| ib_div2 (uA) | 25.2 | 26.0 | 25.9 |
| vref (V) | 0.603 | 0.615 | 0.594 |
| vbcm (V) | 1.011 | 1.007 | 1.011 |
| vbvar (V) | 0.194 | 0.206 | 0.198 |
| varactor C-V step middle less vref (mV) | 3.6 | 3.5 | -7.2 |
| supply current (uA) | 478 | 494 | 494 |
| supply current with en low (nA) | 38.7 | 422.8 | 6.2 |
| ib_cp with en low (nA) | 0.05 | 4.24 | 0.03 |
| output compliance, ib_cp within 2 % (V) | 0.86 | 0.77 | 0.93 |
| ib_cp against vdd (%/V) | 3.1 | 3.6 | 2.5 |
| vref against vdd (mV/V) | 39 | 80 | 34 |
| vbvar against vdd (mV/V) | 34 | 70 | 30 |
| vbcm against vdd (mV/V) | 166 | 280 | 140 |
| vref ripple (mV pp) | 0.35 | 0.43 | 0.43 |
| vbcm ripple (mV pp) | 1.9 | 3.7 | 1.8 |
| vbvar ripple (mV pp) | 0.13 | 0.13 | 0.19 |
| ib_cp ripple (nA pp) | 336 | 306 | 392 |
| start-up, vdd ramped in 1 ns (ns) | 12 | 19 | 9 |
| start-up, vdd ramped in 1 us, from the ramp's start (ns) | 789 | 919 | 708 |
| start-up from en (ns) | 12 | 19 | 8 |
| largest final error of the five starts, ib_cp (%) | 0.0001 | 0.00004 | 0.0000 |
| largest final error of the five starts, vbcm (mV) | 0.37 | 1.13 | 0.03 |

Supply current includes the 375 uA delivered to the pins and the 30 uA of the vbcm amplifier and divider. Compliance is the highest pin voltage at which ib_cp is within 2 % of its value at 0.5 V. The supply slopes come from a sweep of vdd from 1.14 to 1.26 V with en tied to vdd. The ripple figures are peak to peak for 20 mV peak to peak at 10 MHz on vdd. Start-up times run to 90 % of the final ib_cp, from the start of each supply ramp or from en. The forced states (all gates at the rails either way) settle to the same current and the same vbcm within the stated errors.

vbcm follows vdd by 0.14 to 0.28 V/V, which is within the window at every corner because each corner has its own supply. At the slow process with vdd at 1.26 V instead of 1.14 V it reaches 1.041 V. Its ripple is common to both inputs of each clkbuf pair, which rejects it. The vref ripple rose from 0.1 to about 0.4 mV pp when the amplifier's input was placed on vref.

The corners pair a slow process with heat and a fast process with cold, and the core's balance relies on that. At the crossings (bench bias_char, run once outside the project's corners) the currents and voltages move a good deal further:

| crossing | ib_cp (uA) | vref (V) | vbcm (V) | vbvar (V) | vref against vdd (mV/V) | start-up, 1 ns ramp (ns) |
|---|---|---|---|---|---|---|
| ss, resistors and capacitors wcs, 1.14 V, -40 C | 36.0 | 0.588 | 0.984 | 0.119 | 36 | 15 |
| ff, resistors and capacitors bcs, 1.14 V, 125 C | 75.0 | 0.645 | 1.043 | 0.298 | 251 | 74 |
| ss, resistors and capacitors bcs, 1.14 V, 125 C | 74.0 | 0.671 | 1.057 | 0.230 | 322 | 63 |
| ff, resistors and capacitors wcs, 1.26 V, -40 C | 37.4 | 0.535 | 0.916 | 0.160 | 24 | 9 |

At fixed process the current rises by about 45 % from -40 to 125 C. A current that is flat over temperature would need more rsil in the core, and then the process spread (rsil is +-14 %) would show at the three corners instead. We kept the corners flat. The blocks that take these currents should be checked at the crossings, and so should the clkbuf with vbcm at 0.92 V, because vbcm is 1.78 times vref. Start-up held everywhere. Hot and at 1.14 V the vref string's cascode leaves saturation, which is why vref follows the supply so strongly there. The fast process at 125 C draws 2.4 uA with en low, which is leakage and lies outside the project's corners.

The currents and vref still follow the supply by several percent per volt (see bias-supply-line). With the tank's gain of 150 MHz/V, vbvar's slope adds about 5 MHz/V of pushing at the typical corner and 10 MHz/V at the slow corner.
