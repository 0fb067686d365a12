# Clock-rail regulator (vreg)

vreg makes vclk, 1.00 V, for div6_tspc and pfd from vref (0.60 V, vss-referenced). A PMOS pass device (240/0.13 um in 24 fingers) sits between vdd and vclk and runs in weak inversion at the load of about 0.3 mA. Its gate pg is the gate of a mirror whose diode, MDIO (1/12 of the pass device), also sits on vdd. The amplifier sets the diode current through MDRV, and the pass device carries twelve times that current. The loop crosses unity at 20 to 55 MHz against the 83 pF of cap_cmim on vclk (CDEC).

## Why a fast loop

When the ring starts, div6_tspc and the detector step their current from about 0.1 to 0.32 mA within 3 ns (vreg_step). The first cell held pg to vdd with 18.8 pF and moved it with a 0.5 MHz amplifier, so vclk fell by 150 mV. With a loop of transconductance G from the vclk error to the pass current, the dip is about the step over G, whatever the decoupling, so 20 mV needs G of at least 12 mS at the frequencies of the step. G is the crossover frequency times 2 pi times the decoupling, 11 to 28 mS in this cell, and it rises during a step up because MDRV's current grows exponentially with ao.

We ruled out three other ways:

- A shunt device that absorbs the step would have to carry the whole step, 0.25 mA, at all times.
- An NMOS follower would need its gate 0.4 V above vclk, which is above vdd at the slow corner.
- A flipped voltage follower sets vclk one threshold above its own reference, so it would need a second, slow loop to hold 1.00 V at every corner, and its fast node is the high-impedance pass gate.

The pass device is short so that its gate is only 0.25 pF, and pg is held by the low impedance of MDIO, so the pole at pg sits well above the crossover. The supply rejection does not need a capacitor on pg. Because MDIO sits on vdd, pg follows vdd at every frequency and a vdd ripple changes the pass current only through the pass device's output conductance. The loop gain is still 3 to 5 at 10 MHz and removes most of the rest.

## Amplifier and driver

- The input pair (MIN1 on rs, MIN2 on fb, 40/0.5 um) is PMOS in weak inversion, with its bodies on the tail node tl. With the bodies on vdd the body effect carried the ripple into vref and fb (see vreg-pair-body). The tail MTL carries 40 uA.
- The NMOS mirror (MLD1, MLD2) has cascodes (MLC1, MLC2) with their gates on vref, which raise the DC gain about fivefold, so vclk moves by about 1 mV or less from rest to running. Their gates must not sit on fb (see vreg-start-and-enable).
- The output ao drives MDRV and carries RZ (18 kohm) and CZ (1.2 pF) to vss. Above the zero at 7 MHz the amplifier has a gain of about 8, and below it the amplifier integrates.
- MIB feeds about 30 uA into MDRV beyond the diode current, so MDRV's transconductance and the loop gain change by less than a factor of two between the clock stages at rest and running.
- The divider has three 293 kohm rppd units in parallel over two, with three and two equal cap_cmim units across them (CFF, CFB). The ratio is 0.6 at every frequency, so there is no pole-zero pair to leave a slow tail after a step.

## Bias, enable and start-up

A constant-gm cell biases the amplifier: MBN2 is eight units against the diode MBN1, and RB (8.8 kohm) sets 11 uA from nVt ln 8. The current rises with temperature, so the weak-inversion transconductances, and with them the crossover, stay within a factor of two over the corners. MBST starts the cell while vclk is below about 0.8 V.

en drives a small inverter in the cell, and enb turns on four switches while en is low: MOFFB stops the bias, MAO holds ao and CZ at vss, MSS empties the soft-start capacitor CSS, and MDIS empties vclk. MOFF holds pg at vdd and MSW takes the soft-start filter off vref. Nothing then draws current from vdd beyond leakage, and vref carries no load. en must be a CMOS level on vdd, because MBST takes its start-up current from en.

The amplifier's reference input rs sits behind RSS (147 kohm) and CSS (2 pF). With the bias block's output these make a ramp of about 0.5 us when en rises, and the loop follows it, so vclk starts without overshoot.

The loop needs a load. With only its divider on vclk, the diode current falls to about 0.3 uA, and the phase margin drops to 12 to 21 degrees (see vreg-no-load). div6_tspc always draws about 0.1 mA while vclk is up.

## Ports

| port | direction | level |
|---|---|---|
| en | in | CMOS on vdd, high enables |
| vref | in | 0.60 V from the bias block, gates only |
| vclk | out | 1.00 V, load div6_tspc and pfd (0.1 mA at rest, 0.3 mA running) |
| vdd, vss | supply | 1.2 V +-5 %, ground |

## Devices and area

The cell contains 24 transistors, 5 rppd instances (10 units of 0.5 um width) and 5 cap_cmim instances. Every transistor has fingers of at most 10 um (see vreg-wide-fingers).

| part | value | area at 1.5 fF/um2 |
|---|---|---|
| vclk decoupling CDEC, 22 x (50 x 50 um) | 83 pF | 55000 um2 |
| soft-start CSS, 36 x 36 um | 1.9 pF | 1300 um2 |
| divider CFF and CFB, 5 x (20 x 20 um) | 1.8 and 1.2 pF | 2000 um2 |
| integrator CZ, 28 x 28 um | 1.2 pF | 800 um2 |

## Results

Schematic, benches vreg_char and vreg_step, one run of each at each corner. Both load vclk with div6_tspc, fed at 1.5 GHz by a div2_cml at 25 uA as in div_tspc, and with the pfd, whose ref runs at 250 MHz from a 100 ohm source and whose outputs drive copies of the pump's first gates. vref comes from 0.60 V through 96 kohm with 2 pF, like the bias block's output, and en from a kit inverter on vdd.

| figure | typical | slow | fast |
|---|---|---|---|
| vclk at rest and running (V) | 0.9996, 0.9990 | 0.9996, 0.9985 | 0.9995, 0.9991 |
| load at rest and running (mA) | 0.099, 0.321 | 0.082, 0.301 | 0.120, 0.343 |
| cell's own current at rest and running (uA) | 106, 131 | 116, 142 | 103, 126 |
| vdd minus vclk (mV) | 201 | 141 | 261 |
| pass device Vsd minus Vdsat (mV) | 60 | -27 | 138 |
| rejection at 10 MHz, transient, clock stages running (dB) | 31.2 | 26.5 | 33.2 |
| vclk ripple for 20 mV pp on vdd (mV pp) | 0.55 | 0.95 | 0.44 |
| rejection at 10 MHz, .ac, running and at rest (dB) | 31.3, 36.2 | 26.5, 32.2 | 33.3, 37.2 |
| worst rejection, 1 kHz to 1 GHz, .ac, running (dB at MHz) | 26.5 at 89 | 26.1 at 63 | 25.1 at 100 |
| worst rejection, 1 kHz to 1 GHz, .ac, at rest (dB at MHz) | 30.2 at 63 | 30.8 at 50 | 28.2 at 71 |
| unity-gain frequency, running, at rest, 1 mA more (MHz) | 40, 28, 72 | 28, 20, 48 | 52, 38, 95 |
| phase margin, running, at rest, 1 mA more (deg) | 64, 59, 61 | 68, 59, 71 | 62, 58, 55 |
| loop gain at DC, running (dB) | 53.0 | 45.5 | 50.8 |
| line regulation, 1.14 to 1.26 V (mV/V) | 2.0 | 3.3 | 1.8 |
| load regulation, 1 mA more (mV/mA) | 1.6 | 2.8 | 1.3 |
| start-up from en, running load and at rest (us) | 2.6, 2.6 | 3.1, 3.1 | 2.3, 2.3 |
| start-up overshoot (mV) | 0 | 0 | 0 |
| vclk and vdd current with en low (mV, uA) | 0.005, 0.21 | 0.09, 2.4 | 0.002, 0.03 |
| unity-gain frequency and phase margin with the divider alone (MHz, deg) | 8.7, 15 | 6.0, 21 | 12, 12 |
| vclk when the ring starts, from the settled value and from before (mV) | -9.8, -10.2 | -11.3, -11.7 | -8.1, -8.3 |
| back within 1 mV after the start (ns) | 55 | 71 | 39 |
| vclk when the ring stops, from the settled value and from before (mV) | +10.3, +10.9 | +11.3, +12.4 | +8.3, +8.7 |
| back within 1 mV after the stop (ns) | 47 | 61 | 35 |
| vclk when div_rst_n falls and rises, input running (mV) | +4.2, -4.1 | +4.9, -4.9 | +3.5, -3.7 |
| back within 1 mV after div_rst_n (ns) | 35 | 52 | 28 |
| load in vreg_step at rest, in reset, running (uA) | 89, 216, 321 | 87, 198, 301 | 122, 234, 343 |

vclk holds within 10 mV of its value down to vdd = 1.00 V at every corner, where the dropout sweep ends. At the slow corner the pass device is in triode, and the loop makes up for it.

The cell's own current, 131 uA at typical with the clock stages running, is 0.16 mW from 1.2 V. With the bias block's 478 uA (bias_char) and the pump's 352 uA (cp_dc) at typical, the three blocks take 1.15 mW, which leaves 0.35 mW of the plan's 1.5 mW for the detector. Most of the cell's current goes to the amplifier's tail (39 uA), MIB (about 30 uA), the diode MDIO (about 30 uA running) and the bias (22 uA).

The transient rejection is the ratio of the 10 MHz components of vdd and vclk over three ripple periods (200 to 500 ns), fitted together with an offset and a ramp, while both clock stages run. The .ac figures use the running load as a conductance (bld) that vreg_char sets at each corner from its own ripple run. The loop gain is T = fb/(rs - fb) with an AC current into rs, the amplifier's reference input. vref must stay quiet there because it also carries the cascode gates. Start-up runs from en to the last time vclk is outside 1 % of its final value, with the clocks stopped. The cell's own current is the vdd current less the current into the load.

vreg_step starts the div2_cml's 3 GHz clock at 20 ns (the ring starting from still), holds div6_tspc in reset from 220 to 420 ns with the input running, and stops the clock at 620 ns. vclk is averaged over one reference period (4 ns). Each event is judged against the value at the end of its 200 ns window.

vclk is 5/3 of vref, so it carries the bias block's vref error. The bias notes give vref between 0.594 and 0.614 V at the three corners, which moves vclk by -1.0 to +2.3 %.
