# Monitor gain and the monitor bench

The monitor rows compare qmon's reading in degrees with the bench's measurement of the quadrature error, so the reading needs a gain that the product itself knows. The trim bank cannot supply it, and the third cut of qmon carries a calibration current for it.

## Trim bank as the degree reference

A calibration could read the monitor at two trim codes and divide the difference by the quadrature step that the bank is designed to give. The bank's step moves too much with the corner for that. qvco_trim (schematic, band 16, vtune 0.6 V, read after 11 ns) gives:

| corner | lag at trim 0 | lag at trim 63 | range | mean step | run |
|---|---|---|---|---|---|
| typ_1p20V_27C | 79.20 | 100.85 | 21.65 deg | 0.344 deg | earlier run (note: QVCO design) |
| slow_1p14V_125C | 83.33 | 96.70 | 13.37 deg | 0.212 deg | build/signoff/qvco_trim_slow, 4.8 min CPU |
| fast_1p26V_m40C | 75.16 | 104.84 | 29.68 deg | 0.471 deg | build/signoff/qvco_trim_fast, 5.6 min CPU |

A gain taken from the typical step would be 38 % off at slow and fast. The slow corner also reaches only +-6.7 degrees of trim, short of the +-8 degrees that the architecture asks for.

## Calibration current

qmon's second cut had no gain that the product knew: 10 half codes a degree in qmon_char and 12.9 on the buffered phases in the tankcore run at typical (note: qmon passive mixer gain). The third cut reads R with cal low and Rcal with cal high, where cal adds a tail unit that stands for CAL = 5.625 degrees, and the logic computes e = CAL x R / (Rcal - R). This holds only if the detector's slope is exactly the tail current over 90 degrees, and on the buffered phases it is G times that, with G from 0.70 to 1.13 (note: qmon commutator gain).

qmon_char (schematic, one run a corner, build/qm/sig2_CORNER on commit 710ed11) reads:

| applied skew (deg) | typical | slow | fast |
|---|---|---|---|
| -6 | -4.94 | -3.87 | -4.99 |
| -2 | -1.75 | -1.40 | -1.80 |
| 0 | 0.02 | 0.00 | 0.09 |
| +2 | 1.96 | 1.49 | 2.26 |
| +6 | 5.35 | 4.17 | 5.91 |

The reading at +-6 degrees is 0.70 (slow) to 0.99 (fast) of the applied skew, so the 1-degree rows would hold only up to about 3 degrees of error at the slow corner and about 5 degrees at typical. The sign is right at every skew and corner, and the zero-skew reading is within 0.1 degree.

## Mismatch and the slow_cold crossing

At slow_cold_1p14V_m40C qmon_char reads 0.75 to 0.80 of the applied skew and -0.03 degree at zero skew (build/qm/sig_sc). Over the mismatch run at typical (six samples, build/qm/sig_mm) the zero-skew reading moves by -1.65 to +2.08 degrees and the largest error reaches 2.96 degrees, so an offset in the detector, which the chop does not remove, adds to the gain error (note: qmon mismatch offset). The monitor rows of the specification are therefore not met by qmon alone at slow and over mismatch.

## Bench

`benches/monitor.sp` (post `kisqua.monitor`) holds the same circuit as the tankcore bench: the tank core with its coils and feed, the bias block, both clkbufs with their 150 fF loads and taps, the divider stages on the I tap and qmon on the buffered phases, with the band and vtune presets of the loop bench. The logic's monitor reading runs in Icarus through d_cosim as in the tankcore bench, and the bench sets the trim code itself through 1 kohm: 32 less the corner's number of codes for about 6 degrees (17, 28 and 13 at typical, slow and fast, from the trim steps above) for the first reading, and 32 plus that number for the second. Each reading takes 41 reference cycles. `kisqua.monitor` pairs each `logic_reading` line of the run log with the quadrature error of the buffered phases over the same reading, from their rising crossings at half swing (the mean of the p and n pairs, positive when Q lags), and prints error_deg, the largest difference, and sign_errors, the readings of the wrong sign where the phases' error is a degree or more.

Schematic, `signoff sim` of the cells committed with this note, no device mismatch:

| corner | first reading / phases (deg) | second reading / phases (deg) | error_deg | sign_errors | CPU (min) |
|---|---|---|---|---|---|
| typ_1p20V_27C | -4.875 / -5.861 | +5.250 / +6.102 | 0.99 | 0 | 16.2 |
| slow_1p14V_125C | -3.625 / -7.003 | +4.125 / +7.336 | 3.38 | 0 | 14.8 |
| fast_1p26V_m40C | -4.375 / -5.130 | +5.000 / +5.328 | 0.75 | 0 | 16.5 |

The reading is 0.83 to 0.94 of the phases' error at typical and fast and 0.52 to 0.56 at slow, where the phases switch slowest, as qmon_char predicts for the commutator's gain. The sign is right in every run. A run simulates 355 ns, about 2.7 s of CPU a ns, against the 6 minutes a run that the CPU budget allows.
