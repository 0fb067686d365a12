# Model bench

The model bench (`model`, run as `python3 -m kisqua.model`) fits a linear phase-domain model of the loop to small transistor decks at one corner, runs the model in ngspice, and prints the loop's bandwidth, peaking and the output jitter from a supply ripple. It is a command bench whose cell lists every block, so `$SIGNOFF_NETLIST` holds all the schematics and `$SIGNOFF_HEADER` the corner's models, temperature and vdd. The script copies each deck under `benches/model_*.sp` into the run folder, where it includes a `model.inc` that the script writes with the header, the cells and the deck's parameters. The block figures it prints are measured on the schematic at that corner, and the loop and ripple figures come from the model with those parameters. Nothing is extracted yet.

The band code and the lock voltage come from the `.param` lines of `benches/loop.sp`, chosen by vdd as the loop bench chooses them. They are bands 12, 7 and 18 at typical, slow and fast, with lock voltages of 0.629, 0.561 and 0.643 V.

## Decks

| deck | circuit | runs | gives |
|---|---|---|---|
| `model_lf` | lf alone at the lock voltage | AC, 1 kHz to 10 GHz | R, C1 and C2 of the filter, fitted to its admittance from 1 kHz to 100 MHz |
| `model_vco` | QVCO, bias, vreg, both clkbuf with 150 fF on each lane, the Q tap's MIM dummy, both div2_cml and div6_tspc (held in reset) with the macro's wire loads, and vtune straight from a source | two transients of 5 ns read from 2.5 to 5 ns | Kvco and the tank core's capacitance on vtune |
| `model_ripple` | the clock chain of `model_vco` with div6_tspc counting, vtune held at the lock voltage, and 20 mV pp at 10 MHz on vdd from time zero | one transient of 160.5 ns read from 60 to 160 ns | the 10 MHz tones of the tank's timing (pushing) and of each path's delay: tank to i_p (each edge), tank to the divider tap, tap to d15, d15 to fb |
| `model_pump` | pfd, cp and lf wired as in the macro, fb from div6_tspc on vclk fed by a div2_cml at 25 uA from a 3 GHz sine through 1 kohm, and the reference through sg13g2_buf_4 and 50 ohm | stage 0 has the AC admittance of the idle pump and one 9 ns run, stage 1 six runs of about 6 ns | the pump's output capacitance, the single-comparison slope near lock (I_eff), the lock point, div6_tspc's delay slope on vclk, the move of the lock point with vclk, and vclk's running current |
| `model_vreg` | bias and vreg on vdd, div6_tspc in reset, the pfd with ref and fb low, the pump's first gates, and a resistor on vclk for the rest of the running current from `model_pump` | operating point, AC at 10 MHz | vdd-to-vclk transfer at 10 MHz, magnitude and phase |
| `model_pump_ripple` | pfd and cp wired as in the macro, ib_cp and vref from the bias block, vtune held at the lock voltage, vclk clean, the reference through sg13g2_buf_4 and fb through sg13g2_buf_2 on vclk | a clean 13.5 ns run for the drivers' skew, then two runs of 140.5 ns read from 40 to 140 ns, with fb at the lock point's phase error: one with 20 mV pp at 10 MHz on vdd, and one on a clean supply with fb's phase swung by 3 ps at 10 MHz | the 10 MHz tone of the pump's current into vtune, and the detector and pump's gain at 10 MHz |
| `model_loop` | the linear loop below | two AC sweeps, 10 kHz to 1 GHz | closed-loop and error transfers |

In `model_vco` the capacitance run ramps vtune at 10 mV/ns, and the extra source current over the ramp gives the tank core's capacitance with the ring running.

In `model_ripple` everything on the deck, bias and vreg included, sits on the rippling vdd, and the band and trim levels follow it as logic on vdd would. The record starts at 60 ns because vclk is still settling from the ring's start before that. It moved by 8.8 mV from 10 to 60 ns at the slow corner, and div6_tspc's tone read from 20 ns was 25 % below the settled one. Each edge train is timed against a grid of its own mean period, and a least-squares fit of a constant, a line and a sine and cosine at 10 MHz over one ripple period gives its tone. A path's tone is its output train's tone less its input train's, and each is divided by the supply's own tone, fitted in the same way, so the phases are against vdd. Pushing at 10 MHz is the tank's tone times -j w f_out. The i_p edges are taken at half the mean supply, as the ripple bench takes them.

In `model_pump_ripple` the pump's current is averaged over each reference period, from 2 ns before a reference edge to 2 ns before the next, so every pulse's charge is kept, and the tone of those means is corrected for the averaging (0.3 %). fb sits at `pump_lock_offset_ps` behind the reference, where `model_pump` found zero net charge, and the bench stops if the ripple run's fb less ref is more than 2 ps from it. The reference and fb are clean, so only the pump and the bias lines feeding it see the ripple. In the gain run, fb's source moves each edge by 3 ps sin(wt) at 10 MHz about the same lock point, with vdd clean. The phase error is read at each reference edge from the edges at the detector's inputs, the current is averaged over the reference periods centred on those edges, and the gain at 10 MHz, K_10, is the ratio of their tones, -I / (e f_ref), in amperes as I_eff is. A running pump gives the same slope at DC (see the note on the model's ripple jitter), so the whole loop takes it. The tank core's own current into vtune is not measured. With vtune held, the tank core puts a slow current of about 100 nA peak into it for the first few hundred nanoseconds, and its 10 MHz tone over one ripple period came out between 2 and 7 uA/V at the slow and typical corners, depending on where the record started, which is 0.3 to 0.9 ps pp through the loop.

In `model_pump`, div6_tspc's first fb edge after reset comes early. At typical it comes 0.34 ns after the release, and the next one 2.15 ns later. Stage 0 finds the first regular edge and the reference's own delay, and stage 1 meets the early edge with a reference pulse of its own, so the detector is clear before the measured comparison. The measured comparison is placed at about -20, -10, +10 and +20 ps of phase error (fb less ref), and the net charge is integrated over one reference period around it. The vclk runs step vclk by 15 mV each way. Their reference follows div6_tspc's expected move of 1.1 ns/V, so they land within a few picoseconds of zero, where the lock point's move is read against the cubic through the four nominal points.

## Equations

The loop is written in phases (radians) with magnitudes throughout, because the macro's pump wiring makes the loop negative whatever the sign of Kvco.

- Detector and pump: K_pd = |K_10| / 2 pi, where K_10 is the running pump's gain from the gain run of `model_pump_ripple`. I_eff = -dQ/dt_e, the slope of net charge per cycle against phase error between the single comparisons of `model_pump` at -10 and +10 ps, is printed beside it with the bandwidth, peaking and ripple jitter that it would give.
- Filter: Z(s) = 1 / (s C2 + s C1 / (1 + s R C1)), where C2 is the fitted filter C2 plus the tank core's and the pump's capacitance and the macro's 10 fF route (`cw_vtune` in `spice/kisqua.spice`).
- Oscillator: 2 pi |Kvco| / s. Divider: 1/N with N = 24.
- Open loop G(s) = K_pd Z(s) 2 pi |Kvco| / (s N). Closed loop H = G / (1 + G), from reference phase to output phase over N. Error transfer E = 1 / (1 + G), from an oscillator phase disturbance to the output.
- At 10 MHz the ripple terms take K_10 as a complex number. G at 10 MHz is turned by K_10's phase, and H and E follow from it.

`bw_mhz` is where |H| falls through -3 dB above its peak, interpolated on a logarithmic frequency scale, and `peaking_db` is the largest 20 log |H|. The bench also prints the phase margin of G = H / (1 - H), and it stops if the margin is outside 0 to 90 degrees, which is how a reversed loop shows.

The ripple is vdd = V cos(wt) with 20 mV pp at 10 MHz. Each term is a complex output timing per volt of vdd (positive is later), and vclk sees vdd through H_v, the measured vdd-to-vclk transfer:

| term | output timing per volt |
|---|---|
| push | E x the free-running tank's timing tone |
| buf | the tone of the lane output edge's delay behind the tank, straight to the output |
| tap | -H x the tone of the divider tap's delay behind the tank |
| cml | -H x the tone of d15's delay behind the tap (both div2_cml) |
| div6_delay | -H x the tone of fb's delay behind d15, with vclk from vreg and d15's swing on the same supply |
| pump | +H x the tone of the pump's current into vtune / (K_10 f_ref) |
| pfd | +H x H_v x the lock point's slope on vclk (fb less ref) |

A delay in the feedback path moves fb, and the loop moves the oscillator the other way. A current into vtune moves the lock point: the loop settles where the detector and pump take it out again, at a phase error of the current over K_10 f_ref, where K_10 f_ref is the pump's gain at 10 MHz in amperes per second of phase error. `ripple_jitter_ps` is 20 mV x |sum| for the worse of the lane output's two edges (each edge's sum is printed too), and `ripple_linear_sum_ps` adds the magnitudes of that edge's terms as a bound. `ripple_fb_vdd_ps` is the tap and cml terms together. The Q lane is taken to move as the I lane does, because both buffers see the same vdd.

## Results

Model with parameters from the schematic at each corner and the 120 uA pump, `signoff sim signoff/kisqua.toml model --corner CORNER` on commit b3eeac2. Tones are magnitudes with their phase against vdd in degrees. The rows with I_eff give the loop with the single-comparison slope in place of the running pump's gain.

| figure | typical | slow | fast |
|---|---|---|---|
| Kvco at lock (MHz/V) | -194.6 | -204.6 | -189.1 |
| K_pd in the loop (uA/rad) | 26.33 | 26.46 | 27.99 |
| detector-pump gain near lock, I_eff (uA) | 126.0 | 128.2 | 129.0 |
| I_eff over 120 uA | 1.05 | 1.07 | 1.08 |
| slope between -20 and +20 ps (uA) | 125.1 | 127.8 | 128.3 |
| detector-pump gain at 10 MHz (uA) | 165.4 | 166.2 | 175.9 |
| detector-pump gain at 10 MHz (degrees) | 0.7 | 0.9 | 0.4 |
| gain at 10 MHz over I_eff | 1.31 | 1.30 | 1.36 |
| fb's phase swing in the gain run (ps) | 3.00 | 3.00 | 2.99 |
| lock point, fb less ref (ps) | -0.3 | 8.5 | 4.4 |
| R (kohm) | 11.94 | 13.39 | 10.65 |
| C1 (pF) | 50.0 | 55.0 | 45.0 |
| C2 of the filter (pF) | 0.312 | 0.342 | 0.282 |
| tank core on vtune, ring running (pF) | 0.317 | 0.330 | 0.400 |
| pump output, idle (pF) | 0.182 | 0.182 | 0.173 |
| C2 in the model, with the 10 fF route (pF) | 0.821 | 0.864 | 0.864 |
| closed-loop -3 dB bandwidth (MHz) | 3.23 | 3.93 | 3.00 |
| peaking (dB) | 0.68 | 0.50 | 0.87 |
| phase margin (degrees) | 75.3 | 74.0 | 74.3 |
| bandwidth with I_eff (MHz) | 2.44 | 2.95 | 2.21 |
| peaking with I_eff (dB) | 0.84 | 0.62 | 1.11 |
| closed loop H at 10 MHz (dB) | -12.50 | -11.22 | -13.16 |
| H at 10 MHz (degrees) | -110.4 | -113.1 | -110.2 |
| error transfer E at 10 MHz (dB) | 0.87 | 1.11 | 0.79 |
| E at 10 MHz (degrees) | 11.6 | 12.9 | 10.8 |
| H at 10 MHz with I_eff (dB) | -15.03 | -13.68 | -16.03 |
| E at 10 MHz with I_eff (dB) | 0.71 | 0.91 | 0.62 |
| vdd to vclk at 10 MHz, model_vreg (dB) | -29.7 | -24.2 | -33.5 |
| vdd to vclk at 10 MHz, model_vreg (degrees) | 24.3 | 12.8 | 29.0 |
| vdd to vclk at 10 MHz, model_ripple (dB) | -30.5 | -26.1 | -33.6 |
| vclk running current (mA) | 0.404 | 0.311 | 0.357 |
| I lane duty cycle, i_p above vdd/2 (%) | 50.2 | 50.7 | 50.0 |
| div6_tspc on vclk, DC (ps/V) | -1241 | -1631 | -550 |
| lock point on vclk, DC (ps/V) | 607 | 115 | 58 |
| pushing at 10 MHz (MHz/V, degrees) | 19.1 at 19 | 10.1 at 153 | 33.3 at 18 |
| tank to i_p rising edge at 10 MHz (ps/V, degrees) | 100.7 at -175 | 91.5 at -170 | 90.9 at -175 |
| tank to i_p falling edge at 10 MHz (ps/V, degrees) | 68.9 at -177 | 40.6 at 171 | 65.2 at -176 |
| tank to divider tap at 10 MHz (ps/V, degrees) | 85.7 at -175 | 68.2 at -175 | 79.7 at -176 |
| tap to d15, both div2_cml, at 10 MHz (ps/V, degrees) | 8.8 at -100 | 54.7 at -6 | 11.9 at -133 |
| d15 to fb, div6_tspc, at 10 MHz (ps/V, degrees) | 331.3 at -164 | 427.1 at -170 | 157.7 at -164 |
| pump current into vtune at 10 MHz (uA/V, degrees) | 15.3 at -159 | 18.6 at -174 | 10.3 at -139 |
| pump ripple run, mean current as phase error (ps) | 3.5 | 0.6 | 0.1 |
| random jitter, estimate (ps rms) | 0.448 | 0.244 | 0.610 |
| ripple_push_ps | 1.12 | 0.61 | 1.94 |
| ripple_buf_rise_ps | 2.01 | 1.83 | 1.82 |
| ripple_buf_fall_ps | 1.38 | 0.81 | 1.30 |
| ripple_tap_ps | 0.41 | 0.37 | 0.35 |
| ripple_cml_ps | 0.04 | 0.30 | 0.05 |
| ripple_fb_vdd_ps (tap and cml) | 0.42 | 0.10 | 0.39 |
| ripple_div6_delay_ps | 1.57 | 2.35 | 0.69 |
| ripple_pump_ps | 1.75 | 2.46 | 1.03 |
| ripple_pfd_ps | 0.09 | 0.04 | 0.01 |
| ripple_jitter_rise_ps | 2.79 | 1.96 | 3.51 |
| ripple_jitter_fall_ps | 2.20 | 0.88 | 3.08 |
| ripple_linear_sum_ps (bound) | 7.00 | 7.96 | 5.89 |
| ripple jitter with I_eff in the loop (ps) | 2.83 | 1.68 | 3.52 |
| ripple_jitter_ps, worse edge (limit 4) | 2.79 | 1.96 | 3.51 |

The detector and pump give 1.05 to 1.08 times the nominal 120 uA in single comparisons near lock, and the running pump 1.30 to 1.36 times that, at a phase under 2 degrees at 10 MHz. With the running gain the closed loop's bandwidth is 3.00 to 3.93 MHz, inside the specification's 2 to 4 MHz, with 0.50 to 0.87 dB of peaking and a phase margin over 70 degrees. With I_eff the bandwidth would be 2.21 to 2.95 MHz, and the peaking at fast 1.11 dB.

The ripple jitter is 2.79, 1.96 and 3.51 ps pp at typical, slow and fast, against the specification's 4 ps. At slow the pump's current into vtune carries the largest term (2.46 ps) and div6_tspc's delay the next (2.35 ps), and the two nearly cancel. At typical the lane driver's own delay is the largest term (2.01 ps), and at fast the pushing (1.94 ps) and the lane driver's delay (1.82 ps) are. The lock point's move with vclk gives under 0.1 ps at every corner. The note on the model's ripple jitter compares these figures with the transistor loop.

## Run time

CPU seconds of each deck's ngspice run (the script's own children), one thread a run, with other runs sharing the machine's eight cores:

| deck | typical | slow | fast |
|---|---|---|---|
| lf | 0.2 | 0.2 | 0.2 |
| vco | 23.2 | 21.7 | 25.6 |
| pump stage0 | 9.5 | 8.1 | 8.6 |
| pump stage1 | 36.6 | 30.9 | 25.2 |
| vreg | 2.9 | 3.0 | 2.7 |
| ripple | 314.8 | 254.1 | 290.0 |
| pump ripple stage0 | 8.4 | 8.2 | 8.2 |
| pump ripple stage1 | 85.6 | 82.7 | 78.2 |
| pump ripple stage2 | 84.7 | 84.5 | 78.5 |
| loop | 0.2 | 0.2 | 0.2 |
| total | 566.2 | 493.7 | 517.5 |
| noise estimate (minutes) | 2.36 | 2.14 | 2.39 |

The whole bench took 11.8, 10.4 and 11.0 minutes of wall-clock time at typical, slow and fast, inside the bench's 20-minute allowance. The clock chain's ripple run costs most, 250 to 320 s of CPU for 160 ns, and each of the pump's two long runs about 80 s.
