# Clock-rail regulator (vreg)

vreg makes vclk, 1.00 V, for div6_tspc and pfd from vref (0.60 V, vss-referenced). A PMOS pass device (1200 um / 0.5 um in 120 fingers) sits between vdd and vclk and carries the load of about 0.3 mA in weak inversion. Its gate pg is tied to vdd by 18.8 pF of cap_cmim (CG) and driven by a five-transistor error amplifier, an NMOS pair (8 um / 4 um) with a PMOS mirror (16 um / 2 um). Above the loop bandwidth pg follows vdd, so the pass device acts as a current source and a vdd ripple reaches vclk only through its output resistance, against the 83 pF of cap_cmim on vclk (CDEC).

The feedback divider is made of five equal rppd units (0.5 um / 577 um, about 293 kohm each). Three in parallel form RTOP (98 kohm) and two in parallel form RBOT (147 kohm), so fb is 0.6 of vclk and vclk is 5/3 of vref. Because every unit is the same, the ratio holds over process and temperature. The divider draws 4 uA. CFF (4.8 pF) across RTOP adds phase lead near crossover and slows the start-up ramp.

## Bias

The amplifier's tail follows the load. MSEN is a 1/200 replica of the pass device with its gate on pg, and its current is mirrored by MBD (two units) into the tail MTL (one unit), so the tail is about 1/400 of the pass current (about 1 uA at the running load). The gate pole and the output pole then move together with the load, and the phase margin stays above 80 degrees from the clock stages at rest up to 1 mA more than the running load.

Two small PMOS take their current from en rather than from vdd. MMIN (0.5 um / 8 um, gate on vref) sets a floor of about 0.1 uA. MBST (1 um / 1.5 um, gate on vclk) adds a few uA while vclk is below about 0.8 V, which shortens the start-up, and turns off as vclk settles.

## Enable

When en is low, MMIN and MBST have no supply, so the bias stops. MOFF pulls pg to vdd and MDIS, whose gate is on pg and whose source is on en, empties vclk into en. Nothing then draws current from vdd beyond leakage. With en high, MDIS is off because pg sits below vclk. en must be driven by a CMOS gate on vdd, because it supplies MMIN and MBST.

The loop needs a load. With only its divider on vclk the tail falls to about 0.05 uA, the phase margin drops to about 20 degrees, and at 125 C the pass device leaks more than the divider draws (see vreg-no-load). div6_tspc and pfd always draw more than that while vclk is up.

## Ports

| port | direction | level |
|---|---|---|
| en | in | CMOS on vdd, high enables |
| vref | in | 0.60 V from the bias block |
| vclk | out | 1.00 V, load div6_tspc and pfd (about 0.3 mA) |
| vdd, vss | supply | 1.2 V +-5 %, ground |

## Devices and area

The cell contains 12 transistors and 2 rppd instances (five units).

| part | value | area at 1.5 fF/um2 |
|---|---|---|
| vclk decoupling CDEC, 22 x (50 x 50 um) | 83 pF | 55000 um2 |
| gate capacitor CG, 5 x (50 x 50 um) | 18.8 pF | 12500 um2 |
| feedback capacitor CFF, 2 x (40 x 40 um) | 4.8 pF | 3200 um2 |

## Results

Schematic, bench vreg_char. The load is div6_tspc clocked at 1.5 GHz from a CML-like source (0.35 V pp per side below vdd, through 1 kohm) and the pfd with ref at 250 MHz from a 100 ohm source, its outputs into copies of the pump's first gates. The operating point and the small-signal runs hold the counter in reset and add a conductance (4.26 kohm) for the current that the running stages draw beyond their static current. vref is an exact 0.60 V source.

| figure | typical | slow | fast |
|---|---|---|---|
| vclk, operating point at the running load (V) | 0.998 | 0.997 | 0.999 |
| vclk, mean with the clock stages running (V) | 0.997 (a) | 0.999 | no result |
| load current, clock stages running (mA) | 0.317 (a) | 0.311 | no result |
| vdd minus vclk (mV) | 202 | 143 | 261 |
| pass device Vsd minus Vdsat (mV) | 82 | -10 | 163 |
| amplifier tail (uA) | 1.04 | 0.99 | 1.29 |
| rejection at 10 MHz, transient, clock stages running (dB) | 25.8 (a) | 23.6 | no result |
| rejection at 10 MHz, .ac, running load (dB) | 26.7 | 24.4 | 24.0 |
| worst rejection, 1 kHz to 1 GHz, .ac (dB) | 12.9 | 10.0 | 12.7 |
| vclk peak to peak, ripple and clock stages (mV) | 3.2 (a) | 3.2 | no result |
| loop gain at DC, running load (dB) | 46.5 | 43.3 | 48.1 |
| unity-gain frequency, running, at rest, 1 mA more (MHz) | 0.42, 0.08, 1.32 | 0.19, 0.04, 0.19 | 0.76, 0.21, no result |
| phase margin, running, at rest, 1 mA more (deg) | 90, 91, 81 | 95, 91, 95 | 84, 92, no result |
| line regulation, 1.14 to 1.26 V (mV/V) | 4.1 | 5.9 | no result |
| load regulation, 1 mA more (mV/mA) | 1.5 | 2.0 | no result |
| start-up from en, running load and at rest (us) | 4.0, 9.2 | 6.0, 10.3 (b) | 2.7, 4.5 |
| start-up overshoot (mV) | 0 | 0 | 0 |
| vclk with en low (mV) | 0.004 | 0.25 | 0.002 |
| vdd current with en low (uA) | 0.016 | 0.28 | 0.014 |

Every figure comes from the schematic. Each column is one run of vreg_char at that corner. The typical line regulation failed in that run through a fault of the bench's own, fixed since, and is taken from vreg_quick (the same bench with a 30 ns ripple run) at typical. At the fast corner the ripple run, the dropout, line and load-regulation sweeps and the 1 mA loop case did not converge (see vreg-bench-convergence), so those entries have no result.

(a) With the present div6_tspc netlist the operating point of the ripple run does not converge at typical or fast. These figures come from the same bench run with the previous div6_tspc netlist, which gave 0.2 dB less .ac rejection than the present one.

(b) At rest the slow corner was still 10 mV short of its final value at the end of the 12 us run, so vreg_char reports it as a failure.

The transient rejection is the ratio of the 10 MHz components of vdd and vclk over three ripple periods (200 to 500 ns, and 400 to 700 ns for the typical figure), fitted together with an offset and a ramp, while both clock stages run. The small-signal figure comes from an .ac run at the running load. The loop gain is measured without breaking the loop, as T = v(fb)/(v(vref) - v(fb)) with the AC drive on vref, which holds because the amplifier sees only the difference of its inputs. Start-up runs from en to the last time vclk is outside 1 % of its final value, with the clocks stopped. Line regulation is taken between 1.14 and 1.26 V and load regulation for 1 mA more than the running load.

vclk is 5/3 of vref, so it carries the bias block's vref error. The bias notes give vref between 0.594 and 0.614 V at the three corners, which moves vclk by -1.0 to +2.3 %.
