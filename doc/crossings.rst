Kisqua crossings
================

Beside the three sign-off corners, the specification's ranges allow four crossings, which
``signoff/crossings/kisqua.toml`` adds as corners:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors, capacitors
     - coupling
   * - slow_cold_1p14V_m40C
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - 0.9
   * - fast_hot_1p14V_125C
     - ff
     - 1.14 V
     - 125 C
     - bcs
     - 1.1
   * - slow_passives_fast_1p14V_125C
     - ss
     - 1.14 V
     - 125 C
     - bcs
     - 1.1
   * - fast_passives_slow_1p26V_m40C
     - ff
     - 1.26 V
     - -40 C
     - wcs
     - 0.9

``make crossings`` runs each block's shortest bench once at each crossing, outside CI: push (QVCO,
feed, bias, buffers and divider chain), clkbuf_char, div_char (div2_cml), div_tspc, pump (pfd, cp, lf),
vreg_char, bias_char and qmon_char. The results below are from one such run on the schematic, on the
cells of commit 851d676, with two runs at a time at the lowest priority beside other work. Every miss
is listed in ``signoff/pending``.

Results
-------

.. list-table::
   :header-rows: 1

   * - bench
     - slow_cold
     - fast_hot
     - slow_passives_fast
     - fast_passives_slow
   * - push: pushing (MHz/V, at most 75)
     - 2.9
     - 0.5
     - 20.0
     - 3.4
   * - clkbuf_char
     - runs; duty cycle 52.1 to 52.3 % at 6.15 and 6.6 GHz, outside the bench's own 2 % check
     - passes; duty cycle 51.0 %
     - fails: the outputs do not reach 10 and 90 % of vdd in two cases, and the tap swings under
       250 mV at 6.6 GHz
     - passes; duty cycle 50.5 to 50.6 %
   * - div_char: sensitivity at 6 GHz (mV)
     - 80
     - 40
     - 60
     - 60
   * - div_tspc
     - fails: no fb edge after reset at 1.5 GHz; divides only at 1.2 GHz
     - passes; delay 389 ps
     - no result: the bench's driving div2_cml does not toggle, so div6_tspc sees 33 mV
     - passes; delay 340 ps
   * - pump: offset at zero net charge (ps, at most 20); release charge (fC, at most 4)
     - 15.1; the park and release run did not reach an operating point
     - 14.7; 3.60
     - 13.8; 1.00
     - 7.2; 0.56
   * - vreg_char: rejection at 10 MHz (dB, at least 20)
     - 33.8; div6_tspc does not run in the ripple window, and the dropout, line and load sweeps did
       not reach an operating point
     - 25.6; with en low the regulator draws 19 uA against the bench's 10 uA check
     - no result: div6_tspc does not run, so the running load is not above the static one
     - 32.8; passes (run again at normal priority after the first run was stopped at the bench's
       30-minute limit)
   * - bias_char: vbcm, vref and vbvar lines (mV/V)
     - 263, 26, 21
     - 431, 48, 10
     - 826, 151, 108
     - 72, 5, 4
   * - qmon_char: reading at +2, 0 and -2 degrees (codes); sign errors
     - 35.5, 18, -3.5; 0
     - 10.5, 1.5, -7; 0
     - 10, -1, -11.5; 0
     - 10, 1, -7.5; 0

What the misses mean
--------------------

- div6_tspc's self-biased input chain is in weak inversion at slow_cold, where the two thresholds add
  up to about vclk's 1.00 V. The counter divides there when its clock is driven full swing, and the
  chain divides from a vclk of 1.05 V at 1.5 GHz. The variants tried are in the note on the cold
  crossing (pending div6_cold_crossing). The same miss stops div6_tspc in vreg_char at slow_cold.
- At slow_passives_fast the div_tspc and vreg_char benches drive div6_tspc from a div2_cml on 25 uA
  that does not toggle, so neither bench says whether div6_tspc works there (pending
  div_tspc_drive_bcs). The macro's own second div2_cml runs from the same current.
- The bias block's supply lines grow at slow_passives_fast (vbvar 108 mV/V against 10 to 21 mV/V
  elsewhere), which is why pushing reaches 20 MHz/V there. It stays under the specification's 75 MHz/V.
- The second cut of qmon read 18 codes at zero skew at slow_cold, about 1.8 degrees at its 10 codes a
  degree there, because the chop did not cancel the mixers' difference. Its third cut, a
  current-commutating detector, reads -0.03 degree at zero skew and -4.52 to +4.55 degrees at -6 to +6
  degrees there (``qmon_char`` at slow_cold_1p14V_m40C, 610 s of CPU, note: qmon design). Only qmon_char
  was run again at that crossing.
- The clock buffer's duty cycle at slow_cold stays inside the specification's 47 to 53 %.
