# Calibration logic

The logic under `rtl/` is synthesisable SystemVerilog, one module a file, with `kisqua_ctrl` on top. Every flop runs on the 250 MHz reference except the two counters on fb and their synchronisers. Reset asserts asynchronously and is released through a two-flop synchroniser in each domain (`reset_sync`), so the fb domain leaves reset only once the divider runs.

| module | function |
|---|---|
| `kisqua_ctrl` | top level, forced-code multiplexers |
| `registers` | register port, control bits, status and read-back |
| `sequencer` | power-up sequence, band search, hand-over to the lock detector |
| `frequency_counter` | fb count over a window of 2048 reference cycles |
| `lock_detector` | lock and loss of lock from free-running fb and reference counts |
| `quadrature_control` | order of the monitor readings and trim searches after lock, mon_en |
| `trim_search` | successive approximation of trim on the monitor's sign at its centre code |
| `monitor_search` | chopped trip-code readings of qmon with cal low and high, the reading in degrees, the centre code |
| `reset_sync`, `bit_sync` | reset release and two-flop synchronisers |

## Sequence

With the control register at its reset value the sequence starts by itself. Every wait is a count of reference cycles, set by a parameter of `kisqua_ctrl`.

| step | outputs | wait (parameter, default) |
|---|---|---|
| power-up | en high | ENABLE_SETTLE, 2048 (8.2 us) |
| park | cal_hold high | PARK_SETTLE, 1024 (4.1 us) |
| divider start | div_rst_n high, band 16 | BAND_SETTLE, 64, before every count |
| band search | five steps of successive approximation, then the found code and its neighbours | one count window each |
| release | cal_hold low | LOCK_SETTLE, 2048 (8.2 us) |
| lock | lock detector enabled | LOCK_QUALIFY, 1024 (4.1 us) |
| trim | mon_en high, reading, trim search, reading, mon_en low | after the first lock when auto_trim is set |

Each search step counts fb over the window and compares the count with 2048 (6.000 GHz). A count above 2048 keeps the bit under test, because a higher band code lowers the frequency. After the fifth step the found code and its neighbours inside 0..31 are counted again, and the one nearest 2048 is kept, so lock sits near mid-window and survives drift. If that count is off by more than the tolerance register (12 counts at reset, about 35 MHz), cal_fail is asserted, cal_hold stays high and lock is never enabled.

The divider keeps running through the whole search, so vclk sees one start of div6_tspc and no stop. A search takes eight windows, about 68 us, and a cold start reaches lock in 92.5 us (sequence testbench).

Writing the calibrate bit restarts from the park step. Clearing the enable bit drops en, cal_hold, div_rst_n, mon_en and lock at once, and setting it again repeats the whole sequence. The forced band and trim codes replace the search results on the outputs while their control bits are set, and the search still counts the forced band, so a forced band that misses the tolerance is flagged.

## Frequency counter

The window is a level, gate, held for 2048 reference cycles. It reaches the fb domain through a two-flop synchroniser, where fb edges are counted while it is high (2.93 MHz of output a count). When the gate falls the fb side freezes its count and raises a done flag, which comes back through a second synchroniser. The reference side copies the count once the flag has been seen low after the window opened and then high. The count bus itself crosses without a synchroniser, which is safe because it does not change while the flag is high.

A dead fb never raises the flag, so the reference side gives up 255 cycles after the window closes and returns 0. The search then takes every step as too slow and ends flagged.

## Lock detector

An 8-bit counter on fb is kept in Gray code and synchronised into the reference domain, where it is subtracted from a free-running reference count. The first difference after LOCK_SETTLE is d0. Lock is asserted once the difference has stayed within one count of d0 for LOCK_QUALIFY cycles, and a deviation of two counts or more restarts the qualification with a new d0. In lock the fb edge sits on the sampling edge, so the synchronised count takes one of two neighbouring values and the difference moves by one count at most.

Once asserted, lock is cleared by a deviation of two counts. A 2 MHz offset at the output moves the difference by one count every 12 us, so lock clears within 24 us. A lost lock stays low until the next calibration or disable. We made it sticky because a small offset would otherwise qualify again within 4 us and lock would toggle.

## Monitor reading

qmon compares its offset DAC code with a trip point. With e the quadrature error in degrees (positive when Q lags) and k the detector's gain in codes a degree, the trip code is T0 = C + k (e + cal x CAL) with chop low and T1 = C - k (e + cal x CAL) with chop high. C holds the comparator, DAC and load offsets and sits within a few codes of 64. cal adds a known angle CAL, 5.625 degrees by design, which the logic holds as CAL_ANGLE = 90 in 1/16 degree. k moves with the corner and the mismatch and is not known to the logic.

monitor_search finds four trip codes by successive approximation, one decision a reference cycle: T0 and T1 with cal high, then T0 and T1 with cal low, so cal is low again at the end. R = T0 - T1 with cal low is 2k e and Rcal with cal high is 2k (e + CAL), so the reading in degrees is

    e = CAL x R / (Rcal - R)

and does not depend on k or C. In 1/8 degree this is CAL_ANGLE x R / 2 (Rcal - R). A seven-step restoring divider computes (CAL_ANGLE |R| + span) / (2 span) with span = Rcal - R, which rounds to the nearest 1/8 degree, and applies the sign of R. The result saturates at +-127 (15.9 degrees). A reading with any trip code at a ladder end (0 or 127) is out of range and reads +-127 by the sign of R, and a reading with Rcal <= R has no gain and reads -128. The reading also gives the centre, (T0 + T1) / 2, in quarter codes from the four trip codes plus two quarters, because each trip code is the floor of its trip point. A pair with a code at a ladder end is left out of the centre.

A reading takes 41 reference cycles (164 ns): two cycles of settling, 28 decisions, the division and one cycle to finish. Between readings the outputs sit at the sign decision point of the trim search.

## Trim search

A sign decision at a fixed dac code compares e with (dac - C)/k. At code 64 with C anywhere in 64 +- 3 and k down to 2.5 codes a degree that threshold is up to 1.2 degrees, or 3.5 trim steps, off zero. Decisions in both chop states at code 64 only give a dead zone of the same width. The search therefore decides at the centre code that the last reading measured.

| step | cycles | decision |
|---|---|---|
| start: mon_en high, trim 32, wait | 2 | |
| bits 5 to 2 | 1 each, then 2 after the trim step | one, at the centre code rounded to a whole code, with the chop state that puts the threshold on the lag side |
| bits 1 and 0 | 2 each, then 2 after the trim step | both chop states, the bit cleared only when both call it lag |

The rounding leaves the single decisions up to one code on the lag side of zero. Near the end of the search that is more than a trim step at the lowest gain, so the last two bits are decided in both chop states, whose thresholds lie symmetric about zero. The search takes 20 reference cycles (80 ns) from its start to trim_done with the default settle counts, and that is the product's trim calibration time. After reset, before any reading, the centre is 64.

The sequence testbench sweeps the centre from 61 to 67 codes, the gain from 2.5 to 6 codes a degree and the skew from -8 to +8 degrees (4264 points, trim_search and monitor_search on their own around the monitor law). Every search ends within one trim step of the best code, and the largest reading error is 0.196 degree. With the decisions held at code 64 the same sweep misses by two steps or more at 323 points.

The waits are counts of reference cycles, parameters of `kisqua_ctrl`. A dac or chop change is settled 2 ns later, so cmp_out, which qmon latches on the falling edge, is sampled on the next rising edge.

| wait | parameter, default | settling before the decision |
|---|---|---|
| after a dac change | DAC_SETTLE, 0 | 2 ns |
| after a chop change | CHOP_SETTLE, 0 | 2 ns; each extra cycle adds two to the search |
| after a trim, cal or en change, and at the start | SLOW_SETTLE, 2 | 10 ns |

## Calibration after lock

With auto_trim set, the first lock of each calibration starts a reading at the present trim code, which gives the centre, then the trim search and a second reading at the final code. mon_en is high for the three of them, about 105 reference cycles. A write of trim_start runs a search at the last centre, followed by a reading when auto_trim is set. A write of read_start runs a reading. Requests made before lock wait for it. A recalibration or disable aborts a running search, which puts back the trim code from before it.

## Tests

| test | command | result |
|---|---|---|
| reset test, Icarus | `python3 -m kisqua.logic_reset` | reset_unknowns = 0 of 34 output bits and 128 register bits |
| reset test, unreset copies (pytest) | `pytest tests/test_logic_reset.py` | 7 for dac, 12 for trim (6 outputs, 6 in register 0x6) |
| sequence testbench, Icarus | `make rtl-test` | failures = 0 |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top kisqua_ctrl"` | 2200 cells, 342 flip-flops, no latch |

The reset testbench starts every input unknown, drives writes and comparator decisions during reset, and counts output bits that are unknown at the end of reset and 4, 100 and 4100 cycles after it, and register bits that read unknown at every address 4 and 4100 cycles after it.

The sequence testbench `rtl/tb/sequence_test.sv` closes the loop around a behavioural oscillator (f = 6.35 GHz - 30 MHz x band while parked, fb = f / 24) and a behavioural qmon with the law above (C = 66.4 codes, k = 2.7 codes a degree), the oscillator model's trim law with 3 degrees of skew, and a decision that comes out inverted within 2 ns of a dac or chop change or within 8 ns of a trim, cal or mon_en change. Once cal_hold falls on a band within 60 MHz of 6 GHz, fb is phase-locked to the reference with +-20 ps of jitter about a 10 ps lag. It checks every count against the law (+-1), every reading (degrees, both raw readings and the centre) against the law, every search's length and code against the search worked out in the testbench and against the best code, and runs these cases:

| case | result |
|---|---|
| cold start, 6.35 GHz - 30 MHz x band | band 12, lock at 92.5 us, reading, search to trim 23 (the best code) in 20 cycles, reading |
| requested search, then a reading at forced trim 16 | trim 23, reading -2.25 degrees against -2.30 in the model |
| 40 us locked with jitter | no drop of lock |
| +2 MHz at the output | lock cleared after 12.0 us |
| forced band and trim | forced codes on the outputs and in the band register |
| 6.731 GHz - 70 MHz x band (nearest band 10.5 counts off), tolerance 9 | cal_fail, band 10, lock never asserted |
| same law at tolerance 12, restart during a window, auto_trim low | band 10, no search until requested, then trim 23 at the stored centre |
| -2 MHz at the output | lock cleared after 23.9 us |
| disable | en, cal_hold, div_rst_n, mon_en and lock low |
| every band above 6.24 GHz (6.55 GHz - 10 MHz x band) | cal_fail, cal_hold high, band 31, lock never asserted |
| centre, gain and skew sweep | 4264 points, none more than one step from the best code |

These are unit tests of the logic against behavioural models written in the testbench, not the ngspice logic bench around the loop model.

## Timing for the flow

- fb is a second clock, asynchronous to ref_clk, of up to about 275 MHz (the highest band at the fast corner, 6.56 GHz, over 24).
- The paths from the fb domain into ref_clk are the synchronisers and the frozen count bus, which needs a maximum delay of one reference period and no hold check.
- cmp_out is launched by qmon on the falling edge of the reference, so it has half a period to reach its flop.
