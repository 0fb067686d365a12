# Quadrature monitor (qmon)

qmon turns the quadrature error of the four buffered phases into a trip code of a 7-bit resistor ladder, which the logic finds by searching on cmp_out. It is placed in the macro with en low during the lock run, so we keep it small. This second cut has 36 transistors, 8 rppd and 2 cap_cmim, against 60, 20 and 2 in the first cut.

## Detector

The phases drive two passive mixers directly. Each switch is an NMOS and a PMOS in parallel, with the true phase on the NMOS gate and the complementary phase on the PMOS gate, so it conducts for the half period in which that phase is high.

- Mixer X passes q_p while i_p is high and q_n while i_n is high. Its mean level follows the time from the rising edge of Q to the rising edge of I-bar, and from Q-bar to I.
- Mixer Y passes i_n while q_p is high and i_p while q_n is high. Its mean level follows I-bar to Q-bar and I to Q.

The switches are long and narrow (NMOS 0.15/0.4 um, PMOS 0.5/0.3 um). Their on-resistance (some 20 kohm, judged from the ripple) works against 150 fF of cap_cmim on each mixer output (mx, my), so the mixer is its own filter and needs no resistor. The ripple on mx is 7 mV peak to peak at typical. Every phase drives one NMOS gate, one PMOS gate and one switch channel, so the four inputs carry the same load.

When Q lags, Y rises and X falls by the same amount. The switch conductance is not the same for the high and the low level, so the zero-skew level is 0.546 V at typical rather than vdd/2, and each output moves by about 17 mV per degree. Both mixers see the same distortion, so the two levels are equal at zero skew.

## Chop select and reading

One PMOS (MSX) passes mx to the comparator input vdet while chop is low, and one NMOS (MSY) passes my while chop is high. MSX sits in its own n-well tied to mx, because with its body on vdd it does not conduct at mid-rail. The other comparator input is the ladder output vlad.

The logic finds the trip code T0 with chop low and T1 with chop high. The reading is (T0 - T1)/2 codes and is positive when Q lags, that is when I to Q is longer than 90 degrees. Both chop states use the same comparator input, the same ladder and the same comparator, so their offsets cancel in the reading. The select switches carry no DC current, so they add no offset once vdet has settled. The mixers sit ahead of the select, so their own mismatch is not removed.

## Ladder

vlad comes from a series string between vdd and the footer node kfoot. A 72 kohm rppd (96 units of 750 ohm) is placed on top, and below it seven segments of 64, 32, 16, 8, 4, 2 and 1 units, each shorted by an NMOS switch while its dac bit is high. With Rs = (127 - code) units,

vlad = vdd * Rs / (RT + Rs)

so vlad falls as the code rises and scales with vdd. Every switch has an on-resistance of a twentieth or less of its own segment, so it mostly adds an offset, which the chop removes. The two top switches are wider than that rule because they see the weakest gate drive.

Because the string changes the total resistance, the steps are not equal. They grow from about 2.2 mV at code 0 to about 12 mV near code 127, and are 3.4 mV near the zero-skew trip at typical. This is what we gave up to fit the ladder in 7 segments and one fixed resistor (a linear 7-bit ladder needs at least two fixed resistors or two resistors a bit). The law is monotonic at every corner, so the null that the trim search looks for is not affected, but a reading in degrees must use the law above or a calibration.

DC sweep of all 128 codes on the schematic (scratch deck, clk high, phases static):

| corner | vlad at code 0 | vlad at code 47 | vlad at code 127 | smallest step |
|---|---|---|---|---|
| typical | 0.684 V | 0.552 V | 0.035 V | 2.2 mV |
| slow | 0.649 V | 0.526 V | 0.041 V | 2.0 mV |
| fast | 0.718 V | 0.579 V | 0.035 V | 2.2 mV |

The largest excess step is at code 31 to 32, about 2 mV above its neighbours.

## Comparator

A StrongARM latch with PMOS inputs (vlad on side a, vdet on side b) decides on the falling edge of clk. Its NMOS devices and reset devices return to kfoot, which one NMOS footer (MKF, gate on en) connects to vss. A NOR latch holds the result on cmp_out until the next decision. cmp_out is high when vlad is below vdet, which means the code is above the trip point.

Timing for the logic:

- The bench reads cmp_out just before the rising edge of clk, 2 ns after the decision, as the logic samples it.
- A new code, a chop change or the rise of en needs 6 ns before the decision that uses it, so the bench holds each code for two reference periods.

## Disabled state

With en low, MKF opens the only path from the ladder and the comparator to vss, and a small PMOS (MKU) holds kfoot at vdd. The ladder, oa and ob then sit at vdd, the comparator tail has nowhere to send current, and the NOR latch drives cmp_out low. The mixers keep running from the phases, so mx and my stay charged and the detector needs no settling when en rises.

## Ports

| port | direction | level |
|---|---|---|
| i_p, q_p, i_n, q_n | in | buffered phases, CMOS on vdd, 6 GHz |
| dac6 to dac0 | in | ladder code, static CMOS on vdd |
| chop | in | static CMOS on vdd, low selects X, high selects Y |
| en | in | static CMOS on vdd, high enables |
| clk | in | ref, 250 MHz CMOS on vdd |
| cmp_out | out | CMOS on vdd, high when the code is above the trip point, low while en is low |
| vdd, vss | supply | 1.2 V +-5 %, ground |

## Sizes

| devices | size | reason |
|---|---|---|
| mixer switches | NMOS 0.15/0.4 um, PMOS 0.5/0.3 um | some 20 kohm against the filter cap, input load below the first cut |
| filter | cap_cmim 150 fF on mx and on my | 7 mV ripple at 12 GHz |
| select | PMOS 1 um (n-well on mx), NMOS 1 um | only the comparator gate to charge |
| ladder | rppd 72 kohm and 1 to 64 units of 750 ohm | vlad settles with about 1 ns |
| ladder switches | 16, 8, 4, 2, 1.2 um for 1 to 16 units, 1.2 and 2 um for 32 and 64 | on-resistance near a twentieth of the segment |
| footer and pull-up | NMOS 8 um, PMOS 0.5 um | decision current moves kfoot by about 10 mV |
| StrongARM | inputs 1.5/0.2 um, tail 2 um, cross 1 um, resets 0.5 um | low kickback |
| NOR latch | PMOS 1 um, NMOS 0.5 um | holds the decision for a clk cycle |

Wire loads assume 20 um on each phase input and on cmp_out, 25 um on clk and 7 to 10 um on the internal fast nodes, at 0.15 fF/um.

## Results

Schematic, bench qmon_char. Three copies of the cell see skews of +2, 0 and -2 degrees on Q (1 degree is 0.463 ps). Each phase comes from two sg13g2_inv_16 on vdd, driven by 30 ps edges through 100 ohm, into 150 fF. clk comes from sg13g2_buf_4 and the control pins through 100 ohm. en rises at 25 ns, and a seven-step search over all 128 codes finds each trip code.

| figure | typical | slow | fast |
|---|---|---|---|
| trip code, chop low, +2 / 0 / -2 degrees | 52.5 / 44.5 / 35.5 | 56.5 / 48.5 / 40.5 | 45.5 / 37.5 / 30.5 |
| trip code, chop high, +2 / 0 / -2 degrees | 32.5 / 44.5 / 55.5 | 36.5 / 50.5 / 62.5 | 26.5 / 36.5 / 46.5 |
| reading, +2 / 0 / -2 degrees (codes) | 10 / 0 / -10 | 10 / -1 / -11 | 9.5 / 0.5 / -8 |
| codes per degree, chop low / chop high | 4.25 / 5.75 | 4 / 6.5 | 3.75 / 5 |
| sign errors | 0 | 0 | 0 |
| supply current with en high (uA) | 15.6 | 13.7 | 17.6 |
| static current with en low (nA) | 0.76 | 3.46 | 4.07 |
| mean current with en low, one ref period (nA) | 8.2 | 23.0 | 0.7 |
| cmp_out with en low (mV, highest) | 0.8 | 0.7 | 1.1 |

The trip codes move by similar amounts in opposite directions with chop, and the zero-skew reading is within one code of zero at every corner.

The off currents are taken from 21 ns to 25 ns. Before that, the filter and comparator nodes are still settling from the operating point, and their charging current is about 350 nA at 5 ns (typical).

Scratch runs on the same netlist at typical, with the same drivers and one copy of the cell, give:

| check | result |
|---|---|
| input load, charge per cycle over twice the swing | 5.69 to 5.70 fF on each input (first cut 6.48 to 6.55 fF in the same deck) |
| mx / my at +10.8 degrees | 0.390 / 0.716 V |
| mx / my at -10.8 degrees | 0.714 / 0.393 V |

The input load includes the 3 fF wire estimate. At the ends of the trim range one chop state runs past code 0 of the ladder (0.684 V at typical) while the other still finds a trip code, so the reading keeps its sign but loses its scale. The full search was not run at these skews.

## Open points

- The chop-low slope is lower than the chop-high slope at typical (4.25 against 5.75 codes per degree). Part of it is the ladder law, and part is that vdet sits 3.5 mV below mx through the PMOS select. The sign is not affected, but the monitor bench should check how much of it reaches the reading.
- The codes per degree depend on the corner and on the swing and edges of the phases, so a reading in degrees needs a calibration. The null does not.
- The reading is the mean of the p and n errors, and the monitor bench must compare against the same definition.
- The mixer switches are outside the chop. The mismatch run must show how much of their mismatch remains.
- The duty-cycle sensitivity of the first cut was not measured again on this cut.
- qmon_char runs three copies of the cell for 138 ns and takes about 8 minutes a corner.
