# Phase-frequency detector (pfd)

The detector is two kit flops (sg13g2_dfrbp_1) on vclk with D tied high, one clocked by ref and one by fb. A kit NAND of the two Q outputs, followed by two kit inverters, drives both RESET_B pins. RESET_B is active low, so the NAND alone has the right polarity and the inverters add the delay that keeps RESET_B low until the slower flop has cleared.

Each Q output is gated with RESET_B in a NAND of its own (ug, dg), so up and dn end when RESET_B falls. The flops themselves take another 460 ps at typical to clear, because with the clock still high the reset passes through the master latch, and the gate keeps that time out of the pulses (see pfd-reset-overlap).

Each gated signal feeds a splitter with a true and a complementary output of matched delay. One output comes through a transmission gate and one inverter, the other through two inverters. The macro wires up and upb to the pump's sink pair and dn and dnb to its source pair, because the oscillator's gain is negative, so the sizes follow the switch each output drives:

- up drives the sink switch and dnb the source switch. Both come from 6 um pull-ups, so the main switches turn on quickly and the two branches of a pair are partly off only briefly.
- upb and dn drive the dummies, from 3 um pull-ups.

The two inputs arrive at different levels and edges. ref comes from outside the macro at vdd from a kit buffer, and fb comes from div6_tspc at vclk with a rise of about 90 ps. The ref stage pulls down through a 3 um switch in series with a 0.4 um device whose gate is on vclk, so the extra 0.2 V of ref buys no lead (see pfd-input-skew). The fb stage is a plain inverter of 0.75 um NMOS and 0.9 um PMOS, which with the divider's slower edge reaches the flop in the same time as the ref path. A kit inv_1 then drives each flop's clock.

## Trim

The pull-ups of the two gating NANDs end the pulses, and their ratio sets where the loop locks. The up side has 1.9 um and the dn side 2.2 um, which centres the lock point over the tuning window at the three corners. The lock point moves by about 6 ps for 0.1 um, so these devices must be drawn as a matched pair.

## Reset and dead zone

In lock the sink and source switches are both on for 285 ps at typical (222 ps fast, 368 ps slow, bench pump). Shorter pulses lost the proportionality between width and charge, because the pump's switch nodes take about 250 ps to settle after turn-on (see pfd-reset-overlap). The net charge is linear from -20 to +20 ps with no dead zone, but its slope there is 1.2 to 1.5 times Icp (bench pump), against about 1.06 at 100 ps of error and 0.85 at 300 ps (hand runs at typical). We have not separated the cause. The gated nodes ug and dg are the slowest in the path, and their settling before RESET_B falls depends on the phase error, so they are the likely one. The loop model must take the slope near lock.

An edge that arrives while RESET_B is low is lost, so the characteristic wraps beyond about 2 ns of error either way. pfd_timing checks 1.5 ns.

## Ports

| port | direction | level |
|---|---|---|
| ref | in | CMOS on vdd, 250 MHz |
| fb | in | CMOS on vclk, 250 MHz |
| up, upb | out | CMOS on vclk, complementary, to the pump's sink switch and its dummy |
| dn, dnb | out | CMOS on vclk, complementary, to the pump's source dummy and its switch |
| vclk, vss | supply | 1.00 V, ground |

## Devices

The cell has 29 transistors and seven kit cells (two sg13g2_dfrbp_1, one sg13g2_nand2_1 and four sg13g2_inv_1), 109 transistors in all.

| device | size (W/L, um) | role |
|---|---|---|
| Mri1n, Mri1c, Mri1p | 3/0.13, 0.4/0.13, 0.9/0.13 | ref input stage with its limiter |
| Mfi1n, Mfi1p | 0.75/0.13, 0.9/0.13 | fb input stage |
| Mgu1..4, Mgd1..4 | NMOS 2/0.13; PMOS 1.9/0.13 (up), 2.2/0.13 (dn) | gating NANDs |
| Mutn, Mutp, Mu2n, Mu2p | 2, 3 (pass gate); 2, 6 | up through the pass gate |
| Mu1n, Mu1p, Mu3n, Mu3p | 1, 2; 2, 3 | upb through two inverters |
| Md1n, Md1p, Md3n, Md3p | 1.5, 3; 2, 6 | dnb through two inverters |
| Mdtn, Mdtp, Md2n, Md2p | 1.5, 2 (pass gate); 2, 3 | dn through the pass gate |

## Results

Schematic, bench pfd_timing: ref from a kit buffer through 50 ohm, fb through a copy of div6_tspc's output stage with its reset cut, both sources with 30 ps edges and aligned, vclk 1.00 V, the outputs into the pump wired as in the macro. fb therefore reaches its pin later than ref by the delay of that stage. Times are taken at half swing.

| figure | typical | slow | fast |
|---|---|---|---|
| ref pin to qu (ps) | 449 | 559 | 351 |
| input skew, fb pin to qd less ref pin to qu (ps) | 8.7 | 5.7 | 6.4 |
| reset delay, later Q to RESET_B (ps) | 260 | 325 | 209 |
| RESET_B to Q (ps) | 458 | 572 | 364 |
| up width, ref ahead by the fb stage delay (ps) | 421 | 506 | 334 |
| dnb width, fb the later input (ps) | 265 | 338 | 208 |
| overlap of up and dnb (ps) | 265 | 338 | 208 |
| upb falling after up rising (ps) | 30 | 38 | 23 |
| dnb falling after dn rising (ps) | 19 | 23 | 14 |
| up and dn widths, fb 1.5 ns late (ps) | 1937, 280 | 2030, 354 | 1847, 217 |
| up and dn widths, fb 1.5 ns early (ps) | 303, 1732 | 383, 1807 | 235, 1678 |

The results with the pump, in lock, are in cp-design.
