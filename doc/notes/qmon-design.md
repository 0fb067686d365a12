# Quadrature monitor (qmon)

qmon turns the quadrature error of the four buffered phases into trip codes of a 7-bit current DAC, which the logic finds by successive approximation on cmp_out. This third cut steers currents: a tail current commutated by I and Q sets the detector's output, unit currents from the same mirror set the DAC, and a calibration current of one tail unit adds a known angle. It replaces the passive mixers and the resistor ladder of the second cut (note: qmon passive mixer gain). It has 99 transistors, 19 rppd and 17 cap_cmim.

## Detector

Two commutators share the outputs dp and dn. In the first, a pair driven by I splits an 80 uA tail between two branches, and in each branch a pair driven by Q sends the current to dp or dn. The second has Q on the lower pair and I on the upper pairs. The current reaches dp while I and Q differ, so with hard-switched phases the mean of dp - dn is I_det (theta/90 - 1) for theta from 0 to 180 degrees, and e/90 of I_det at 90 + e. A single commutator read 55 to 80 degrees of offset in scratch decks of the stacks, because its two levels switch at different instants. The two commutators have the levels in opposite roles, so these offsets cancel, to under 0.1 degree at zero skew in qmon_char without mismatch. The cancellation rests on the matching of the two commutators, and the chop does not remove what is left.

Every pair takes its gates through a coupling capacitor, 3 fF from the phase into a lower gate and 5 fF into the two upper gates that it drives, with 50 kohm of rppd to a bias. The lower gates sit on vb and the upper on vh, two taps of an rppd string (0.67 and 0.92 of vdd, 10 uA). The level shift holds the lower pair's common node between 0.21 V (slow) and 0.33 V (fast) with under 20 mV of ripple, above the tail's saturation voltage while the phases cross, which a stack of switches driven straight from the phases could not do (scratch transient of the netlisted cell at +2 degrees, not kept). The upper gates reach 1.35 V at the fast corner, 0.09 V above vdd, with at most 0.9 V across any oxide. Each phase drives one lower and one upper coupling capacitor, so the four inputs carry equal loads.

The buffered phases are not hard-switched, so the detector's slope is G times I_det/90 with G between 0.70 and 1.13 over the corners, and the calibration does not give the gain exactly (note: qmon commutator gain).

## Calibration, chop and DAC

- Calibration: one tail unit (10 uA, I_det/16) is steered into dp while cal is high and into vdd while it is low. dp is the output that rises with positive e, so the unit reads as CAL = 90 x I_cal/I_det = 90/16 = 5.625 degrees added to e, ahead of the chop. The basis is the unit count: the calibration unit is one of the 17 equal units on the mirror gate, and each commutator's tail is eight of them. The calibration unit's drain sits near 0.5 V and the tails' near 0.25 V, so their output conductance puts the ratio a little off 1/16, and the ratio was not measured on its own.
- Chop: four NMOS switches between dp, dn and the loads lx, ly swap the detector's sign against the DAC, the loads and the comparator.
- DAC: bit k steers 2^k units of 0.27 uA into ly while it is high and into lx while it is low, and one more unit flows into lx, so code 64 is zero offset. A code is about 0.4 degree at typical (2.5 codes a degree).

With R = (T0 - T1)/2 at cal low and Rcal at cal high, the logic reads e = CAL x R / (Rcal - R).

## Loads, filter and comparator

Each load is 6.3 kohm of rppd from vdd with 10 fF, followed by 10 kohm and 15 fF. A preamplifier (NMOS pair, 40 uA, 10 kohm loads with 10 fF) isolates the filter from the comparator's kick and is the third pole. The comparator is a StrongARM with NMOS inputs for the preamplifier's 1 V common mode, clocked by the NOR of clk and en_b, so it evaluates while clk is low and decides on the falling edge. oa and ob each drive one inverter, and a NOR latch holds the result on cmp_out (note: qmon comparator offset). cmp_out is high when the code is above the trip point.

## Disabled state

With en low, an NMOS switch opens the ibias path and another holds the mirror gate tg at vss, so every tail, DAC unit and the preamplifier are off. A switch at the foot of the bias string opens, the comparator's clock is held low, and the latch clears cmp_out. The coupling capacitors still follow the phases, and the bias string then carries their AC current to vdd.

## Ports

| port | direction | level |
|---|---|---|
| i_p, q_p, i_n, q_n | in | buffered phases, CMOS on vdd, 6 GHz |
| dac6 to dac0 | in | DAC code, static CMOS on vdd, 64 is zero offset |
| chop | in | static CMOS on vdd, high swaps the detector's sign |
| cal | in | static CMOS on vdd, high adds CAL = 5.625 degrees to e |
| en | in | static CMOS on vdd, high enables |
| clk | in | ref, 250 MHz CMOS on vdd, decision on the falling edge |
| ibias | in | 50 uA sourced from vdd into the cell (bias cell's ib_mon) |
| cmp_out | out | CMOS on vdd, high when the code is above the trip point, low while en is low |
| vdd, vss | supply | 1.2 V +-5 %, ground |

## Sizes

| devices | size | reason |
|---|---|---|
| mirror diode, tail and calibration units | NMOS 4/1 um, 5, 8 a commutator and 1 | 10 uA a unit, so CAL = 90/16 degree |
| lower pairs | NMOS 4/0.13 um | 80 uA with the tail in saturation |
| upper pairs | NMOS 2/0.13 um | triode at the load level |
| coupling | cap_cmim 3 fF (lower) and 5 fF (upper), rppd 50 kohm | gate swing and bias |
| bias string | rppd 10, 30 and 80 kohm | vh = 0.92 vdd, vb = 0.67 vdd |
| chop switches | NMOS 4/0.13 um | 20 mV at 80 uA |
| DAC units | NMOS 0.15/2.3 um | 0.27 uA, and little gate on the mirror (note: qmon DAC mirror load) |
| loads and filter | rppd 6.3 and 10 kohm, cap_cmim 10 and 15 fF | common mode near 0.6 V, first two poles of the ripple filter |
| preamplifier | NMOS 2/0.26 um, 40 uA, rppd 10 kohm, 10 fF | gain of two, takes the comparator's kick |
| StrongARM | inputs 1/0.13 um, tail 1 um, cross 1 um, resets 0.5 um | decision within the low half of clk |
| latch | inverters 0.5/1 um, NOR gates 0.5/1 um and 0.5/2 um | equal loads on oa and ob |

Wire loads assume 20 um on each phase input and on cmp_out, 25 um on clk and 7 um on oa and ob, at 0.15 fF/um.

## Results

Schematic, bench qmon_char. The cell is run once for each skew on Q (-6, -2, 0, +2 and +6 degrees, 1 degree being 0.463 ps), with its 50 uA from the bias cell's ib_mon. Each phase comes from two sg13g2_inv_16 on vdd, driven by 30 ps edges through 100 ohm, into 150 fF, and clk comes from sg13g2_buf_4. en rises at 9 ns. For each state of chop and cal, the bench reads the comparator's input (the preamplifier's differential output) at two adjacent codes around the trip and interpolates the trip level, and it checks the comparator's decision at both codes. The readings below use these trip levels, not codes found by the comparator.

Runs: `signoff sim signoff/kisqua.toml qmon_char --corner CORNER --samples 0 --out build/qm/sig2_CORNER` on commit 710ed11, the same cell and bench as here.

| figure | typical | slow | fast |
|---|---|---|---|
| reading at -6 / -2 / 0 / +2 / +6 degrees (degrees) | -4.94 / -1.75 / 0.02 / 1.96 / 5.35 | -3.87 / -1.40 / 0.00 / 1.49 / 4.17 | -4.99 / -1.80 / 0.09 / 2.26 / 5.91 |
| largest error of the reading (degrees) | 1.06 | 2.13 | 1.01 |
| Rcal - R, the calibration in codes (zero skew) | 14.1 | 16.6 | 10.1 |
| codes a degree from the calibration (zero skew) | 2.50 | 2.94 | 1.79 |
| largest centre (C - 64)/k (degrees) | 0.22 | 0.17 | 0.32 |
| settling 2 ns after a 16-code DAC step (codes) | 0.04 | 1.13 | 0.14 |
| settling 2 ns after a chop change (codes) | 1.27 | 1.60 | 0.83 |
| settling 8 ns after a cal change (codes) | 0.04 | 0.10 | 0.05 |
| settling 8 ns after en rises (codes) | 1.75 | 4.30 | 1.23 |
| ripple at the decision, peak to peak (codes) | 0.29 | 0.22 | 0.58 |
| comparator decisions against the interpolated trip, more than a quarter code away | 0 wrong | 4 wrong | 2 wrong |
| supply current with en high (uA) | 249 | 219 | 295 |
| static current with en low (nA) | 38 | 439 | 7 |
| mean current with en low, phases running (nA) | 563 | 8 | 568 |
| cmp_out with en low (mV, highest) | 0.4 | 0.3 | 0.5 |
| input load on i_p (fF) | 9.9 | 9.6 | 9.4 |
| CPU of the run, user time of signoff sim (s) | 705 | 685 | 671 |

The supply current does not include the 50 uA of ibias, which the bias cell draws from vdd.

Against the targets:

- The reading misses 0.3 degree at every corner, by up to 2.1 degrees at slow, because G is not 1. The zero-skew reading and the centre are within 0.32 degree.
- The -6 degree readings with cal high sit near code 64, where the DAC's top bit changes, and their error is larger than the +6 degree error at typical and fast. Whether the bench's interpolation across that step adds to it was not checked.
- The DAC step settles within a quarter code in 2 ns at typical and fast, but not at slow (1.13 codes). The chop does not settle within 2 ns at any corner (0.83 to 1.60 codes). A chop change is a step of 2k(e + cal x CAL) codes, about 25 codes at 6 degrees. The bench measures the error at 2 ns against the level at 8 ns and resolves nothing in between, so the logic should skip at least the first decision after a chop change, and the settling time to a quarter code is not known. en needs more than 8 ns at every corner. The phase step of a trim change was not run.
- The ripple at the decision is 0.58 code at the fast corner, above half a code, and 0.22 to 0.29 code elsewhere.
- The input load is 9.4 to 9.9 fF, above the 5.7 fF of the second cut, because each phase drives two coupling capacitors.
- The slow corner's static current with en low, 0.44 uA, is leakage of the tails and DAC units at 125 C.

The crossing slow_cold_1p14V_m40C (`signoff sim signoff/crossings/kisqua.toml qmon_char --corner slow_cold_1p14V_m40C --samples 0 --out build/qm/sig_sc`, 610 s of CPU) reads -4.52 / -1.58 / -0.03 / 1.61 / 4.55 degrees at the five skews, a largest error of 1.48 degrees, a centre within 0.14 degree, 150 uA with en high, and no wrong decision. The second cut's 1.8 degrees of offset at zero skew there is gone.

The mismatch run at typical (`signoff sim signoff/kisqua.toml qmon_char --corner typ_1p20V_27C --samples 6 -j 2 --out build/qm/sig_mm`, 3873 s of CPU for the six samples) gives:

| sample | reading at -6 / -2 / 0 / +2 / +6 degrees | largest error (deg) | centre at zero skew (deg) | codes a degree | wrong decisions |
|---|---|---|---|---|---|
| 1 | -3.46 / -0.44 / 2.08 / 3.74 / 6.96 | 2.54 | -0.50 | 2.38 | 9 |
| 2 | -4.12 / -0.96 / 0.98 / 2.60 / 5.88 | 1.88 | -0.91 | 2.39 | 12 |
| 3 | -6.63 / -3.52 / -1.65 / 0.02 / 3.04 | 2.96 | -1.06 | 2.22 | 15 |
| 4 | -5.49 / -2.13 / -0.34 / 1.69 / 5.03 | 0.97 | 0.52 | 2.61 | 15 |
| 5 | -5.59 / -2.04 / -0.27 / 1.33 / 5.15 | 0.85 | 2.99 | 2.43 | 16 |
| 6 | -4.62 / -1.13 / 0.47 / 2.50 / 5.93 | 1.38 | 1.44 | 2.53 | 17 |

The zero-skew reading moves by -1.65 to +2.08 degrees and the centre by -1.06 to +2.99 degrees, against 0.5 degree for the centre (note: qmon mismatch offset). The centre here leaves out the StrongARM's own offset, and the wrong decisions show that this offset is worth more than a quarter code in every sample.

## Open points

- The gain: see the commutator note. The reading in degrees cannot meet the 1-degree row of the specification at the slow corner from this calibration alone.
- The offsets under mismatch: see the mismatch note. They reach the trim result, because the trim search nulls the chopped reading.
- The comparator disagrees with the interpolated trip by more than a quarter code in a few decisions at slow and fast, where the DAC and chop have not settled 2 ns after the change.
- The macro and the tankcore bench still instantiate the second cut's ports.
