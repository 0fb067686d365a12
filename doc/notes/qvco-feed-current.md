# QVCO feed current

The feed now has 35 source units a stage instead of 42, which is 3.5 mA a stage by the mirror ratio and 3.3 mA as measured at the typical corner, against 4.3 mA before. The ib_feed current from the bias block stays at 50 uA.

## Amplitude against feed current

We drove the input of the earlier feed cell from a bench current source and read the settled oscillation of band 16 at mid-window, with the bias block, both clock buffers and their loads in place (scratch runs of the push bench's circuit, schematic). The current per stage is half of the QVCO's supply current less the 0.2 mA mirror leg.

| typical, stage current (mA) | 2.30 | 2.72 | 3.12 | 3.52 | 3.91 | 4.30 | 4.69 | 5.07 |
|---|---|---|---|---|---|---|---|---|
| differential amplitude (V peak) | 0.71 | 0.78 | 0.84 | 0.89 | 0.94 | 0.99 | 1.03 | 1.08 |
| tap voltage (V) | 0.43 | 0.45 | 0.46 | 0.48 | 0.49 | 0.50 | 0.52 | 0.53 |

| slow, stage current (mA) | 2.12 | 2.53 | 2.92 | 3.30 | 3.67 | 4.04 | 4.39 | 4.72 |
|---|---|---|---|---|---|---|---|---|
| differential amplitude (V peak) | 0.52 | 0.65 | 0.75 | 0.82 | 0.88 | 0.94 | 0.99 | 1.04 |
| tap voltage (V) | 0.51 | 0.51 | 0.52 | 0.53 | 0.54 | 0.55 | 0.56 | 0.58 |

| fast, stage current (mA) | 2.51 | 2.95 | 3.37 | 3.80 | 4.21 | 4.63 | 5.03 |
|---|---|---|---|---|---|---|---|
| differential amplitude (V peak) | 0.73 | 0.77 | 0.82 | 0.86 | 0.90 | 0.94 | 0.98 |
| tap voltage (V) | 0.38 | 0.40 | 0.41 | 0.42 | 0.43 | 0.45 | 0.46 |

The swing is voltage-limited once the single-ended peak reaches the tap voltage, because the drain of each gm device then touches vss while its gate is high. That edge falls at about 3.4 mA a stage at the fast corner and 4.6 mA at the typical corner. At the slow corner the sweep never reached it, and extrapolation puts it near 6.3 mA. Above the edge the amplitude still grows, but only by pushing the gm devices into triode for part of the cycle.

## Choice

We set the current near the fast corner's edge. Below it the slow corner loses start-up margin quickly:

| source units a stage (mA by the mirror ratio) | 42 (4.2) | 35 (3.5) | 33 (3.3) | 30 (3.0) |
|---|---|---|---|---|
| loop gain, lowest band, slow corner | 2.4 | 1.94 | 1.83 | 1.66 |

The figure for 42 units is the earlier cell's, from the tank core's design note. The others come from qvco_startup at slow_1p14V_125C with the cascoded feed. With 35 units qvco_startup gives 4.98 and 6.45 at the typical corner and 9.0 and 10.5 at the fast corner (lowest and highest band).

The QVCO's supply current at typical falls from 8.79 to 6.96 mA (push bench, typ_1p20V_27C), 2.2 mW less, and that includes the 200 uA leg for the cascode gates. That alone does not bring the macro from 39.5 to 36 mW. Five units fewer would save about 1.2 mW more but drop the slow corner's start-up gain to 1.66, so we did not take them.

## Tuning and common mode with the final cells

Schematic, benches tune and cm, with the present bias block and feed:

| figure | typical | slow | fast |
|---|---|---|---|
| fmin (GHz) | 5.487 | 5.327 | 5.660 |
| fmax (GHz) | 6.424 | 6.273 | 6.557 |
| smallest overlap (MHz) | 59.6 | 51.4 | 65.1 |
| Kvco segments, band 16 (MHz/V) | -143.8, -178.2, -201.3, -121.0 | -125.8, -183.9, -203.3, -134.3 | -148.7, -185.2, -195.5, -82.2 |
| Kvco at mid-window (MHz/V) | -189.8 | -193.6 | -190.3 |
| smallest segment over the average | 0.75 | 0.78 | 0.54 |
| QVCO power (mW) | 8.42 | 7.92 | 9.26 |
| band whose 6.000 GHz point lies nearest mid-window, and its vtune (V) | 12, 0.578 | 7, 0.502 | 18, 0.607 |
| cm_ratio, worst run | 0.0011 | 0.0009 | 0.0012 |
| differential amplitude after the supply ramp (V) | 0.94 | 0.85 | 0.86 |
| taps after the ramp, ct1i - ct1q (mV) | 3.2 | 2.8 | 3.5 |

The lock points come from each band's two window ends in `tune_points.txt`, by straight-line interpolation. The tuning rows and the common-mode row hold at every corner. Kvco at mid-window has risen from about 163 to 190 to 194 MHz/V, at and just past the top of the plan's 112 to 190 MHz/V. The smaller swing averages the varactor's C-V step less, which would explain it, but we have not separated that from the 10 mV rise of vbvar. The loop bandwidth and peaking must be checked with the new gain. At the fast corner the top segment has fallen to 0.54 of the average (0.85 before), close to the limit of 0.5, and the varactor step there sits 9 mV below vref.

## After the vbvar follower

vbvar now comes from a flipped voltage follower (see qvco-settling-vbvar). Schematic, benches tune,
cm and push, one `signoff sim` run of each at each corner on the merged cells:

| figure | typical | slow | fast |
|---|---|---|---|
| fmin (GHz) | 5.487 | 5.326 | 5.660 |
| fmax (GHz) | 6.425 | 6.273 | 6.559 |
| smallest overlap (MHz) | 60.3 | 51.5 | 66.3 |
| Kvco segments, band 16 (MHz/V) | -141.4, -179.5, -201.7, -128.2 | -122.4, -182.4, -204.6, -138.7 | -147.0, -183.8, -199.1, -90.8 |
| Kvco at mid-window (MHz/V) | -190.6 | -193.5 | -191.5 |
| smallest segment over the average | 0.79 | 0.76 | 0.59 |
| QVCO power (mW) | 8.43 | 7.92 | 9.27 |
| cm_ratio, worst run | 0.0101 | 0.0009 | 0.0080 |
| pushing (MHz/V) | 2.4 | 4.2 | 3.7 |

The worst cm_ratio at typical and fast is now the supply-ramp run, with its tone at 0 GHz: the slow
common-mode drift after the ramp, not an oscillation. The kick runs give 0.0010 and 0.0012.
