# Loop bandwidth above the window

## What failed

The model bench, with every block measured on the schematic at its corner, gives a closed-loop bandwidth of 4.82, 5.76 and 4.37 MHz at typical, slow and fast. The specification's stretch window is 2 to 4 MHz and the plan's design centre 3 MHz. Peaking is 0.38 to 0.66 dB, under the 1 dB limit.

## Cause

The plan sized R, C1 and C2 for a 200 uA pump and 112 to 190 MHz/V, with 150 MHz/V as the centre. The blocks as built give more loop gain:

| part | plan | measured (typical, slow, fast) |
|---|---|---|
| detector and pump gain near lock | 200 uA | 238.6, 232.5, 251.6 uA |
| Kvco at lock | 150 MHz/V | -194.6, -204.6, -189.1 MHz/V |
| R | 12 kohm | 11.94, 13.39, 10.65 kohm |
| C2 in total | 0.7 pF | 0.825, 0.868, 0.868 pF |

The product of pump gain, R and Kvco sets the crossover, and it is 1.4 to 1.8 times the plan's. The slow corner's larger R and Kvco widen it further. The pump bench also found the gain near lock above Icp (1.24 to 1.46 times within 20 ps of lock against 1.06 at 100 ps, with a copy of div6_tspc's output stage driving fb), and the cause has not been traced.

## Fix

The pump now runs at 120 uA, with its source and sink units at 0.6 of their width so that the current
densities and headroom stay as they were (note: ripple jitter of the transistor loop, where a 10 MHz
supply ripple made the change necessary). The table above is from the 200 uA pump. With 120 uA the
model bench gives the figures below (model, parameters from the schematic at each corner). The loop
takes the gain of a running pump, measured with fb's phase swung by 3 ps at 10 MHz about the lock
point, which is 1.30 to 1.36 times the slope of single comparisons at -10 and +10 ps.

| figure | typical | slow | fast |
|---|---|---|---|
| single-comparison gain over 120 uA | 1.05 | 1.07 | 1.08 |
| running pump's gain over that | 1.31 | 1.30 | 1.36 |
| closed-loop bandwidth (MHz) | 3.23 | 3.93 | 3.00 |
| peaking (dB) | 0.68 | 0.50 | 0.87 |

Every corner is inside the 2 to 4 MHz window with the peaking under 1 dB. vtune still sees 0.82 to
0.86 pF against the 0.7 pF that the filter was sized for, and C2 stays as it is, because the peaking at
fast leaves little room.
