# tankcore bench

`benches/tankcore.sp` runs the tank core with its coils and feed, the bias block, both clkbufs with their 150 fF loads and taps (the I tap into the two div2_cml stages, the Q tap into its MIM dummy) and qmon on the buffered phases, with its current from the bias block's ib_mon. The monitor reading and the trim search of the logic run in Icarus through d_cosim (`rtl/tb/quadrature_logic.sv`, built by `make`) and choose the trim code from qmon's decisions. The band and vtune are the loop bench's presets for each corner, so the ring runs near 6 GHz. The coil mismatch is the corner parameter coil_mismatch on transformer I's secondary.

## Operation

The ring starts from the same current kick as tune. The bench follows the product's calibration after lock: a monitor reading is requested at 7 ns (41 reference cycles), whose centre code the search's decisions use, and the trim search at 179 ns (20 cycles). The run ends 6 ns after the search's last reference edge. The quadrature error is taken from the rising crossings of the buffered phases at vdd/2 over ten cycles, as the mean of the i_p-to-q_p and i_n-to-q_n errors, positive when Q lags.

| figure | window |
|---|---|
| qerr_raw_deg | 2 ns ending at the search's request, at trim 32 |
| qerr_trim_deg | 2 ns ending at the end of the run, at least 4 ns after the final code |
| search_ns | from the search's request to trim_done |
| calibration_ns | from the reading's request to trim_done |

Both errors are printed as magnitudes for the rows, and with their sign as qerr_raw_signed_deg and qerr_trim_signed_deg. Every reading of the logic appears in the run log as a `logic_reading` line, and the search as a `logic_search` line.

The bridges into the logic have one threshold at vdd/2 (note: tankcore bridge threshold) and 1 ps delays, d_cosim has a 200 ps output delay, and each output reaches its pin through 100 ohm (1 kohm on trim). The deck sets `xtrtol=7` (note: benches with the logic ran twice the time points).

## Results

Schematic, `signoff sim` of the cells committed with this note, one run each, no device mismatch.

| corner, coil mismatch | qerr_raw_signed_deg | qerr_trim_signed_deg | trim code | search_ns | CPU (min) |
|---|---|---|---|---|---|
| typ_1p20V_27C, +1 % | +3.13 | +0.26 | 24 | 82.3 | 12.6 |
| slow_1p14V_125C, -1 % | -2.07 | +0.47 | 42 | 82.4 | 11.6 |
| fast_1p26V_m40C, +1 % | +3.60 | +0.36 | 24 | 82.3 | 12.8 |

The monitor's reading before the search gave +2.75, -1.25 and +3.50 degrees at these three runs. The search itself takes 20 reference cycles, 82.3 ns from the request on the bench's clock to trim_done, and the calibration with the reading before it about 254 ns.

## CPU

A run simulates about 265 ns. Under `signoff sim`, with six runs sharing the machine, a run took 11.6 to 12.8 minutes of CPU (user time), about 2.7 s a simulated ns. In CI's run of commit 18b9888, one run a core, the 18 runs took 8.1 to 11.0 minutes each (wall time, 8.1 and 8.2 at slow) and 164.0 minutes in all, within the 10 minutes a run at the slow corner and the 180 minutes of the CPU budget. The reading before the search is two thirds of a run; a reading that finds only the cal-low pair, which is all the centre needs, would bring a `signoff sim` run from 11.6 to 12.8 minutes to about 7. It is not built.

The search we replaced took about 2.1 us, and the one before this bench's present form took 553 ns with one correction at typical, about 66 minutes a run at the time (note: calibration logic).
