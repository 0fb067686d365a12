Design review
=============

The plan was checked before any circuit was drawn by working concrete failing cases through it: headroom,
range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run.
Every fault found was fixed in the plan. The tables keep each fault with the test or run that now covers it.
"Pending" names the part that will cover it, and the item stands on the pending list (``signoff/pending``)
until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each secondary's centre tap went to its own primary's tap, so each pair's gates sat on the other
       stage's drains. For common mode the two stages formed a latch with a loop gain of several hundred,
       and at power-up one pair ended in triode and the other off, so the ring never started. A symmetric
       operating point and a kick on both tanks miss it.
     - serious
     - Each secondary's tap goes through its centre-tap resistor to the primary tap of the stage whose
       gates it drives, so every pair is biased from its own drains and the common-mode DC loop is
       negative (``qvco_feed``).
     - ``cm`` bench: kick on both tanks, kick on one stage's taps, supply ramp with 1 % source mismatch
       (row no_cm_oscillation, tap agreement and start-up printed). The broken-tie .ac run is pending.
   * - R2
     - A varactor tied straight to the tank (common mode one Vgs) has its C-V step outside the tuning
       window, so Kvco is near zero where the band search parks and bands fail to overlap.
     - serious
     - Each varactor is AC-coupled through cap_cmim and its tank-side node is biased from vbvar, a
       replica voltage that puts the step mid-window at every corner.
     - ``tune`` bench: Kvco of each segment at 0.3 to 0.9 V on the middle band. The run at the
       crossings is pending.
   * - R3
     - The first lock rule passed a dead pump, since from a small start the error drifts only about
       10 ps in 0.4 us with counts still right and vtune flat.
     - serious
     - The loop starts 100 ps late with vtune 10 mV on the slow side and must correct in the right
       direction within ten cycles, then hold exact counts, a 10 ps error span and a 2 mV vtune span.
     - ``loop`` bench (row lock_typical) and the unit tests of ``kisqua.lock`` on synthetic records. The
       circuit fault with the pump cut is pending (it needs the pump bench).
   * - R4
     - The ripple budget took 40 ps/V for the clock buffers, but two CMOS stages into 150 fF move
       2.9 to 5.1 ps for 20 mV, so the sum reached 6 to 9 ps against 4.
     - serious
     - A regulated rail, vclk, with 20 dB rejection at 10 MHz feeds every CMOS clock stage. Pushing
       target 25 MHz/V. In the build only div6_tspc and the detector use vclk, because the kit's
       inverters cannot drive 150 fF at 6 GHz from it; the buffers' drivers run from vdd and move
       2.6 ps pp for the ripple case (``clkbuf_char``), so the budget is open again.
     - Pending: ``push`` bench and the model's ripple_jitter row.
   * - R5
     - The counter sampled fb with the reference, so fb aliased, the band search ended in the top band
       and loss of lock fired at random.
     - serious
     - fb is counted in its own domain behind a synchronised window of 2048 reference cycles.
     - Pending: the logic and its bench.
   * - R6
     - Swapping both the detector halves and the comparator inputs left the comparator offset in the
       chopped reading, up to 2.5 degrees after trim.
     - serious
     - chop swaps only the detector's inputs, and the reading is half the difference of the two trip
       codes.
     - Built into ``qmon``. Pending: the ``monitor`` bench with an offset planted on one comparator
       input.
   * - R7
     - CI time did not close: the model bench with a transistor step and a slow band table came to 50 to
       80 minutes a corner.
     - serious
     - ``agreement`` is a bench of its own, the band table uses oscillating starts, and the design
       document keeps a CPU table and a critical path under 60 minutes.
     - CI prints each bench's run time; the CPU table in the design document holds the measured times.
   * - R8
     - The first filter crossed at 2.9 MHz but gave a closed-loop bandwidth of 4.0 MHz with 1.08 dB
       peaking.
     - moderate
     - R 12 kohm, C1 50 pF, C2 0.7 pF in total.
     - Built in ``lf``. Pending: the model's loop_bandwidth and loop_peaking rows.
   * - R9
     - An NMOS input pair on the tank's 0.45 V common mode left the buffer's tail no headroom.
     - moderate
     - The buffer's inputs are AC-coupled and biased at vbcm, alike on all four primaries.
     - Built in ``clkbuf``; its operating point is printed by its design bench. Pending: the duty rows.
   * - R10
     - With banks and varactors on the primaries only, the 90-degree point moved half as far as the
       primary resonance, so the tuning range fell short.
     - moderate
     - Every winding carries the same bank code and varactor.
     - ``tune`` bench at every corner (rows tuning_low, tuning_high, band_overlap).

Second review
-------------

A second pass over the plan and the specification worked five more cases by hand. Each held for the plan
as written. The figures below are from the schematic unless stated, and each names its bench.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band chosen at one temperature end keeps only the fine range left over from the nearest band for
       drift to the other end. With the plan's floor of 1.8 steps and a band up to half a step off, about
       12 MHz remains, and count error and pushing take half of that, less than the drift.
     - serious
     - The fine range is sized as one step plus drift, count error and pushing: 30 + 8 + 3 + 3 = 44 MHz.
       At fixed codes the ring moves 8 MHz from -40 to 125 C (``qvco_drift``, typical process). The tune
       bench gives a fine range of at least 1.84 steps at the slow corner and 2.27 at typical.
     - ``tune`` prints the fine range of every band. Pending: the run that holds the code found at each
       temperature end and checks vtune at the other; it needs the band search.
   * - S2
     - The plan did not say which winding carries ``coil_mismatch``. On a primary, 1 % moves the phases
       by about a degree, so a dead trim could meet the 2.0 degree row. On a secondary it moves them by
       4.5 to 6 degrees.
     - serious
     - ``coil_mismatch`` acts on the secondary of transformer I (``spice/transformer.spice``), and the
       tankcore bench runs it in both directions. With trim at mid code, +1 % and -1 % on that secondary
       move the quadrature by +3.0 and -3.1 degrees, and +1 % on the primary by -0.7 degree
       (``qvco_trim`` at code 32, typ_1p20V_27C, the primary case from a copy of the transformer).
     - Pending: the ``tankcore`` bench with the trim loop, and a longer sweep with the mismatch on a
       primary as a make target.
   * - S3
     - The push bench stepped vdd and read the settled delay, after the regulator's amplifier had
       restored vclk, so the 10 MHz rejection that the ripple budget needs was never measured.
     - serious
     - ``vreg_char`` applies a 10 MHz ripple with its load running and prints the vdd-to-vclk transfer,
       and ``clkbuf_char`` prints the drivers' delay under the same ripple. The drivers now run from vdd
       (see the note on clock-buffer supply), so their sensitivity enters the budget directly.
     - ``vreg_char`` at three corners by transient, with div6_tspc and the detector running (row
       vreg_rejection: 30.9, 26.1 and 32.9 dB at typical, slow and fast). Pending: the model's
       ripple_jitter row, which multiplies each measured transfer by its delay or frequency sensitivity.
   * - S4
     - ``cm_ratio`` took the common mode only at the oscillation frequency, so a common-mode tone at
       another frequency, for instance 200 mV at 9 GHz beside 600 mV differential, read 0.02 and passed.
     - serious
     - ``kisqua.cm`` takes the largest sustained common-mode component at any frequency in the last part
       of the run, excluding only even harmonics of the differential oscillation.
     - ``cm`` bench (row no_cm_oscillation) and the test of ``kisqua.cm`` with an off-frequency tone.
   * - S5
     - With the counter as its only view of lock, a loop 2 MHz low slips a reference cycle every 12 us
       while each 2048-cycle window still reads within one count, so loss of lock is never flagged.
     - serious
     - The logic's fb counter runs freely, its accumulated count is compared with the reference count,
       and lock is cleared when the difference moves by two cycles.
     - Pending: the logic and its bench, with a case at a 2 MHz offset.

Review of the first loop
------------------------

The first landed loop was read as netlists and waveforms, and its loop bench was rerun with probes on the
detector, pump, filter and rails. Nine cases came out of it. The figures are from the schematic, and each
names its bench and corner. The ``loop`` figures are from one ``signoff sim`` run at each corner of commit
a22f444, whose bench searched the lock voltage in four runs where the present one uses two; at typical
the two searches give lock voltages 0.2 mV apart.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - While the divider was held in reset, fb was left undriven in the operating point and its first clock
       edge drove it high before the counter parked. That edge set the detector, the pump sourced for
       3.9 ns, and the lock-voltage runs read the frequency on a moving vtune (0.544 V against 0.70 V in
       the closed loop), so C1 started about 150 mV from lock and the run ended on the R x C1 tail.
     - serious
     - div6_tspc pins fb low while rst_n is low (a static inverter, a 16 um PMOS cut in fb's pull-up and
       a 1 um pull-down). The loop bench's lock-voltage runs hold vtune, check that it did not move, and
       refine the lock voltage until it moves less than 1 mV; C1 starts with vtune.
     - ``div_tspc`` counts fb edges from time zero at three corners (rows div_reset_quiet and
       div_reset_level: 0 edges, at most 29 mV, where the old cell gave one edge and 1.05 V);
       ``loop`` prints prerun_vtune_drift_mv and lock_voltage_step_mv.
   * - L2
     - cal_hold parked the pump by stopping its mirrors, so after release the matching loop took 13 to 16
       cycles to recover and the pump delivered up to 81 fC in one cycle (a 405 ps error) at zero phase
       error.
     - serious
     - The mirrors run while parked. A pass gate cuts the switch node off from out and a second one ties
       it to dum.
     - ``pump`` at three corners (rows cal_hold_release and cal_hold_park of the project's own
       configuration): at most 1.06 fC in one cycle and 8.4 mV from vref.
   * - L3
     - vreg's slow error amplifier let vclk fall 150 mV when the divider started, and div6_tspc stopped
       below 0.88 V at the slow corner. The loop bench hid it with a preset sink.
     - serious
     - vreg was rebuilt around a fast loop: a short PMOS pass device steered through a diode mirror on vdd,
       with the loop crossing unity at 20 to 55 MHz against 83 pF. The loop bench's preset sink is gone.
     - ``vreg_step`` at three corners (rows vclk_start_step and vclk_stop_step of the project's own
       configuration): vclk moves by -11.0, -12.7 and -8.9 mV when the ring starts and by +11.8, +13.5
       and +9.4 mV when it stops at typical, slow and fast;
       ``vreg_char`` measures the 10 MHz rejection by transient with the clock stages running (row
       vreg_rejection: 26.1 to 32.9 dB).
   * - L4
     - The oscillator with the bias block pushed 37.8 MHz/V at typical, mostly because the PMOS feed's
       current moved 31 %/V with vdd and vbvar and vref moved 34 and 38 mV/V.
     - serious
     - The feed's mirror is cascoded on both sides, and the bias block's cascodes are regulated so that
       its currents move under 1.1 %/V and vref and vbvar under 20 mV/V.
     - ``push`` at three corners (row pushing): 2.4, 4.2 and 3.7 MHz/V with the vbvar follower;
       ``bias_char`` prints every output's slope.
   * - L5
     - The lock rule's start check compared vtune's preset at time zero with a VCO-period mean. The ring's
       start pulls that mean down by tens of millivolts, so a dead pump passed the 1 mV floor.
     - serious
     - Both start samples are taken alike, the start counts only when the ring runs and vtune moved at
       most 1 mV over the preceding reference period, and the correcting move must be at least 10 mV.
       The loop bench lets the ring run 36 ns before the divider is released.
     - ``tests/test_lock.py`` (dead pump with a rectification step and a leak, unsettled start, floor
       and settle cases in both directions); ``loop``.
   * - L6
     - ``kisqua.cm`` searched the common mode in two 6 ns halves, a 417 MHz lobe, so tones at 0.15 and
       0.3 GHz and near 2f read far below their ratio.
     - moderate
     - A 32 ns window with 78 MHz exclusions at DC and the even harmonics, and a reading of the slow
       common mode; the cm runs are 60 to 100 ns.
     - ``tests/test_cm.py`` (tones at 0.15, 0.3 and 1.1 GHz and just off 2f, drift, 40 MHz ringing);
       ``cm`` at three corners (row no_cm_oscillation).
   * - L7
     - up and dn overlapped for 640 to 820 ps of every 4 ns, so pump mismatch and noise acted for a sixth
       of the period.
     - moderate
     - The pulses are cut off when RESET_B falls rather than when the flip-flops finish resetting. The
       overlap is 221 to 365 ps, not the plan's 150 ps, because shorter pulses made the charge
       nonlinear near lock (slope 1.7 to 3.5 times Icp).
     - ``pump`` at three corners (overlap, dead zone and slope near lock); ``pfd_timing``.
   * - L8
     - The macro drew 39.5 mW at typical against 40 mW.
     - moderate
     - The feed gives each stage 3.5 mA (the QVCO draws 2.2 mW less), each clkbuf has four stages with a
       class-A predriver (10.49 mW against 11.55), and the Q tap's dummy divider is a MIM pair (1.66 mW).
     - ``loop`` power (row power): 34.0 mW at typical, 28.0 mW slow and 39.8 mW fast.
   * - L9
     - With its start repaired the loop settled with fb 55 ps early. The fb input stage was 17 ps slower
       than the ref stage for the divider's slow edge, the pump's switch pairs were half off at each turn-on,
       and a probed run with vbvar held showed a further tail from the oscillator's slow settling.
     - serious
     - The detector's fb input is a plain inverter sized for div6_tspc's edge, the pulses are cut off at
       RESET_B, the main switch gates have 6 um pull-ups, and the gating pull-ups trim the lock point.
       vbvar is driven stiffly, so the oscillator settles within tens of nanoseconds of its start.
     - ``pump`` at three corners (row pump_lock_offset: 6.1, 13.9 and 7.3 ps at worst over the window);
       ``qvco_settle`` at three corners (row qvco_start_settle: 0.05 to 0.11 MHz from 20 to 60 ns after the
       start, where the plain follower gave 2.5 MHz); ``loop`` (rows lock_typical and lock_corners):
       locked at all three corners with a static phase error of 1.3, 1.6 and 4.2 ps at typical, slow and
       fast.

Review of the logic and model
-----------------------------

The landed loop, logic and model were rerun at typical and read against the plan's CPU budget. The cases
below were found. N1 and N3 are mended here; the others have their pending rows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The plan's CPU budget was three to fifteen times too low. The loop took 39 to 44 minutes a corner,
       the logic bench 39 minutes of CPU, and a tankcore run with the trim search 66 minutes, so CI took
       98.6 minutes with the quadrature and monitor rows still outside it.
     - serious
     - The loop runs whole at typical only and by the specification's two-run substitute at slow and fast
       (7.1 and 8.6 minutes of CPU). The logic bench takes 2 to 3 minutes: the detector is gated while it
       cannot reach vtune, the reference has no breakpoints outside the detector's window and fb no longer
       rings. The trim search takes 20 reference cycles (82 ns) at the centre code of the reading before
       it. Decks with the logic set ``xtrtol=7``, since an XSPICE instance makes ngspice cut trtol to 1
       and double the time points, and their bridges and d_cosim have realistic delays. The
       configurations run side by side. In CI's run of commit 18b9888 a tankcore run took 8.1 and 8.2
       minutes at slow (up to 11.0 elsewhere, 164.0 for the 18 runs against 180 planned), the loop 25.1,
       8.2 and 9.4 minutes, the logic bench 1.9 and ``.ci/run`` 59.6 minutes. The monitor's nine runs
       took 105.7 minutes against 54 planned (pending monitor_cpu).
     - CI's run-time table and the CPU table of the design document; notes on the loop's two-run
       substitute, the logic bench's run time and the benches with the logic.
   * - N2
     - div6_tspc does not divide at slow and cold, the second div2_cml stops with fast passives at the slow
       process, and qmon read 1.8 degrees at zero skew at slow and cold.
     - serious
     - qmon's third cut reads -0.03 degree at zero skew at slow and cold (``qmon_char`` at the crossing).
       The divider chain is not mended yet.
     - Pending: div6_cold_crossing, div_tspc_drive_bcs.
   * - N3
     - The monitor's reading had no gain that the product knows: the passive mixers' slope at quadrature
       was not their mean slope, and it moved by 29 % between ideal drive and the buffered phases.
     - serious
     - qmon's third cut is a current-commutating detector with a calibration current of a sixteenth of
       its tail, which stands for 5.625 degrees. The logic reads the chopped trip codes with cal high and
       low and gives the error in degrees as CAL x R / (Rcal - R). The gain is exact only for phases
       whose edges do not overlap, and the buffered phases take 37 to 72 ps to switch, so the reading is
       0.52 to 0.94 of the error in the monitor bench.
     - ``monitor`` at three corners and over the mismatch run (rows monitor_accuracy,
       monitor_accuracy_mismatch, monitor_sign) and ``qmon_char``; pending: monitor_accuracy,
       monitor_accuracy_mismatch.
   * - N4
     - A lost reference leaves lock high, loss of lock leaves the sequencer in run, and an aborted trim
       search leaves its partial code.
     - serious
     - Not mended yet.
     - Pending: logic_reference_loss.
   * - N5
     - The locked transistor loop gave 5.99 ps pp of ripple jitter at slow, the model 3.97.
     - serious
     - Pump at 120 uA; model uses 10 MHz tones and the running pump's gain.
     - ``ripple``, ``model``.
   * - N6
     - The QVCO's phase noise at 1 MHz is 13 to 30 dB above an LC oscillator's, from the feed's mirror.
     - moderate
     - Not mended yet.
     - Pending: noise_allocation.
   * - N7
     - The phases bench leaves qmon off its phases, the model-bench note is out of date, and the spur uses
       the mid-window gain at every window point.
     - minor
     - Not mended yet.
     - Pending: review_minor.
