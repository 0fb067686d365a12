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
| start direction | first 10 after the ring has started | vtune moves at least 10 mV in the direction sign(phase error) x sign(kvco) |
| VCO count | last 20 | exactly 24 rising vco crossings in every cycle |
| pairing | last 20 | every ref edge that opens a cycle has its fb edge, and no fb edge is left over |
| phase error span | last 20 | at most 10 ps |
| mean phase error | last 20 | within +-50 ps |
| vtune span | last 20 | under 2 mV |

The start direction compares two vtune samples, both taken as the others are, ten reference cycles apart. The first is the sample ahead of the first ref edge that falls after the ring has started, and the sign of the first paired phase error from that edge on gives the direction that corrects it. The ring counts as started at the end of the first VCO cycle whose amplitude (half its peak-to-peak) reaches 90 % of the median cycle amplitude over the last 20 reference cycles. The ten cycles must end before the last 20 begin, or the check fails.

The samples are compared like with like because the varactors rectify the swing. While the ring builds up, the mean of vtune over a VCO period moves by about 2 mV with no pump current at all, so the preset value at time zero is no baseline. The 10 mV floor is set well above what a dead pump moves in ten cycles (the rest of that step after the ring has started, and leakage under 15 nA, which is about 0.01 mV). A working pump moves vtune by tens of mV in that time. With a 100 ps error the proportional path alone is about Icp x R x 100 ps / 4 ns = 60 mV while the pump is on, and a linear model of the loop (200 uA, 12 kohm, 50 pF with 0.75 pF, -155 MHz/V) puts the sample ten cycles in about 38 mV from the first.

Note that the check sees the pump's whole move only when the ring has started before the first ref edge. A ring that is still building up at that edge pushes the first sample to a later edge, after the first pump pulses, and the move left to see is smaller. The loop bench kicks the ring at time zero and places the first ref edge after the divider's release at 2 ns, so this should not arise there.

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

`tests/test_lock.py` builds synthetic records in the test: a loop that settles to 2 ps (passes), a 100 ps drift, a dead pump from 100 ps and from 30 ps whose ring starts in the record (a 2 mV rectification step and a 0.5 uA leak, both in the correcting direction, fails), a live pump with the same ring start (passes), a reversed pump, a steady move of 6 mV and of 14 mV in the correcting direction and of 14 mV against it, the time at which a known ring envelope counts as started, a ring that reaches its amplitude only near the end, a cycle of 23 or of 25 VCO cycles, a 2.5 mV vtune bump at the sampling phase and the same bump between samples, early and late pairing, a missing or extra fb edge, and power against a known current. `tests/test_loop.py` runs the post on written files, including a missing column, a garbled line, a missing or contradictory kvco_sign and a run that is too short.
