# Bias cell (bias)

The cell makes one reference current and hands it out through cascoded PMOS mirrors. The core is a beta multiplier: MN1 (10/1 um) as a diode, MN2 (eight units) with the core resistor in its source, and a PMOS mirror of cascoded units (10/1 um with a 10/0.5 um cascode) that forces both branches to 25 uA. MN2 has its own cascode (MN2c), and its gate nbc is driven by MNn, a 4/1 um NMOS whose gate sits on MN2's drain (n2d) and whose load is a cascoded 5 uA copy (MPn, MCn). This regulated cascode holds n2d at one Vgs of MNn, about 0.3 V, within 2 to 4 mV/V of supply, so MN2 keeps about 0.2 V of Vds whatever pd does (see bias-vdd-slope). The core resistor is rppd (1.8 kohm, 6.9 um long) in series with rsil (2.0 kohm). The multiplier's drive voltage rises with temperature at about T^0.7 and rsil's +3100 ppm/K offsets it, so the currents stay within 4 % at the three corners (see bias-reference-corners).

Each output is a cascoded PMOS mirror from vdd into the receiving block's diode-connected NMOS: two units (50 uA) on every ib pin and one unit (25 uA) on ib_div2. The mirror gates pd and the cascode gate pcas carry 1 pF each to vdd, so they move with vdd ripple and the currents do not. pcas comes from a narrow PMOS diode (1/3 um) at 5 uA and leaves each mirror device 0.24 V of Vds at the typical corner and 0.29 V at the slow corner, clear of the edge of saturation where the current follows its Vds.

## Voltages

vref is a 5 uA copy of the core current through Ra (rppd, 89 kohm) on top of MD, a diode-connected NMOS run deep in weak inversion (eight of 20/1 um, 0.03 uA/um). The resistor drop rises with temperature and the diode voltage falls, and over the process corners the diode moves against the resistor, so vref stays within 15 mV of 0.6 V at the three corners. The string hangs directly under its cascode (MCv), which at the slow corner keeps 0.24 V of Vds. vref carries 2 pF of cap_cmim to vss.

vbcm is 1.00 V from a five-transistor amplifier that holds the tap of an rppd divider (Rtop 87 kohm, Rbot 111 kohm, 5 uA) at vref. The pair (MBref, MBfb, 20/1 um) has a 25 uA tail from nb, the load is a PMOS mirror (MBload, MBout, 40/1 um), and MBout drives vbcm directly. We chose a vss-referenced level because the clkbuf window cannot follow vdd. The supply moves by 0.12 V between the slow and fast corners, while vbcm may move by only 60 mV (0.98 to 1.04 V), and the clkbuf tail needs at least 0.99 V at the slow corner, where vdd is lowest. The level is a resistor ratio times vref, so it inherits the corner balance of vref and none of the rppd spread. A mirrored current into rppd was tried first and failed for lack of headroom (see bias-vbcm-headroom).

At the slow corner MBout has only 0.14 V of Vds, so the mirror runs in weak inversion. Because MBout also sources the divider current, bfb settles about 36 mV below vref, and the divider ratio (1.78) includes that offset. Cb (2 pF) on vbcm is the dominant pole. In a scratch transient of the built netlist a 2 uA step into vbcm moved it by 10 to 15 mV at the three corners with no overshoot, which is a closed-loop output resistance of 5 to 8 kohm. vbcm has no DC load. The 6 GHz kickback from the four clkbuf input gates arrives through 14 kohm each, and Cb is 13 ohm at 6 GHz, so the gate swing is divided by about 1000 before the phases cancel.

vbvar is vref less the Vgs of a replica of the tank varactor (sg13_lv_nmos, ten of 1.65/0.25 um, body on vss, about 3 uA each). The replica is the input device of a flipped voltage follower: its gate is vref, its source is vbvar, and MF (12/0.2 um) shunts whatever current the replica does not carry from vbvar to vss, with its gate on the replica's drain mvd. A cascoded 35 uA PMOS source (MPvb, MCvb) feeds mvd, and MFd, a diode a sixth of MF's width, sets the impedance there, so the loop gain is about nine and vbvar stays the dominant pole with 3 pF (Cv) on it. mvd sits near 0.37 V, MF's Vgs at 32 uA, which keeps the short replica's Vgs where the plain follower had it (see bias-vbcm-string-top). The replica's width was set with a copy of the tank's varactor in bias_char: the middle of its C-V step, with the source and drain on vbvar, falls within 9 mV of vref at every corner. The follower replaced a plain source follower whose 5 uA could not hold vbvar against the tank's start (see qvco-settling-vbvar).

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
| ib_feed, ib_bufi, ib_bufq, ib_div1, ib_dummy, ib_mon (uA) | 51.3 | 51.0 | 53.7 |
| ib_cp (uA) | 51.3 | 51.0 | 53.7 |
| ib_div2 (uA) | 25.6 | 25.5 | 26.8 |
| vref (V) | 0.617 | 0.613 | 0.616 |
| vbcm (V) | 1.034 | 1.004 | 1.047 |
| vbvar (V) | 0.210 | 0.212 | 0.218 |
| varactor C-V step middle less vref (mV) | 5.8 | 7.5 | -8.7 |
| supply current (uA) | 519 | 515 | 545 |
| supply current with en low (nA) | 36.3 | 413 | 5.7 |
| ib_cp with en low (nA) | 0.05 | 4.28 | 0.03 |
| output compliance, ib_cp within 2 % (V) | 0.88 | 0.77 | 0.97 |
| ib_feed and the other 50 uA pins against vdd (%/V) | 0.76 | 1.11 | 0.42 |
| ib_cp against vdd (%/V) | 0.60 | 0.87 | 0.31 |
| ib_div2 against vdd (%/V) | 0.79 | 1.17 | 0.45 |
| vref against vdd (mV/V) | 9.2 | 19.6 | 6.9 |
| vbvar against vdd (mV/V) | 7.2 | 14.7 | 5.6 |
| vbcm against vdd (mV/V) | 130 | 274 | 93 |
| vref ripple (mV pp) | 0.37 | 0.34 | 0.44 |
| vbcm ripple (mV pp) | 2.2 | 3.6 | 2.0 |
| vbvar ripple (mV pp) | 0.26 | 0.24 | 0.31 |
| ib_cp ripple (nA pp) | 298 | 269 | 334 |
| start-up, vdd ramped in 1 ns (ns) | 12 | 19 | 9 |
| start-up, vdd ramped in 1 us, from the ramp's start (ns) | 773 | 890 | 694 |
| start-up from en (ns) | 12 | 19 | 8 |
| largest final error of the five starts, ib_cp (%) | 0.0000 | 0.0002 | 0.0001 |
| largest final error of the five starts, vbcm (mV) | 0.41 | 1.86 | 0.03 |

Supply current includes the 375 uA delivered to the pins, the 30 uA of the vbcm amplifier and divider, and the 35 uA of the vbvar follower. The vbvar rows are from the follower (bias_char at the three corners); the other rows were not changed by it. Compliance is the highest pin voltage at which ib_cp is within 2 % of its value at 0.5 V. The supply slopes are taken over the corner's own vdd plus and minus 30 mV, with en tied to vdd. The ripple figures are peak to peak for 20 mV peak to peak at 10 MHz on vdd. Start-up times run to 90 % of the final ib_cp, from the start of each supply ramp or from en. The forced states (all gates at the rails either way) settle to the same current and the same vbcm within the stated errors.

The earlier cell, measured the same way, moved the 50 uA pins by 3.4, 5.2 and 2.2 %/V and vbvar by 34, 119 and 23 mV/V at the typical, slow and fast corners (scratch operating-point runs of its netlist with the bias_char loads). vbvar matters most, because it biases the varactors, the band switches and the trim bank, and the tank moves by about 300 MHz for each volt on vbvar.

vbcm follows vdd by 0.09 to 0.27 V/V, which is within the window at every corner because each corner has its own supply. At the slow process with vdd at 1.26 V instead of 1.14 V it reaches 1.041 V. Its ripple is common to both inputs of each clkbuf pair, which rejects it. The vref ripple rose from 0.1 to about 0.4 mV pp when the amplifier's input was placed on vref.

The corners pair a slow process with heat and a fast process with cold, and the core's balance relies on that. At the crossings (bench bias_char, run once outside the project's corners, with the cell before the supply work described in bias-vdd-slope; the present cell has not been run there) the currents and voltages move a good deal further:

| crossing | ib_cp (uA) | vref (V) | vbcm (V) | vbvar (V) | vref against vdd (mV/V) | start-up, 1 ns ramp (ns) |
|---|---|---|---|---|---|---|
| ss, resistors and capacitors wcs, 1.14 V, -40 C | 36.0 | 0.588 | 0.984 | 0.119 | 36 | 15 |
| ff, resistors and capacitors bcs, 1.14 V, 125 C | 75.0 | 0.645 | 1.043 | 0.298 | 251 | 74 |
| ss, resistors and capacitors bcs, 1.14 V, 125 C | 74.0 | 0.671 | 1.057 | 0.230 | 322 | 63 |
| ff, resistors and capacitors wcs, 1.26 V, -40 C | 37.4 | 0.535 | 0.916 | 0.160 | 24 | 9 |

At fixed process the current rises by about 45 % from -40 to 125 C. A current that is flat over temperature would need more rsil in the core, and then the process spread (rsil is +-14 %) would show at the three corners instead. We kept the corners flat. The blocks that take these currents should be checked at the crossings, and so should the clkbuf with vbcm at 0.92 V, because vbcm is 1.78 times vref. Start-up held everywhere. Hot and at 1.14 V the vref string's cascode leaves saturation, which is why vref follows the supply so strongly there. The fast process at 125 C draws 2.4 uA with en low, which is leakage and lies outside the project's corners.

With the bias block live rather than held, the push bench finds 2.2, 2.6 and 1.8 MHz/V more pushing at the typical, slow and fast corners, most of it through vbvar (see qvco-pushing-bias).
