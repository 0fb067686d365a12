# clkbuf drive: the bench drove less than the tank delivers

## What failed

Bench clkbuf_char drove the cell with 0.20 to 0.35 V of amplitude on each input, 0.28 V nominal, and the 0.20 V case set the size of the converter. The tune bench, which runs the QVCO with both buffers, their 150 fF loads and the dividers on the taps, shows a much larger tank. Its amplitude is half the differential peak of p1i against n1i over the last nanosecond of each point (schematic, the five-stage cell, every band at both ends of the window).

| corner | smallest amplitude (V) | largest amplitude (V) |
|---|---|---|
| typical | 0.476 (band 31, 5.50 GHz) | 0.528 (band 0, 6.44 GHz) |
| slow | 0.441 (band 31, 5.33 GHz) | 0.529 (band 0, 6.28 GHz) |
| fast | 0.462 (band 31, 5.69 GHz) | 0.508 (band 0, 6.46 GHz) |

So the 0.20 V case asked for more than twice the margin the tank needs, and the gate-stress figures taken at 0.35 V understated the peak on the input gates.

## Cause

The port range came from the plan's estimate of the tank swing, before the QVCO was built.

## Fix

The bench now drives 0.40 V nominal, 0.30 V as the low case (32 % under the smallest tank amplitude) and 0.55 V as the high case. Full swing and duty are required at 0.30 V as well. At 0.55 V the input gate peaks at 1.45 V, with a peak Vgs of 1.01, 1.08 and 0.95 V and a peak gate-to-drain voltage of 0.89, 0.96 and 0.81 V at the typical, slow and fast corners (bench clkbuf_char, schematic). Both stay within the 1.2 V rating of the thin-oxide devices and its usual 10 % margin, and when the gate is at its peak the channel is formed (note: clkbuf input bias).

The CML input pair is switched fully by either amplitude, so from 0.28 to 0.40 V of drive the five-stage cell's output levels at the slow corner moved by only 13 to 15 mV.
