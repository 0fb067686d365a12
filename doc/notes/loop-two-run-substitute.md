# Loop: the two-run substitute at slow and fast

The whole transistor loop takes 39 to 44 CPU-minutes a corner, so at every corner but typ_1p20V_27C the `loop` bench runs the specification's two-run substitute in its place: a settling run of the loop with a behavioural oscillator and dividers fitted at that corner, and ten reference cycles of the whole macro on transistors, started in lock. At typical the bench runs `benches/loop.sp` as before, judged by the same lock rule. The bench is the command bench `python3 -m kisqua.loop_bench`, which takes the corner's header and cells from signoff and runs its decks in the run folder. `locked` at slow and fast is 1 only when both runs pass.

At typical the command bench hands ngspice `benches/loop.sp` with the corner's header and cells included after its title, where signoff's deck bench had inlined the deck's includes and dropped its comments. The circuit and control block are the same, but the text is not, so the typical run was repeated once on commit 5dfbcc2 (`signoff sim`, schematic): locked 1, static phase error 0.86 ps, span 0.14 ps, vtune span 0.005 mV, 34.0 mW and a lock voltage of 0.6288 V, as in CI's run of commit 5ca55c1, in 1512 s of CPU.

## Runs

Each corner runs three ngspice decks, one after the other.

| run | deck | circuit | simulated |
|---|---|---|---|
| fit | `benches/loop_cycles.sp`, stage 0 | whole macro, vtune held at two levels, divider released at 20 ns | 23.4 ns |
| ten cycles | `benches/loop_cycles.sp`, stage 1 | whole macro, vtune and C1 at the lock voltage, ten reference cycles | 61.6 ns |
| settling | `benches/loop_settle.sp` | detector, pump, filter, bias and vreg on transistors around the fitted `qvco_phase` model | 9.5 ns and 350 ns |

The fit run takes the place of the loop bench's two 20 ns lock-voltage runs and its 45 ns start run. Both transistor runs start the ring as the loop bench does and hold vtune's mean through a bench switch and 1 kohm from a source. C2 is some 30 ohm at 6 GHz, so vtune keeps its closed-loop ripple under the hold.

## Fit

The fit run holds vtune 20 mV below the corner's preset lock voltage (the `vt_slow`, `vt_fast` parameters of `benches/loop.sp`) up to 13 ns and 20 mV above it after that, with the divider in reset. It reads the frequency over the VCO cycles between 10 and 13 ns and between 17 and 20 ns, each with vtune's mean over the same cycles. The divider is then released, and the run gives the first fb edge, fb's rise from 20 to 80 % of vclk, the divider chain's delay and the reference driver's delay from a single reference edge 3 ns after the release. The chain's delay is walked back from the fb edge through the latest rising edge of div6_tspc's, each div2_cml's and the tap's input, to the tank's rising crossing, so a stage that switches on its input's falling edge counts half an input period more.

The ring's start moves the frequency by several MHz over its first 30 ns, in the same way at every vtune. Two runs held at 0.541 and 0.581 V at the slow corner (schematic, by hand outside the sign-off) each moved by 5 MHz between 4 and 36 ns, while their difference stayed at 8.69 MHz within 0.03 MHz. A step of vtune settles with a further tail of about 3 ns. The fit run's two levels are read 7 ns apart and give a gain 17 % low (-178 against -215 MHz/V at slow), so that gain only places the ten-cycle run. The gain for the model comes from the fit run's first level and the ten-cycle run's held level, both read between 10 and 13 ns and neither stepped, so the drift drops out. The late window's pair stands in where the held level lies within 10 mV of the first level.

The model card `qvco_fit` is written into the run folder as `qvco_fit.spice`:

- the band's two table entries lie on the line with that gain through the ten-cycle run's late reading (17 to 20 ns), the reading nearest the closed loop in time;
- `fb_edge` gives fb's measured 20 to 80 % rise, which for the tanh edge is 0.2206 fb_edge reference periods;
- the chain's delay is a lossless line after the model's fb (`model/fb_delay.spice`), since the model's fb has none.

The model's vtune load is its default 0.35 pF, not fitted.

## Ten cycles

The ten-cycle run holds vtune at the lock voltage of the fit run's line and starts C1 there. The divider is released at 20 ns as in the fit run. The first fb edge is expected where the fit run had it, less the phase that the oscillator gains at the lock voltage over the fit run's two levels, a few ps. The first reference edge is placed on it with the smallest error of at least 25 ps that keeps the reference edge a quarter of a VCO period or more from every tank crossing, so the run's small phase moves cannot split a count. The hold lets go 1.5 ns before that edge.

`kisqua/loop_cycles.py` judges the first ten reference cycles:

| check | requirement |
|---|---|
| counts | exactly 24 rising tank crossings in each cycle, and each opening ref edge paired with its own fb edge |
| started in lock | start error within 100 ps, first vtune sample within 1 mV of the held level |
| vtune | at least 2 mV of move between the samples ahead of the first and the eleventh ref edge, in the direction sign(start error) x sign(kvco) |
| charge | at least 10 fC into the filter's two capacitors between the same samples, in that direction |

vtune is sampled as the lock rule samples it. The charge is read from the current in each MIM capacitor's 55 mohm series resistor of the kit's model, so it is the pump's net charge less what sits on the varactors and wires (vtune's move times some 0.4 pF). The gain's sign is the fit's. `tests/test_loop_cycles.py` shows a dead pump with a 15 nA leak and a reversed pump failing, and a factor of 2 in the pump's charge reading as 2.

The first try held vtune through 10 ohm. vtune's 6 GHz ripple then appeared only when the hold let go, and its mean moved by -1.05 mV at slow and +4.3 mV at fast before the first sample, more than a dead pump's floor. The 1 kohm hold leaves it within 0.02 mV.

## Settling run

`benches/loop_settle.sp` wires bias, vreg, pfd, cp and lf as in the macro, with the macro's wire loads and the loop bench's 10 fF on fb, and the reference through the same driver. The model's fb goes through the delay line to the detector. The run finds the first fb edge with the reference still, places the reference 100 ps before it, and starts vtune and C1 10 mV on the slow side of the model's lock voltage, as the whole loop starts. It runs 350 ns with a 10 ps largest step, and `lock.judge_phase` applies the lock rule. The VCO edges for the counts come from the model's phase node, one every 24th of an fb cycle, aligned with fb's rising phase, and the ring counts as started from time zero.

## Results

One run of `signoff sim signoff/kisqua.toml loop --corner CORNER --samples 0` at each corner on commit 5dfbcc2. Schematic figures come from the fit and ten-cycle runs of the macro, model figures from the settling run.

| figure | run | source | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|---|
| locked | both | | 1 | 1 |
| settle_locked | settling | model | 1 | 1 |
| static_phase_error_ps (settle_static_phase_error_ps) | settling | model | 9.34 | 8.53 |
| settle_phase_error_span_ps | settling | model | 0.52 | 0.42 |
| settle_vtune_span_mv | settling | model | 0.056 | 0.021 |
| cycles_counts_min, cycles_counts_max | ten cycles | schematic | 24, 24 | 24, 24 |
| cycles_start_error_ps | ten cycles | schematic | 28.6 | -31.8 |
| cycles_end_error_ps | ten cycles | schematic | -1.95 | -12.2 |
| cycles_vtune_move_mv | ten cycles | schematic | -6.35 | +19.2 |
| cycles_charge_fc | ten cycles | schematic | -45.9 | +78.3 |
| correction sign (cycles_correction_ok) | ten cycles | schematic | right (1) | right (1) |
| power_mw (cycles_power_mw) | ten cycles | schematic | 27.99 | 39.80 |
| fit_kvco_mhz_per_v | fit and ten cycles | schematic | -215.2 | -198.1 |
| settle_vtune_lock_v | fit and ten cycles | schematic | 0.5630 | 0.6446 |
| fit_chain_delay_ps | fit | schematic | 945 | 673 |
| fit_fb_rise_ps | fit | schematic | 133 | 77 |

In CI's run of commit 6480339, with qmon's third cut in the macro, the settling run at fast counted 25 VCO cycles in one of the last 20 reference cycles and the bench printed locked 0; the count was a VCO edge drifting 0.02 ps across a ref edge, not a slip, and the count now cuts its cycles away from the VCO edges (note: lock count at a VCO edge). That run's record judged again gives locked 1 with the same 8.53 ps, and CI's run of commit 18b9888 gave locked 1 at slow and fast with the same figures.

The power matches the whole loop's 28.0 and 39.8 mW at slow and fast (CI's run of commit 5ca55c1), which was read over its last 20 cycles in lock. The static phase error does not: the whole loop gave 1.28 and 3.94 ps there. The model's fb crosses 30 to 60 % of vclk within 2 ps of div6_tspc's edge but has a longer foot and reaches the top sooner, and the model puts no tank feedthrough on vtune and no div6_tspc current on vclk. Which of these sets the 5 to 8 ps has not been found. The figure is the stretch row's, and both lie far inside its 40 ps.

The gain is 5 % above the model bench's fit (-204.6 and -189.1 MHz/V), which reads it between 2.5 and 5 ns after the ring's start.

On the step: a 450 ns settling run at slow with the card of an earlier fit (by hand, outside the sign-off) read 9.04, 8.82 and 8.81 ps of static phase error with largest steps of 3.3, 10 and 20 ps. At 20 ps vtune's span rose from 0.05 to 0.53 mV, and at 50 ps the run failed the lock rule (span 3.3 ps, vtune span 4.3 mV).

## CPU

CPU seconds of each ngspice run, as the bench prints them (`cpu_*_s`), on a machine shared with other workers.

| run | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|
| fit | 77 | 93 |
| ten cycles | 207 | 222 |
| settling | 144 | 204 |
| total | 428 (7.1 min) | 519 (8.6 min) |

An earlier run of the same decks took 439 and 510 s, so a corner stays under the budget's 12 CPU-minutes with about 30 % to spare. The ten-cycle run costs most, 21 ns with vtune held and then 40 ns of closed loop.
