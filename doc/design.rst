Kisqua design
=============

Kisqua is an integer-N charge-pump PLL that makes four 6.0 GHz phases from a 250 MHz reference with
N = 24. The oscillator is a ring of two LC tanks coupled through transformers, so the passives set the
frequency and the phases sit 90 degrees apart. The first build has every analog block as a transistor
schematic on IHP SG13G2 and runs the whole loop in ngspice. It locks at the typical corner with a static
phase error of 3.3 ps, and the specification's two-run substitute shows lock at slow and fast. The drawn
tank core comes later.

Loop
----

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - f_ref, N, f_out
     - 250 MHz, 24, 6.000 GHz
     - specification
   * - I_cp
     - 120 uA up and down
     - ``cp``
   * - K_vco at lock
     - -190.6 MHz/V at mid-window, -128 to -202 MHz/V over 0.3 to 0.9 V
     - ``tune``, middle band, typ_1p20V_27C, schematic
   * - R, C1, C2
     - 12 kohm, 50 pF, 0.35 pF own part (0.7 pF on vtune with the varactors)
     - ``lf``
   * - fitted at lock: Kvco, detector-pump gain, R, C1, C2 on vtune
     - -194.6 MHz/V, 1.05 x 120 uA (1.30 times that in a running pump), 11.94 kohm, 50.0 pF, 0.821 pF
     - ``model``, typ_1p20V_27C, schematic
   * - closed-loop bandwidth, peaking
     - 3.00 to 3.93 MHz, 0.50 to 0.87 dB
     - ``model``, three corners, model with parameters from the schematic
   * - tuning window
     - 0.3 V to vdd - 0.3 V
     - pump compliance at 1.14 V

The oscillator's gain is negative: the varactors' gates take vtune and their tank-side nodes sit at vbvar,
so a higher vtune adds capacitance. The macro therefore wires the detector's up output to the pump's
sinking input, so a leading reference pulls vtune down and the frequency up.

Blocks
------

Leaf cells are xschem schematics under ``xschem/``, netlisted by the Makefile into ``build/xschem/``.
The transformer, the QVCO and the macro are hand-written SPICE under ``spice/``. Each cell has a note under
``doc/notes/`` with its sizes and results.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices
   * - ``qvco_core``
     - p1i n1i p1q n1q p2i n2i p2q n2q vtune vbvar band4..band0 trim5..trim0 vdd vss
     - 88 MOS, 52 rppd, 57 cap_cmim
   * - ``qvco_feed``
     - ct1i ct1q ct2i ct2q ibias vdd vss
     - 12 MOS, 4 rppd, 4 cap_cmim
   * - ``clkbuf``
     - inp inn outp outn tapp tapn ibias vbcm vdd vss
     - 22 MOS, 18 rppd, 16 cap_cmim
   * - ``div2_cml``
     - ckp ckn outp outn ibias vdd vss
     - 13 MOS, 6 rppd, 2 cap_cmim
   * - ``div6_tspc``
     - inp inn fb rst_n vclk vss
     - 40 MOS, 2 rppd, 3 cap_cmim
   * - ``pfd``
     - ref fb up upb dn dnb vclk vss
     - 29 MOS, 2 sg13g2_dfrbp_1, 1 sg13g2_nand2_1, 4 sg13g2_inv_1
   * - ``cp``
     - up upb dn dnb out cal_hold vref ibias vdd vss
     - 42 MOS, 3 cap_cmim
   * - ``lf``
     - in vss
     - 1 rppd, 2 cap_cmim
   * - ``vreg``
     - en vref vclk vdd vss
     - 24 MOS, 5 rppd, 5 cap_cmim
   * - ``bias``
     - en ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy ib_cp ib_mon vbvar vbcm vref vdd vss
     - 50 MOS, 4 rppd, 1 rsil, 5 cap_cmim
   * - ``qmon``
     - i_p q_p i_n q_n dac6..dac0 chop cal en clk ibias cmp_out vdd vss
     - 99 MOS, 19 rppd, 17 cap_cmim

The macro ``kisqua`` has the ports ref, i_p i_n q_p q_n, fb, band4..band0, trim5..trim0, cal_hold,
div_rst_n, en, mon_en, chop, cal, dac6..dac0, cmp_out, vdd and vss. It adds estimated wire loads between
the blocks at 0.15 fF/um. qmon takes its current from the bias block's ib_mon.

Logic
-----

The logic under ``rtl/`` runs on the reference clock, except the fb counters and their synchronisers.
After reset it raises en, parks vtune with cal_hold, starts the divider and searches the band code by
successive approximation. Each step counts fb over 2048 reference cycles against a target of 2048
counts (6.000 GHz). The found code and its neighbours are counted again, and the nearest is kept. If
that count is more than the tolerance (12 counts) from 2048, cal_fail is asserted and cal_hold stays
high. Otherwise cal_hold falls, and lock is asserted once the difference between a Gray-coded fb count
and the reference count has stayed within one count for 1024 cycles. Lock clears when the difference
moves by two counts, and stays clear until a recalibration.

After the first lock the logic takes a monitor reading, runs the trim search and takes a second reading.
A reading finds the chopped trip codes of qmon's offset DAC with cal high and with cal low, one decision
a reference cycle, and gives the quadrature error in degrees as CAL x R / (Rcal - R), where cal adds a
known angle CAL (5.625 degrees by the ratio of qmon's tail currents) and R and Rcal are the two chopped
readings. It takes 41 reference cycles. The search sets the six trim bits by successive approximation,
one decision a bit at the centre code of the reading before it (two for the last two bits), and takes
20 reference cycles (80 ns). The counts, the synchronisation, the arithmetic and the tests are in the
design note on the calibration logic.

Loop model
----------

The ``model`` bench (``kisqua.model``) measures the blocks at its corner in small transistor decks of its
own: Kvco and the tank's capacitance on vtune from two runs 20 mV either side of the lock voltage in the
corner's lock band, the detector and pump's gain with div6_tspc itself driving fb, the filter from an AC
run of the lf cell, and the vdd-to-vclk transfer at 10 MHz. The supply paths are read at the ripple
frequency itself. A run of the open clock chain with 20 mV pp at 10 MHz on vdd and vtune held gives the
10 MHz tone of the tank's timing (pushing) and of each stage's delay, and runs of the detector and pump
give the pump's current into vtune with the ripple on and the pump's gain with fb's phase swung by 3 ps
at 10 MHz about the lock point. A running pump gains 1.30 to 1.36 times what single comparisons at
-10 and +10 ps give, and the loop takes the running figure. A linear phase-domain loop in ngspice then
gives the bandwidth and peaking, and the ripple jitter is the sum, with phases, of each path: pushing
through the error transfer, the lane drivers directly, the tap, the CML dividers, div6_tspc and the pump
through the loop, and the detector on vclk through vreg's transfer and the loop (note: model bench).

With the 120 uA pump the bandwidth is 3.23, 3.93 and 3.00 MHz at typical, slow and fast and the
peaking 0.68, 0.50 and 0.87 dB. The ripple jitter is 2.79, 1.96 and 3.51 ps pp (model), within 5 % of
the ``ripple`` bench on transistors, which runs the whole loop locked with the ripple on vdd and gives
2.94, 2.02 and 3.60 ps pp (note: ripple jitter of the transistor loop). At fast most of it is outside the loop,
in the lane drivers' delay on vdd and the oscillator's pushing at 10 MHz, which is 33 MHz/V there against
3.7 MHz/V at DC.

The random jitter is an estimate. ``kisqua.noise`` builds the QVCO's phase noise from its impulse
sensitivity function, read from 2 ps charge kicks at 20 phases on a primary, a secondary and a centre tap,
and from ``.noise`` of the gm devices at 24 bias points of one cycle, of the coils' loss and of the feed.
The pump's noise comes from ``.noise`` with both switches on and off, weighted by the overlap in lock, and
the edges of the dividers, the detector and the clock buffers are a kT/C estimate at their slopes. The
model bench shapes each source through its fitted loop: 0.45, 0.24 and 0.61 ps rms at typical, slow and
fast. The QVCO's share, up to 0.59 ps at fast, comes from the feed's shared mirror noise and is over the
plan's 0.10 ps (note: noise budget).

The logic bench closes the loop around ``kisqua_ctrl`` (Icarus in d_cosim) with a phase-domain Verilog-A
oscillator and divider chain (``model/qvco.va``), the detector, pump and filter models and a qmon model,
as the note on the oscillator model describes. It runs at typical only, on the band table of the tune
bench at typical.

Where the build departs from the plan
-------------------------------------

- The CML-to-CMOS stage and the drivers of both clock buffers run from vdd, not from vclk, because the
  kit's inverters cannot drive 150 fF at 6 GHz from 0.95 V (note: clkbuf drive limit). The drivers'
  supply sensitivity therefore enters the ripple budget without the regulator's rejection.
- vclk is 1.00 V and feeds only div6_tspc and the detector. At 0.95 V the divide-by-6 was marginal at the
  slow corner (note: div TSPC slow corner).
- The pump runs at 120 uA, not 200 uA. Kvco at lock and the running pump's gain are both above the plan,
  and at 200 uA the loop was 4.4 to 5.8 MHz wide and passed the fb path's 10 MHz delay modulation to
  the output (notes: loop bandwidth, ripple jitter of the transistor loop).
- vbcm, the buffers' input bias, is 1.00 V, because the CML input pair's tail needs the headroom at the
  slow corner (note: clkbuf input bias).
- The second div2_cml runs from 25 uA, half the other bias currents.
- The Q buffer's divider tap is loaded by a pair of MIM capacitors equal to the divider's input instead of
  a dummy div2_cml, which saves 1.66 mW (note: clkbuf design). The bias block's ib_dummy pin is left
  unloaded in the macro.
- Each clock buffer has four stages (CML, a class-A predriver, the CML-to-CMOS stage and the driver), and
  the divider tap hangs off the drivers' outputs through 30 fF rather than off the CML loads.
- vbvar comes from a flipped voltage follower around the varactor replica rather than a plain follower,
  so that the tank's start does not pull it (note: qvco settling vbvar).
- The detector's up and down pulses end when its reset falls, so they overlap by 221 to 365 ps rather
  than the plan's 150 ps (note: pfd lock offset).
- vreg's pass device is steered by a fast loop through a diode on vdd instead of a slow amplifier with a
  large gate capacitor, for the divider's load step (note: vreg load step).
- The pump has a vref input for cal_hold, and the monitor takes the reference as its comparator clock.
- qmon is a current-commutating detector with a current DAC and a calibration current from the bias
  block's ib_mon, not a rising-edge phase detector with a resistor ladder, so that its reading has a gain
  that the product measures (note: qmon design). The macro gains the cal pin for it.
- ``coil_mismatch`` acts on the secondary of transformer I, where 1 % moves the quadrature by 3.0
  degrees at typical against 0.7 degree on a primary (``qvco_trim``, schematic; second review, case S2).

Loop bench
----------

``benches/loop.sp`` runs the whole macro with 150 fF on every phase, the reference from a kit buffer
(sg13g2_buf_4) on its own supply through 50 ohm, and every control through 1 kohm. The band code is
preset per corner (12 at typical, 7 slow, 18 fast) so that lock falls near mid-window, and trim is 32.
Each lock-voltage run holds vtune through 10 ohm with the divider in reset and the reference still,
and reads the frequency over 54 cycles from 10 to 19 ns. Two runs 20 mV either side of the corner's
preset lock voltage give the lock voltage by interpolation; where it falls outside their bracket, up to
two more runs close on it. The bench stops if vtune moved by more than 1 mV in any of these runs or if
the lock voltage stays more than 1 mV outside the last bracket. The start run then sets vtune and C1
10 mV on the slow side of lock, lets the ring run 36 ns, releases the divider and times its first fb
edge and the reference buffer's delay. The closed-loop run places the first reference edge so that it
reaches the detector 100 ps before that fb edge, and runs 320 ns with trap integration and a 3.333 ps
step (50 steps a 6 GHz cycle). With the 120 uA pump the loop at typical locks with a static phase
error of 3.31 ps, a phase-error span of 2.28 ps and a vtune span of 1.21 mV over the last 20 cycles, so
at 320 ns it is still closing the slow tail of its filter zero, within the lock rule's 2 mV. The
detector's flip-flops start cleared. ``kisqua.loop`` judges the
record by the lock rule and prints locked, static_phase_error_ps and power_mw.

The whole transistor loop runs only at typical, because it takes about 25 minutes of CPU. At the slow and
fast corners the ``loop`` command bench (``kisqua.loop_bench``) runs the specification's two-run
substitute (note: loop two-run substitute). A fit run of the macro holds vtune 20 mV either side of the
preset and gives the oscillator's frequency against vtune, the divider chain's delay and the first fb
edge. Ten reference cycles of the whole macro then start in lock, with vtune and C1 at the measured lock
voltage and the reference placed about 30 ps from the first fb edge, and must show 24 VCO cycles in every
reference cycle and a correction of the right sign in both vtune and the filter's charge. The settling
run closes the loop around the phase-domain oscillator (``model/qvco.va``) fitted with those figures and a
delay line for the dividers, with the detector, pump, filter, bias and vreg as transistors, and is judged
by the lock rule from the same start as the whole loop. locked is 1 only when both runs pass. The static
phase error at slow and fast comes from the settling run and the power from the ten cycles.

CPU
---

A PSP transistor costs about 9 us and an rppd resistor (its OSDI model) about 5.4 us a Newton iteration
here. A scratch run of the present macro for 3 ns at typical took 3.75 Newton iterations a time step
and 9.4 s of CPU per simulated ns, 80 % of it in loading the devices; KLU in place of the default
solver made no difference. The plan counted 2.7 s per ns for a 300-transistor loop (note: loop CPU).

The table gives the runs of CI's ``signoff run`` of commit 18b9888 on a clean clone (``.ci/run``,
schematic). Its minutes are each run's wall time from its deck or command to the end of its log, as
``.ci/run`` prints them; ``signoff run`` runs at most eight tools at a time on the eight cores, one
thread a run, so a run's wall time stands for its CPU time. Simulated ns are read from the decks. The
plan column is the budget of the architecture (section CPU), about 715 CPU-minutes against 720 for 90
minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - simulated ns a run
     - CPU minutes a run
     - minutes in all
     - plan, in all

   * - ``loop`` at typical, the whole transistor loop
     - 1
     - 405 (two 20 ns lock-voltage runs, a 45 ns start run, 320 ns closed)
     - 25.1
     - 25.1
     - 45

   * - ``loop`` at slow and fast, the two-run substitute
     - 2
     - about 20 fit, 45 ten cycles (transistors), 350 settling (model oscillator)
     - 8.2, 9.4
     - 17.6
     - 24

   * - ``tankcore``, reading and trim search, corners and mismatch run
     - 18
     - 265
     - 8.1 to 11.0
     - 164.0
     - 180

   * - ``monitor``, two readings at two trim codes, corners and mismatch run
     - 9
     - 355
     - 10.7 to 12.1
     - 105.7
     - 54

   * - ``model``, block fits, 10 MHz ripple runs, linear loop, noise estimate
     - 3
     - fits of 5 ns, a 160 ns clock-chain run with the ripple, two pump runs of over 100 ns with the
       ripple and with fb's phase swung, AC and noise
     - 11.3 to 12.3 (``signoff sim`` here)
     - 35.6
     - 30

   * - ``ripple``, the whole transistor loop locked with the ripple
     - 3
     - 545 (a 45 ns start run, 500 ns closed)
     - 34 to 39 (``signoff sim`` here, four runs sharing the cores)
     - 110
     - within the loop's

   * - ``tune``
     - 3
     - 241 (67 points of 3.6 ns)
     - 7.8 to 9.0
     - 25.3
     - 60 with ``cm``

   * - ``cm``
     - 3
     - 220
     - 4.2 to 5.2
     - 14.3
     -

   * - ``phases``, corners and mismatch run
     - 15
     - 38
     - 1.0 to 1.3
     - 17.2
     - 60

   * - ``push``
     - 3
     - 95
     - 2.7 to 3.4
     - 9.4
     - 108 with the five below

   * - ``pump``
     - 3
     - 387
     - 1.5
     - 4.5
     -

   * - ``div_tspc``
     - 3
     - about 140
     - 2.4 to 2.5
     - 7.4
     -

   * - ``vreg_char``
     - 3
     - 500, then DC, AC and an 8 us run at 1 ns steps
     - 4.4 to 4.5
     - 13.4
     -

   * - ``vreg_step``
     - 3
     - 820
     - 6.2 to 6.4
     - 18.9
     -

   * - ``qvco_settle``
     - 3
     - 60
     - 1.1 to 1.2
     - 3.5
     -

   * - ``logic``, reset test and three model cases
     - 1
     - 123, 82 and 122 us of the model (110 s of CPU)
     - 1.9
     - 1.9
     - 8

   * - faults: ``cp_replica_ratio`` (``pump``), ``monitor_dac_unreset`` (``logic``)
     - 4
     - as their benches
     - 1.5 to 2.0
     - 6.6
     - 50 for ten faults

   * - sum of the runs built, against 960 CPU-minutes in CI's 120 and 720 in its 90
     - 80
     -
     -
     - about 580
     -
   * - still to come: agreement, 100 ns of the transistor loop after a phase step
     - 3
     - 100 after the start
     - 12 planned
     - 36 planned
     - 36
   * - still to come: the drawn core's row, extracted
     - 6
     - about 265
     - 10 planned
     - 60 planned
     - 60
   * - still to come: model's cold start at every corner (in ``model``), the crossing temperatures of the
       short benches, the circuit, model and layout faults
     -
     -
     -
     - about 100 planned
     - within the lines above
   * - sum with the rows to come
     -
     -
     -
     - about 780
     - about 715

The ripple bench and the model bench's 10 MHz runs were timed with ``signoff sim`` here and add about
130 minutes to the 448 of CI's run of commit 18b9888, which puts the sum with the rows to come about 65
minutes over the plan. The runs built then summed 448 minutes and ``.ci/run`` took 59.6 minutes on a clean clone here; the
project's CI took 78.5 minutes on commit 6480339, whose runs summed 473 minutes on this machine. The
whole transistor loop at typical (25.1 minutes) sets the length of
the ``kisqua`` configuration with the tankcore and monitor runs beside it; the ``qvco_core``
configuration runs at the same time and judges no bench yet. The faults run after every other check;
neither reruns a bench of more than 2.0 minutes. The monitor is 52 minutes over its plan, because a
reading takes 41 reference cycles of 28 comparator decisions and each of its runs reads twice (pending
monitor_cpu); tankcore and the loop are within theirs.

Earlier measurements, for the record: the loop took 94.6/83.6/91.8 minutes a corner with its 500 ns
closed-loop run (CI, commit d532ef0) and 44/39/43 with 320 ns (CI, commit 5ca55c1), where ``.ci/run``
took 98.6 minutes; the logic bench took 37 minutes of CPU with its three model cases before they were
shortened (note: logic bench run time).
