# Phase-domain oscillator model

`model/qvco.va` (module `qvco_phase`) is the QVCO and the divider chain in one Verilog-A block for OpenVAF. It never resolves 6 GHz. Its state is the phase of fb in cycles, so a reference cycle costs the simulator a few dozen time points instead of the 1200 that a 6 GHz waveform needs. It is written with `ddt` only, because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` but gives wrong results with them. `make` compiles it to `build/qvco.osdi`, and the decks load it with `pre_osdi` in their control block.

## Equations

The band and trim codes are read from the bit voltages as levels between 0 and vdd, so a code is a real number only while a bit switches.

    f(band, vtune) = f_low(band) + (f_high(band) - f_low(band)) * s(vtune) + f_shift

f_low and f_high are the band's frequencies at the low and high ends of the tuning window (v_low, v_high), interpolated linearly between whole codes. s is the share of the band's span reached at vtune. It is piecewise linear through 0, shape1, shape2, shape3 and 1 at the window's quarter points, and the end segments carry on beyond the window. Every band takes the middle band's shape.

The phase node integrates the frequency while the divider runs:

    d(phi)/dt = run * f / divide
    fb = vclk * (1 - tanh(cos(2 pi phi) / fb_edge)) / 2

run is the level of div_rst_n. While it is low, a conductance pulls phi back to zero within t_reset, where fb is low, and after the release the first rising fb edge comes a quarter of an fb period later. fb_edge = 0.02 gives edges of about 28 ps at 250 MHz.

fb follows the phase directly. An earlier version took fb from a node that tracked the level within 1 ps, so that the time step would see its edges, but the trapezoidal rule rang on that node after every edge (note: logic bench run time). The charge of the level now sits on a node of its own behind a conductance, where it still sets time points at each edge and adds no time constant.

The quadrature error is an output voltage, 1 V a degree, positive when Q lags:

    qerr = lag(trim) + qerr_raw - 90

lag is piecewise linear through the trim bench's six points. qerr_raw stands for the coils' own error.

| parameter | default | meaning |
|---|---|---|
| f_low0 to f_low31, f_high0 to f_high31 | 0 | band table, from the model card |
| v_low, v_high | 0.3, 0.9 V | window ends of the table |
| shape1, shape2, shape3 | 0.25, 0.5, 0.75 | share of the span at the quarter points |
| f_shift | 0 | moves every band (instance parameter) |
| lag0, lag16, lag31, lag32, lag47, lag63 | 79.20 to 100.85 deg | Q lag at those trim codes |
| qerr_raw | 0 | extra Q lag in degrees (instance parameter) |
| divide | 24 | |
| c_vtune | 0.35 pF | varactors seen from vtune while the ring runs |
| fb_edge, t_reset, scale | 0.02, 10 ps, 1 pC | edge width, reset pull, charge of one cycle on the phase node |

The band table defaults to zero, so a deck without the model card gets no fb at all rather than a plausible wrong frequency.

| port | direction | meaning |
|---|---|---|
| vtune | in | tuning voltage, loaded by c_vtune |
| band4 to band0, trim5 to trim0 | in | codes on vdd levels |
| div_rst_n | in | divider released while high |
| fb | out | divided clock on vclk levels, for the detector and the logic |
| qerr | out | quadrature error, 1 V a degree, for the qmon model |
| vclk, vdd, vss | supply | fb level, code threshold reference, ground |

## Model card

`model/qvco_typ.spice` holds the card `qvco_typ`. It is written by `python3 -m kisqua.qvco_table` from the tune bench's `tune_points.txt` at typ_1p20V_27C (schematic, CI's `signoff run` of commit d532ef0), and its first line says so. The fit takes both window ends of every band and the middle band's three inner points. The same command can write a card for any corner from that corner's tune record, which is how the model is meant to follow the corners.

| figure (model, card qvco_typ) | value |
|---|---|
| band nearest 6.000 GHz at vtune = vref (0.6 V) | 12, at 5.9977 GHz |
| next nearest | 11, at 6.0258 GHz |
| vtune for 6.000 GHz in band 12 | 0.588 V |
| Kvco there | -188.5 MHz/V |

The trim law comes from the trim bench at typical (band 16, 0.6 V) as recorded in the QVCO design note, and is the Verilog-A default rather than part of the card.

## qmon model

`model/qmon.spice` (subcircuit `qmon_model`) takes qerr in place of the four phases and follows the transistor cell's law in codes. With chop low the trip code is centre + gain x (qerr + cal x cal_angle), with chop high centre - gain x (qerr + cal x cal_angle), so chop reverses the detector and the cal angle but not centre, which stands for the comparator, DAC and load offsets. The detector, the cal step and en settle through 1.2 ns and the offset code and chop through 0.3 ns. The comparator decides on the falling clk edge, holds the decision on cmp_out and is cleared while en is low.

## Logic bench

`benches/logic.sp` closes the loop around kisqua_ctrl, which runs in Icarus through d_cosim. `python3 -m kisqua.logic_bench` compiles rtl/*.sv with iverilog (with a 1 ps timescale, which the RTL does not set), writes each case's parameters and register writes into its own run folder, runs the cases two at a time and judges them from the dump that eprvcd writes of the logic's ports and the detector's digital inputs. It is the command bench `logic` in signoff/kisqua.toml.

The loop holds the reference (250 MHz, 30 ps edges, through 100 ohm), the detector model, the pump model with cal_hold parking vtune at vref through 1 mS, the filter (12 kohm, 50 pF, 0.55 pF plus the oscillator's 0.35 pF), the oscillator and the qmon model with a 5 mV comparator offset. The detector's up output drives the pump's dn input because Kvco is negative (see the loop polarity note). A bench switch between the pump and vtune opens the loop at t_open and a second one then holds vtune at v_hold through 1 kohm.

| case | start | what it checks |
|---|---|---|
| cold_start | vtune 0.25 V, qerr_raw 3 deg | lock high at 24000 reference cycles, band 12 (nearest by the card), phase error settled over the last 20 cycles by the lock rule's span and mean, trim residual under 1 degree in the model, monitor reading sign at forced trim codes 8 and 56, then lock held for the allowed time with the loop opened at 6.000 GHz |
| failed_search | vtune 0.9 V, f_shift 0.75 GHz | cal_fail high at the end and lock never high |
| lock_loss | vtune 0.95 V | lock high when the loop is opened at 24000 cycles with vtune held for 6.002 GHz, and low within the allowed time |

The allowed time is two fb cycles of difference at the 2 MHz offset (24 us) plus 1 us for vtune to reach the held value and for the synchronisers. The script prints `failures` (checks failed over all cases) and `failed_search_flagged`, and exits non-zero when a run fails, a file is missing or a line is unreadable.

## Results

Model, typ_1p20V_27C, `signoff sim signoff/kisqua.toml logic --out build/signoff/logic` on the RTL of the logic branch as merged here.

| figure | value |
|---|---|
| band search, cold start | 16, 8, 12, 10, 11, then the neighbours 10, 11 and 12, band 12 from 71.7 us |
| cal_hold released | 80.1 us |
| lock asserted | 92.42 us |
| phase error, 20 cycles before 96 us | mean 0.32 ps, span 0.46 ps |
| trim search | 32, 16, 24, 20, 22, 23, ending at 22 (-0.24 degrees in the model) at 94.2 us |
| monitor reading at forced trim 8 (-5.05 degrees) | -48 half codes |
| monitor reading at forced trim 56 (+11.46 degrees) | +86 half codes |
| lock with the loop opened at 6.000 GHz | held for the 26 us to the end of the run |
| failed search (every band 0.75 GHz up) | bands 16, 24, 28, 30, 31, then 30 and 31, cal_fail at 71.6 us, lock never high |
| loss of lock, loop opened at 96.0 us with the oscillator held at 6.002 GHz | lock cleared 24.06 us later (25.0 us allowed) |
| failures, failed_search_flagged | 0, 1 |

The phase error settles from -8.5 ps at 82 us to within 0.7 ps by 84 us, about 4 us after cal_hold is released. The readings are T0 - T1 in half codes, so the model gives 9.5 half codes a degree at -5 degrees and 7.5 at +11.5 degrees, because the ladder's steps grow with the code.

## Run time

The same run, with three cases, two at a time, on a machine shared with other workers. CPU time is the ngspice process's own, Icarus included.

| case | simulated | CPU | time points |
|---|---|---|---|
| cold_start | 127.6 us | 841 s | 3.21 million |
| failed_search | 82.4 us | 605 s | 2.17 million |
| lock_loss | 122.0 us | 784 s | 3.23 million |

The whole bench took 23.7 min of wall time. Most of the simulated time is the logic's own waits and counts: the band search alone is eight windows of 2048 reference cycles. A reference cycle takes about 100 time points. Each ref edge needs some 30, because the reference source, the detector's input capacitance and its 1 ps squaring stage all resolve the 30 ps edge, and the step then doubles its way back up to 1 ns. The fb edges and the pump pulses take most of the rest.

Sampling the profile of a short run gave about two thirds of the CPU to ngspice's device loading and a seventh to the kernel, which switches between ngspice and the Icarus thread at every digital event. The oscillator itself took 3 %. The first deck also instantiated the bias and vreg models, whose B-sources cost a third more CPU for the same simulated time, and they were replaced by sources.
