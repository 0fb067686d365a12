# Phase-frequency detector (pfd)

The detector is two kit flops (sg13g2_dfrbp_1) on vclk with D tied high, one clocked by ref and one by fb. A NAND of the two Q outputs, followed by two inverters, drives both RESET_B pins. RESET_B is active low, so the NAND alone has the right polarity and the two inverters only add delay. Each Q output feeds a splitter that gives a true and a complementary output with matched delay. The true path is two inverters. The complement passes a transmission gate sized like the first inverter and then one inverter. The four outputs drive the pump's switch gates directly (6 um per output, plus 1.5 um of replica gate on dn and dnb).

The two inputs arrive at different levels. ref comes from outside the macro and swings to vdd, while fb comes from the divider and swings to vclk. Both enter the same first stage, whose pull-down is two NMOS in series: a 3 um switch driven by the input and a 0.4 um device with its gate on vclk. Once the input is past about 0.5 V the narrow device sets the current, so the extra 0.25 V of ref buys almost no lead (see pfd-input-skew). A kit inv_1 then drives each flop's clock.

## Reset and dead zone

A kit flop resets in about 490 ps when its clock is still high, because the reset then travels through the master latch. RESET_B is held low for another 300 ps by the NAND and the two inverters, so the slower of the two flops has finished before it is released. The narrowest up and dn pulses are therefore about 780 ps wide at the typical corner. The pump needs about 100 ps to turn a switch fully on, so there is no dead zone: the charge per cycle is linear through zero (pump_char, note cp-design).

With a 4 ns period an edge that arrives while RESET_B is still low is lost, and the characteristic wraps. With fb 2.2 ns late, an earlier setting of pfd_timing gave the right pulses at the typical and fast corners and lost the next ref edge at the slow corner, and a hand run at 2.5 ns lost it at the typical corner too. The detector is therefore linear for errors up to about 2 ns either way, and the bench now checks 1.5 ns.

## Ports

| port | direction | level |
|---|---|---|
| ref | in | CMOS on vdd, 250 MHz |
| fb | in | CMOS on vclk, 250 MHz |
| up, upb | out | CMOS on vclk, complementary |
| dn, dnb | out | CMOS on vclk, complementary |
| vclk, vss | supply | 1.00 V, ground |

## Results

Schematic, bench pfd_timing: ref and fb from 100 ohm sources with 30 ps edges, vclk 0.95 V from a source, each output loaded with a copy of the pump's first gate (1 um NMOS, 1.5 um PMOS on vdd). Times are taken at half swing.

| figure | typical | slow | fast |
|---|---|---|---|
| ref edge to Q (ps) | 519 | 640 | 407 |
| reset delay, later Q to RESET_B (ps) | 304 | 375 | 240 |
| RESET_B to Q (ps) | 493 | 614 | 389 |
| narrowest up pulse (ps) | 785 | 974 | 625 |
| narrowest dn pulse (ps) | 777 | 967 | 617 |
| dn lag behind up with aligned sources (ps) | 5.8 | 5.8 | 5.6 |
| upb against up, rising and falling (ps) | 1.5, -0.9 | -3.6, -0.4 | 4.1, -0.8 |
| dnb against dn, rising and falling (ps) | 0.8, -1.6 | -4.2, -1.4 | 3.4, -1.5 |
| up and dn widths, fb 1.5 ns late (ps) | 2291, 747 | 2488, 931 | 2128, 595 |
| up and dn widths, fb 1.5 ns early (ps) | 742, 2267 | 923, 2461 | 592, 2107 |

The 5.8 ps lag of dn comes from the steeper 30 ps edge of the larger ref swing and depends on how the reference is driven, so it is not trimmed out.

The wire loads in the cell cover its own routing only. The routes from the ref pin, from the divider and to the pump are counted in the macro netlist, and the pump bench adds the same estimates.

The table above was measured with vclk at 0.95 V and each output loaded with a copy of the pump's former
input inverter. The rail is now 1.00 V and the pump's switches load the outputs directly; pfd_timing has
not been rerun with that load, which stands on the pending list.
