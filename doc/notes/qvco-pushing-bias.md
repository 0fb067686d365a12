# QVCO pushing with the bias block

## What failed

An earlier netlist of the bias block gave 77 MHz/V of pushing at the typical corner, above the specification's 75 MHz/V, and the landed cells still gave 37.8 MHz/V in the push bench at typ_1p20V_27C. With the bias block held on its own supply the same bench gave 27.3 MHz/V, so the QVCO itself was far from the 25 MHz/V that the supply-ripple budget assumes.

## Cause

Scratch runs of the push bench's circuit at the typical corner, with the supply of one part at a time stepped by 30 mV each way, split the 38 MHz/V as follows:

| part on the stepped supply | pushing (MHz/V) | what moved |
|---|---|---|
| qvco_feed | 28.2 | source current, 31 %/V |
| bias block | 10.8 | vbvar 35 mV/V, feed current 3.7 %/V |
| clock buffers and dividers | 4.5 | input capacitance of the buffers |
| tank core (trim inverters) | -4.0 | |
| band and trim code levels | -1.3 | on-resistance of the band switches |

The tank runs below its voltage-limited edge at the slow and typical corners, so its amplitude and frequency follow the feed current (about 0.9 MHz for each percent at typical). vbvar biases the varactors, the band switches and the trim bank, and a volt on vbvar moves the tank by about 300 MHz. The causes inside the two cells are in qvco-feed-supply and bias-vdd-slope.

## Fix

qvco_feed has cascodes on both halves of its mirror, and the bias block holds vbvar, vref and its currents against vdd. The push bench (`benches/push.sp`) now gives, on the schematic:

| figure | typical | slow | fast |
|---|---|---|---|
| pushing, magnitude (MHz/V) | 3.9 | 3.0 | 4.8 |
| pushing, signed (MHz/V) | 3.9 | -3.0 | 4.8 |
| pushing with the bias block held (MHz/V) | 1.7 | -5.5 | 3.0 |
| share of the bias block (MHz/V) | 2.2 | 2.6 | 1.8 |
| frequency (GHz) | 5.890 | 5.736 | 6.047 |
| differential amplitude (V peak) | 0.86 | 0.82 | 0.82 |
| QVCO supply current (mA) | 6.96 | 6.92 | 7.27 |
| feed current against vdd (%/V) | 1.2 | 2.4 | 0.7 |
| vbvar against vdd, in oscillation (mV/V) | 7.5 | 15.9 | 5.0 |

The bench runs band 16 with trim 32 and holds vtune at the corner's mid-window (vdd/2 of the corner) from a vss-referenced level through 100 kohm, with the loop filter on vtune. The band and trim levels move with the step, as they would from logic on vdd. Both clock buffers carry 150 fF a phase and a divider on each tap. vdd moves 30 mV each way from the corner's value, and each frequency is counted over 20 periods from 3 ns after an oscillating start. For the held case the bias block sits on its own supply at the corner's vdd. The row reads the magnitude.

At the slow corner the remaining terms cancel in part, because the tank core and the code levels push down while the bias block pushes up. Every corner is now under the 25 MHz/V design target, which leaves the ripple budget to the clock drivers.
