# Lock rule

The loop benches judge lock from their own record with `python3 -m kisqua.loop`, run as the post script in the run folder. The rule itself is in `kisqua/lock.py`, so the transistor bench, the behavioural bench and the tests all use the same code. The rule follows finding R3 of the design review: a dead or reversed pump must fail from the bench's start (100 ps late, vtune 10 mV on the slow side).

## Record

The deck writes `loop.txt` with wrdata (`wr_singlescale`, `wr_vecnames`) and prints `kvco_sign = -1` (or 1), which the post reads from `run.log` in the same folder.

| column | signal |
|---|---|
| time | simulation time |
| ref | detector ref input, CMOS 0 to vdd |
| fb | detector fb input, CMOS 0 to vclk |
| vco | differential tank voltage p1i - n1i |
| vtune | tuning voltage |
| vclk | regulated clock rail |
| ivdd | supply current into the macro, positive |
| vdd | supply |

The post exits non-zero and prints no figure when a column or the kvco_sign line is missing, when the file cannot be parsed, or when the run holds fewer than 30 reference cycles.

## Edges

Rising edges are found by linear interpolation: ref at half of the median vdd, fb at half of the median vclk over the last 20 reference cycles, and vco at zero. Each ref edge is paired with the nearest fb edge within half a reference period. The phase error is the fb edge minus its ref edge, so it is positive when fb is late.

vtune is sampled once a reference cycle, a quarter of a reference period (1 ns) before each ref rising edge. That is far from the pump pulses, which start at the ref edge. Each sample is the mean over one VCO period ending there, because the varactors put 6 GHz feedthrough on vtune.

## Locked

The loop is locked when every check below passes. The last 20 reference cycles are the 20 cycles between the last 21 ref rising edges.

| check | cycles | requirement |
|---|---|---|
| start direction | first 10 | vtune moves at least 10 mV in the direction sign(phase error) x sign(kvco), from a settled start |
| VCO count | last 20 | exactly 24 rising vco crossings in every cycle, counted between points a fixed time (under one VCO period) ahead of each ref edge, in the middle of the widest gap the VCO edges leave (note: lock count at a VCO edge) |
| pairing | last 20 | every ref edge that opens a cycle has its fb edge, and no fb edge is left over |
| phase error span | last 20 | at most 10 ps |
| mean phase error | last 20 | within +-50 ps |
| vtune span | last 20 | under 2 mV |

The start direction compares the vtune sample ahead of the first ref edge with the one ahead of the ref edge that closes the tenth cycle, both taken as the others are. The sign of the first paired phase error gives the direction that corrects it. The first sample only counts from a settled start, which means both of these:

- the ring has started before the sample one reference period earlier begins. It counts as started at the end of the first VCO cycle whose amplitude (half its peak-to-peak) reaches 90 % of the median cycle amplitude over the last 20 reference cycles;
- that earlier sample and the first sample differ by at most 1 mV.

Otherwise the check fails. A start that is not settled cannot be told apart from pump action, because the varactors rectify the swing. In a 60 ns run of the loop bench at typical with the pump's bias cut (schematic, run by hand outside the sign-off), vtune's mean fell 40 mV within 1.2 ns of the ring's kick and recovered through R1 with a time constant of about 8 ns, to 1.8 mV below its preset. At the first ref edge (4.45 ns) it was still 26 mV below its final value. The step between samples a reference period apart fell below 1 mV about 24 ns after the kick, and the move left after that was 1.7 mV. A loop bench must therefore hold its divider in reset and its first ref edge until about 40 ns after the ring's kick, so the check has a settled start at every corner. Both loop benches place that edge earlier today (4.5 ns in `loop`, 1.4 ns in `loop_model`), so their start check fails until they are changed. A hand-run copy of `loop_model` at typical with the divider released at 38 ns and the first ref edge at 39.35 ns gave a settled start (0.00 mV), a correcting move of 42.9 mV and locked = 1. The same copy with the pump held off moved 0.00 mV and with the pump reversed 84.7 mV the wrong way, and both failed.

The 10 mV floor is well above what a dead pump moves in ten cycles from a settled start (the rest of the recovery, about 2 mV, and leakage under 15 nA, which is about 0.01 mV). A working pump moves vtune by tens of mV in that time. With a 100 ps error the proportional path alone is about Icp x R x 100 ps / 4 ns = 60 mV while the pump is on. A discrete-time estimate of the linear loop (200 uA, 12 kohm, 50 pF with 0.75 pF, -155 MHz/V) puts the sample ten cycles in about 38 mV from the first.

The earlier check compared vtune's preset at time zero with the tenth sample, so the shift that the rectification leaves on vtune counted as a pump's move. In the same dead-pump run that was 1.9 mV in the correcting direction, which passed the former 1 mV floor. The present check fails that run, since its start is not settled.

## Figures

| figure | meaning |
|---|---|
| locked | 1 when every check passes |
| static_phase_error_ps | magnitude of the mean phase error over the last 20 cycles |
| phase_error_span_ps | largest minus smallest phase error over the last 20 cycles |
| vtune_span_mv | largest minus smallest vtune sample over the last 20 cycles |
| counts_min, counts_max | fewest and most VCO cycles in one of the last 20 cycles |
| initial_direction_ok | 1 when the start direction check passes |
| power_mw | time average of vdd x ivdd over the last 20 cycles |
| ref_cycles | complete reference cycles in the record |

A phase figure that cannot be computed, because no fb edge paired, is left out, and locked is 0.

## Caveats

- A VCO edge that sits within the residual phase wobble of a ref edge can make two neighbouring counts read 23 and 25 although the loop holds. In lock the wobble is well under 1 ps against a 167 ps VCO period, so we accept the small chance.
- The detector switches ref at about half of vclk while the rule reads ref at half of vdd. With 30 ps edges on 1.2 V the rule sees fb about 3 ps earlier than the detector does. The static phase error is read with that offset.

## Tests

`tests/test_lock.py` builds synthetic records in the test: a loop that settles to 2 ps (passes), a 100 ps drift, a dead pump from 100 ps and from 30 ps whose ring starts in the record (a 2 mV rectification step and a 0.5 uA leak, both in the correcting direction, fails), a live pump with the same ring start (passes), a start whose vtune still recovers in the correcting direction, a step of 0.5 mV or of 2 mV either way between the two start samples, a pump pulse before the first ref edge, a record that begins too late for the earlier sample, a reversed pump, a steady move of 6 mV and of 14 mV in the correcting direction and of 14 mV against it, the time at which a known ring envelope counts as started, a ring that reaches its amplitude only after the first ref edge, a cycle of 23 or of 25 VCO cycles, a 2.5 mV vtune bump at the sampling phase and the same bump between samples, early and late pairing, a missing or extra fb edge, and power against a known current. `tests/test_loop.py` runs the post on written files, including a missing column, a garbled line, a missing or contradictory kvco_sign and a run that is too short.
