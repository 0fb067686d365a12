# QVCO common-mode measurement

The row no_cm_oscillation bounds the largest sustained common-mode component of the tanks, at any frequency apart from the even harmonics of the oscillation, over the differential swing. It must be at most 0.1 after common-mode kicks and at power-up. `kisqua.cm` reads it from the three runs of the cm bench (`benches/cm.sp`), which builds the QVCO from its parts so the taps can be reached.

## Bench runs

| run | stimulus | length | analysis window |
|---|---|---|---|
| kick_both | 30 fC into each primary node at 3 ns, during steady oscillation | 60 ns | 28 to 60 ns |
| kick_one | 0.5 pC into ct1i and 50 fC into ct2i at 3 ns | 60 ns | 28 to 60 ns |
| ramp | supply ramp from 0 over 1 ns, 40 uA into ct1i, 10 fC differential seeds every 10 ns up to 32 ns | 100 ns | 68 to 100 ns |

Every run writes the eight winding nodes and the two primary taps (`cm_kick_both.txt`, `cm_kick_one.txt`, `cm_ramp.txt`).

## Measurement

For each winding the post forms the common mode (p + n)/2 and the differential p - n over the last 32 ns of the run, resampled at 1 ps. Only this window is read, so a component counts with the amplitude that it still has late in the run. A kick response that has died by then reads low, a tone that holds its amplitude reads that amplitude, and one that grows reads about its amplitude in the middle of the window or more.

Two readings are taken and the larger counts:

- Spectral. The common mode is detrended, Hann-windowed and zero padded, and its largest line is taken above 78 MHz (2.5 bins of the 32 ns window) and more than 78 MHz from every even harmonic of the differential oscillation. The Hann main lobe is 62.5 MHz to each side, so a tone 100 MHz from 2f is read in full.
- Slow. The common mode is averaged over exactly one oscillation period, which removes the oscillation and all its harmonics, and then over 1 ns. Half the peak-to-peak of the result over the window is the reading. A drift reads half its change over the 32 ns. A tone with a period of up to 32 ns (31 MHz and above) reads its full amplitude. In the worst phase a 20 MHz tone reads 0.71 of it, a 16 MHz tone 0.5 and a 10 MHz tone 0.24, so bias ringing much slower than that is read as a drift.

The reading is divided by the differential amplitude at the oscillation frequency (the spectral peak of p - n in the same window). The worst of the four windings gives the run's ratio, and the worst run gives cm_ratio. The post fails, with no figure printed, when a record is missing or cannot be parsed, when a run is shorter than the window plus 2 ns, when the record has a step over 10 ps in the window, or when the differential peak in the window is below 50 mV.

## Figures

| figure | meaning |
|---|---|
| cm_ratio | worst run's ratio, judged by the row |
| cm_ratio_RUN | worst winding's ratio in one run |
| cm_tone_RUN_ghz | frequency of that component, 0 where the slow reading is the larger |
| diff_amp_RUN_v | differential peak of p1i - n1i over the last 1 ns |
| tap_delta_RUN_mv | ct1i - ct1q over the last 1 ns, magnitude |

## Results

Schematic, bench cm with the post `kisqua.cm`, at the three corners.

| figure | typical | slow | fast |
|---|---|---|---|
| cm_ratio (limit at most 0.1) | 0.0053 | 0.0100 | 0.0069 |
| cm_ratio_kick_both | 0.0011 at 23.5 GHz | 0.0006 at 22.9 GHz | 0.0012 at 24.4 GHz |
| cm_ratio_kick_one | 0.0012 at 23.7 GHz | 0.0006 at 22.9 GHz | 0.0012 at 24.4 GHz |
| cm_ratio_ramp | 0.0053, slow | 0.0100, slow | 0.0069, slow |
| diff_amp_ramp_v | 1.00 V | 0.95 V | 0.94 V |
| tap_delta_ramp_mv | 2.9 mV | 2.3 mV | 3.1 mV |
| bench run time | 14.4 min | 11.1 min | 13.6 min |

On winding p1i the common mode carries no odd harmonic above 0.01 mV, a 2f line of 6 to 27 mV and a 4f line of 25 to 49 mV (kick_both and ramp runs). The kick runs' figure is the Hann skirt of the 4f line at the edge of its exclusion band (about 2.4 % of the line), so it is an upper bound on what is there. The ramp runs' figure is the slow reading. The taps are still settling when the window opens (the bias block's vref still rises at 200 ns), and the slow common mode moves by 11 to 15 mV over the last 32 ns. At the slow corner the worst winding is a secondary, whose differential amplitude is only 0.65 V there, against 0.95 V on the primaries.

The runs now last 220 ns in all, against 110 ns before, and the bench takes 11 to 15 minutes a corner, inside its 20-minute allowance. The times were taken on a shared machine with a load of 5 to 9.

## Earlier measurement

The first version searched the last 12 ns of each 20 ns kick run (70 ns for the ramp) in two 6 ns halves and kept the smaller amplitude of the two. Its main lobe was 417 MHz to each side, and that much was cut at DC and at every even harmonic. On the test's windings (600 mV differential, so a 100 mV tone is a ratio of 0.167) a tone at 0.3 GHz read 0.10 and one at 0.15 GHz read 0.015, both inside the limit and both depending on the tone's phase, and tones 200 MHz from 2f read about 0.04. The fix is the longer window, the slow reading below the spectral range and the narrower exclusion at the even harmonics. Taking the smaller of two halves would also have read a growing oscillation at its early amplitude, so the new version reads the last window only.

## Tests

`tests/test_cm.py` builds four windings with a 600 mV differential oscillation at 6 GHz and known common-mode content: a sustained 200 mV tone at 9 GHz (reads 0.33), a tone at the oscillation frequency, 100 mV tones at 0.15, 0.3 and 1.1 GHz, 100 mV tones 200 MHz below and 150 MHz above 2f beside a 150 mV 2f ripple, 2f and 4f ripple alone (excepted), a sustained 40 MHz tone and a drift (slow reading), a 9 GHz kick that dies in 1 ns and 40 MHz bias ringing that dies in 3 ns (both read low), the same ringing dying in 10 ns (counts), a growing tone, the worst of a slow and a spectral component, of two windings and of two runs in both orders, and the tap difference. Bad inputs that must fail: a dead ring, a coarse record, a missing run or file, a garbled file (also `tests/cases/cm_garbled.txt`), a run shorter than the window and a run that stopped early.
