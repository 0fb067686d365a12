# Kisqua

Kisqua is a 6.0 GHz quadrature clock generator on IHP SG13G2 for a four-lane 12 Gb/s half-rate receiver.
It is an integer-N charge-pump PLL with a 250 MHz reference and N = 24. The oscillator is a ring of two LC
tanks coupled through transformers, so the passives set the frequency and the four phases sit 90 degrees
apart. Every analog block is a transistor schematic, and the whole loop runs in ngspice on them at the
typical corner, where it locks from a start 10 mV and 100 ps off lock. At the slow and fast corners lock
is shown by the specification's two-run substitute: ten reference cycles of the transistor loop started
in lock, and a settling run around a phase-domain oscillator fitted to the transistors at that corner.
The calibration logic is written in SystemVerilog and runs in ngspice around a loop model whose
oscillator is a phase-domain Verilog-A block. The quadrature monitor reads the error in degrees with a
gain that it measures from a calibration current, and the logic's trim search on the transistors sets
the quadrature within half a degree at every corner. A model bench fits the linear loop to the
transistors at each corner and gives the bandwidth, the ripple jitter and a random-jitter estimate. The
model's cold start at every corner and the drawn tank core are not built yet.

```
 ref 250 MHz --> pfd --up/dn--> cp --> lf --vtune--> qvco: qvco_core + qvco_feed + 2 transformers
                  ^                                    | tank I              | tank Q
                  |                                 clkbuf I             clkbuf Q --> q_p q_n (150 fF each)
                  |                                    |--> i_p i_n (150 fF each)  '--tap--> MIM dummy
                  |                                    '--tap--> div2_cml --> div2_cml --> div6_tspc --.
                  '------------------------------------------------ fb <-------------------------------'
 bias: currents, vbvar, vbcm, vref     vreg: vclk for div6_tspc and pfd     qmon: reads the phases (off in lock)
```

## Results

Every figure is from the transistor schematics with estimated wire loads and the kit's pre-layout
junction areas, except the `model` rows, which come from the linear loop model with parameters that the
bench measures on the schematic at each corner. Nothing is extracted yet. The columns are the corners
typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C. The `tankcore` and `monitor` figures come
from CI's `signoff run` of commit 18b9888 on a clean clone; their decks hold no pump, the one cell changed since.
The loop at typical is the whole transistor loop (320 ns closed); at slow and fast it is the
specification's two-run substitute, whose static phase error and spans come from the settling run
(detector, pump, filter, bias and vreg on transistors, the oscillator and dividers as a phase-domain
model fitted at the corner) and whose power comes from the ten reference cycles on transistors (note:
loop two-run substitute). Every other figure is from one `signoff sim` run of the named bench at each
corner on the cells committed here (the pump at 120 uA); the `loop`, `pump`, `ripple` and `model` runs
were made on commit 1cc87ec or later, with the same cells.

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| locked by the lock rule (1 = locked) | 1 | 1 | 1 | 1 | `loop` |
| static phase error, mean of the last 20 cycles (ps) | 3.31 | 21.8, settling run (part model) | 13.1, settling run (part model) | at most 40 (stretch) | `loop` |
| phase-error span, last 20 cycles (ps) | 2.28 | 1.28, settling run (part model) | 2.88, settling run (part model) | at most 10 (lock rule) | `loop` |
| vtune span, last 20 cycles (mV) | 1.21 | 0.24, settling run (part model) | 0.80, settling run (part model) | under 2 (lock rule) | `loop` |
| VCO counts and sign of the correction, ten cycles on transistors started in lock | | 24 in each, right sign | 24 in each, right sign | 24, right sign | `loop` |
| supply power in the loop (mW) | 34.0 | 27.9, ten cycles | 39.7, ten cycles | at most 40 at typical | `loop` |
| reference spur, worst point of the window (dBc) | -79.2 | -77.9 | -81.0 | at most -42 | `pump` |
| phase error at zero net pump charge, largest over the window (ps) | 7.2 | 13.7 | 8.4 | at most 20 (own row) | `pump` |
| lowest frequency in the window, all bands (GHz) | 5.487 | 5.326 | 5.660 | at most 5.85 | `tune` |
| highest frequency in the window, all bands (GHz) | 6.425 | 6.273 | 6.559 | at least 6.15 | `tune` |
| smallest band overlap (MHz) | 60.3 | 51.5 | 66.3 | above 0 | `tune` |
| largest band step (MHz) | 34.2 | 35.6 | 32.3 | | `tune` |
| fine range of the narrowest band, in largest steps | 2.39 | 2.06 | 2.68 | | `tune` |
| Kvco at mid-window, middle band (MHz/V) | -190.6 | -193.5 | -191.5 | | `tune` |
| Kvco of the four segments, 0.3 to 0.9 V (MHz/V) | -141, -179, -202, -128 | -122, -182, -205, -139 | -147, -184, -199, -91 | | `tune` |
| QVCO power (mW) | 8.43 | 7.92 | 9.27 | | `tune` |
| common-mode ratio, worst of three starts | 0.0101 | 0.0009 | 0.0080 | at most 0.1 | `cm` |
| pushing (MHz/V) | 2.5 | 4.2 | 3.7 | at most 75 | `push` |
| clkbuf delay slope on vdd, four phases (ps/V) | -79.1 to -79.2 | -63.9 to -64.1 | -70.1 | | `push` |
| div6_tspc delay slope on vdd (ps/V) | -263 | -388 | -126 | | `push` |
| fb delay slope on vdd from the primary (ps/V) | -340 | -402 | -200 | | `push` |
| lowest duty cycle of the four buffered phases (%) | 50.08 | 51.04 | 49.75 | at least 47 | `phases` |
| highest duty cycle of the four buffered phases (%) | 50.13 | 51.06 | 49.77 | at most 53 | `phases` |
| duty cycle over the mismatch run, 6 samples at coil mismatch -1 and +1 % (%) | 49.60 to 50.42 | | | 47 to 53 | `phases` |
| buffered quadrature error, trim 32 (deg) | 0.11 | 0.11 | 0.07 | | `phases` |
| buffered quadrature error over the mismatch run (deg) | -5.55 to 3.95 | | | | `phases` |
| closed-loop -3 dB bandwidth, model (MHz) | 3.23 | 3.93 | 3.00 | 2 to 4 (stretch) | `model` |
| closed-loop peaking, model (dB) | 0.68 | 0.50 | 0.87 | at most 1 (stretch) | `model` |
| Kvco at lock; detector-pump gain over 120 uA, single comparisons and running pump | -194.6; 1.05, 1.38 | -204.6; 1.07, 1.39 | -189.1; 1.08, 1.47 | | `model` |
| jitter for 20 mV pp at 10 MHz on vdd, model (ps pp) | 2.79 | 1.96 | 3.51 | at most 4 | `model` |
| jitter of i_p for 20 mV pp at 10 MHz on vdd, whole loop locked (ps pp) | 2.94 | 2.02 | 3.60 | at most 4 (own row) | `ripple` |
| random jitter, 10 kHz to 100 MHz, model estimate (ps rms) | 0.45 | 0.24 | 0.61 | at most 1.5 | `model` |
| QVCO free-running phase noise at 1 MHz, estimate (dBc/Hz) | -96.1 | -109.2 | -93.5 | | `model` |
| quadrature error before and after the trim search, +1 % coil mismatch (deg) | +3.13, +0.26 | +2.35, +0.57 | +3.60, +0.36 | at most 2.0 after trim | `tankcore` |
| quadrature error before and after the trim search, -1 % coil mismatch (deg) | -2.93, +0.23 | -2.07, +0.47 | -3.36, +0.21 | at most 2.0 after trim | `tankcore` |
| quadrature error over the mismatch run, 6 samples at -1 and +1 % (deg) | -6.71 to +7.20 before, -0.76 to +2.14 after | | | at most 2.0 after trim | `tankcore` |
| trim search, request to trim_done (ns) | 82.3 | 82.4 | 82.3 | | `tankcore` |
| monitor reading and the phases' error at the bench's two trim codes (deg) | -4.88 / -5.86, +5.25 / +6.10 | -3.63 / -7.00, +4.13 / +7.34 | -4.38 / -5.13, +5.00 / +5.33 | | `monitor` |
| largest monitor error (deg) | 0.99 | 3.38 | 0.75 | at most 1 | `monitor` |
| largest monitor error over the mismatch run, 6 samples (deg) | 1.27 to 3.16 | | | at most 1 | `monitor` |
| monitor readings of the wrong sign | 0 | 0 | 0 | 0 | `monitor` |
| vdd-to-vclk rejection at 10 MHz, clock stages running (dB) | 30.9 | 26.1 | 32.9 | at least 20 (own row) | `vreg_char` |
| vclk move when the ring starts and stops (mV) | -11.0, +11.8 | -12.7, +13.5 | -8.9, +9.4 | within 20 (own row) | `vreg_step` |
| QVCO frequency change 20 to 60 ns after its start (MHz) | 0.05 | 0.08 | 0.11 | within 0.2 (own row) | `qvco_settle` |

The ripple rows are met on transistors and in the model, which agree within 5 %. At 200 uA the pump
made the loop 4.4 to 5.8 MHz wide, and the whole loop gave 5.99 ps pp at slow, mostly div6_tspc's delay
through its input swing, which follows vdd, carried to the output by the loop. At 120 uA the loop is 3.0
to 3.9 MHz wide. Fast has the least margin, because its jitter is mostly the lane drivers' own delay on
vdd and the oscillator's pushing at 10 MHz, outside the loop (notes: ripple jitter of the transistor
loop, model bench). Random jitter and phase noise are
estimates from the oscillator's impulse sensitivity function and `.noise` (note: noise budget).
`doc/figures/phase_noise.png` is generated by `python3 -m kisqua.noise_plot` from the noise record
(`noise/noise_spectra.txt`) of the `model` run at typical named above. The crossings of the specification's ranges are in `doc/crossings.rst`.

The monitor reads in degrees with a gain taken from its own calibration current, but on the buffered
phases its detector's slope is 0.52 to 0.94 of what that current assumes, the least at the slow corner,
where the phases switch slowest (note: qmon commutator gain). The trim search needs only the monitor's
sign and sets the quadrature within 0.6 degree at every corner. Under device mismatch qmon's own
offset, which the chop does not remove, stays in the null, and one sample of twelve ends 2.14 degrees
off (note: tankcore bench).

The worst common-mode ratio at typical and fast is the supply-ramp run's slow drift (its tone is at
0 GHz); the kick runs give 0.0010 and 0.0012. The rows of the specification that are not met or not
built yet are listed, with their reasons, in `signoff/pending`. The design is described in
`doc/design.rst`, the reviews in `doc/design_review.rst`, and each block and each design failure in
`doc/notes/`.

![lock transient](doc/figures/lock_transient.png)

![phase noise by source, estimate](doc/figures/phase_noise.png)

The plot is generated by `make lock` (`python3 -m kisqua.plot`) from the loop bench at typical; the
committed copy was made by the same script from the record of the `loop` run at typical above.

## Logic

`rtl/` holds the calibration logic, with `kisqua_ctrl` on top (design note: calibration logic). After
reset it enables the analog blocks, parks vtune with cal_hold, searches the band by successive
approximation on an fb count over 2048 reference cycles (2.93 MHz a count), keeps the nearest of the
found band and its neighbours, releases cal_hold and watches lock. After the first lock it takes a
monitor reading, searches the trim code and takes a second reading. A reading finds the chopped trip
codes with cal low and high and gives the quadrature error in degrees as CAL x R / (Rcal - R), which
needs no knowledge of the monitor's gain (41 reference cycles). The search decides each trim bit on the
monitor's sign at the centre code of the last reading, the last two bits in both chop states, and takes
20 reference cycles (80 ns) from its start to trim_done, which is the product's trim calibration time.
Yosys (`read_slang`, `synth -top kisqua_ctrl`) gives 2200 cells, 342 of them flip-flops, and no latch.

The logic bench (`logic`, `python3 -m kisqua.logic_reset && python3 -m kisqua.logic_bench`) runs the RTL
in Icarus through d_cosim around the loop model at typical, with every wait of `kisqua_ctrl` at its
product value. The QVCO and its divider chain are one phase-domain Verilog-A block (`model/qvco.va`,
compiled by `make` with OpenVAF) whose band table `model/qvco_typ.spice` is written by
`python3 -m kisqua.qvco_table` from the tune bench at typical, and `model/qmon.spice` gives cmp_out by
the monitor's trip-code law. The bench holds the detector's inputs low while the divider is in reset,
while cal_hold parks the pump and after it opens the loop, and gives the detector its pulse reference
only from 79.6 us (half a us before cal_hold falls) to the cut (note: logic bench run time). Figures
from the model, bench `logic`, `signoff sim` of commit 3c4d5a9:

| case | result |
|---|---|
| cold start from vtune 0.25 V, monitor centre 66.4 codes, gain 2.7 codes a degree | band 12, the nearest to 6.000 GHz by the table; lock at 92.42 us; phase error 0.01 ps mean, 0.26 ps span; trim 23, the best code in the model (+0.11 degree); reading 0.000 degree; readings -5.125 and +8.500 degrees at forced trims 8 and 48 (-5.050 and +8.722 in the model); lock held for 26 us with the loop opened at 6.000 GHz |
| failed search, every band 0.75 GHz up | cal_fail, lock never high |
| loss of lock, monitor centre 61.8 codes, gain 5.6 codes a degree | trim 22 (best 23, -0.24 degree), reading -0.250 degree; lock cleared 14.99 us after the loop was opened with the oscillator at 6.002 GHz (25.0 us allowed) |
| CPU of the whole bench with the reset test | 168 s (81 s cold start, 17 s failed search, 67 s loss of lock) with a second copy of the bench running beside it; 125 s (56, 13 and 53 s) for the same deck and logic on a lighter machine, where commit a0a7155 took 922 s (316, 225 and 377 s) |

The bench prints failures = 0 and failed_search_flagged = 1, and the reset test in the same bench
reset_unknowns = 0. The Icarus figures below come from testbenches with behavioural models of the loop
and of qmon written in the testbench (`make rtl-test`).

| figure | value | run |
|---|---|---|
| output and register bits unknown after reset | 0 of 34 and 0 of 128 | `python3 -m kisqua.logic_reset` (bench `logic`) |
| failed checks of the sequence testbench | 0 | `rtl/tb/sequence_test.sv` |
| cold start to lock | 92.5 us | sequence testbench |
| trim search | 20 reference cycles (80 ns) | sequence testbench |
| searches more than one trim step from the best code, centre 61 to 67 codes, gain 2.5 to 6 codes a degree, skew -8 to +8 degrees | 0 of 4264 | sequence testbench |
| largest reading error over the same sweep | 0.196 degree | sequence testbench |
| lock cleared after +2 MHz and -2 MHz at the output | 12.0 us, 23.9 us | sequence testbench |
| band search with every band at 6.24 GHz or above | cal_fail, lock never asserted | sequence testbench |

Registers are written on the rising ref_clk edge with reg_write high. Read data appears on reg_rdata one
cycle after reg_addr.

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x0 | control | 0 enable, 1 calibrate, 2 force_band, 3 force_trim, 4 trim_start, 5 auto_trim, 6 read_start | 0x21 | read/write; bits 1, 4 and 6 write only, read 0 | enable runs the sequence by itself, and clearing it drops en, cal_hold, div_rst_n, mon_en and lock. Writing 1 to calibrate restarts from the park step. force_band and force_trim put registers 0x1 and 0x2 on band and trim. Writing 1 to trim_start requests a trim search and to read_start a monitor reading; both run once locked. auto_trim runs a reading, the trim search and a reading after the first lock of each calibration, and a reading after a requested search. |
| 0x1 | forced band | 4:0 | 0x10 | read/write | band code while force_band is set |
| 0x2 | forced trim | 5:0 | 0x20 | read/write | trim code while force_trim is set |
| 0x3 | tolerance | 7:0 | 0x0C | read/write | largest distance of the nearest band's count from 2048, in counts |
| 0x4 | status | 0 lock, 1 cal_fail, 2 cal_done, 3 trim_done, 4 busy, 5 reading_done | 0x00 | read only | cal_done is set when the band search ends, passed or failed; trim_done and reading_done are cleared when a search or reading starts |
| 0x5 | band in use | 4:0 | 0x10 | read only | band code on the output |
| 0x6 | trim in use | 5:0 | 0x20 | read only | trim code on the output |
| 0x7 | quadrature error | 7:0, signed | 0x00 | read only | last reading in 1/8 degree, positive when Q lags, saturating at +-127; -128 when Rcal <= R (no gain) |
| 0x8 | count, low byte | 7:0 | 0x00 | read only | last frequency count, bits 7:0 |
| 0x9 | count, high byte | 3:0 | 0x00 | read only | last frequency count, bits 11:8 |
| 0xA | reading, cal low | 7:0, signed | 0x00 | read only | R = T0 - T1 of the last reading, in codes |
| 0xB | reading, cal high | 7:0, signed | 0x00 | read only | Rcal = T0 - T1 with cal high, in codes |
| 0xC | monitor centre | 7:0, signed | 0x00 | read only | (T0 + T1) / 2 less 64, in quarter codes, saturating; the trim search decides at this code |
| 0xD to 0xF | | | 0x00 | read only | read as 0 |

## Tools

The project needs ngspice (45 here), xschem, Icarus Verilog (13.0 here), OpenVAF, the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make, Python 3
with numpy, scipy, pytest and matplotlib, and the `signoff` command. `signoff` is the sign-off: it runs
the benches at every corner and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

```
make lock     # set-up, netlists, the transistor loop at typical with its figures, doc/figures/lock_transient.png
make test     # set-up, netlists, the oscillator model, pytest, the logic's Icarus tests, then signoff run
make crossings  # each block's shortest bench at the four crossings, outside CI (doc/crossings.rst)
```

`bash .ci/run` installs the packages, runs `make` and `make test`, and prints the pending list, each
run's minutes, their sum and its own time. `make test` runs `signoff run` on `signoff/kisqua.toml` (the
macro) and on `signoff/qvco_core.toml` (the tank core's own rows, open until the core is drawn) side by
side, each line tagged with the configuration's name. Design benches
without a row run one at a time with `signoff sim signoff/kisqua.toml BENCH --corner typ_1p20V_27C`.
