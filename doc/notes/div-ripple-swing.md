# div6_tspc: fb delay follows vdd through the CML swing

## What failed

With 20 mV pp at 10 MHz on vdd, the whole transistor loop at slow_1p14V_125C gave 5.99 ps pp of jitter
at i_p against the specification's 4 ps (ripple bench, 200 uA pump). Most of it comes from the fb path. The push bench
at slow_1p14V_125C (schematic, run push_base_slow) gives these delays and slopes on vdd for the cell as it
stands.

| stage | delay (ps) | slope on vdd (ps/V) |
|---|---|---|
| clkbuf, primary to output | 152 | -64 |
| first div2_cml | 64 | -27 |
| second div2_cml | 61 | +78 |
| div6_tspc, d15 to fb | 496 | -388 |
| fb from the tank primary | | -402 |

vclk moves 55 mV/V with vdd in the same run.

## Cause

Both div2_cml take their tail current from the clock, which is AC-coupled onto the tails, and the tap's
swing follows vdd. The swing therefore grows down the chain. We probed the push bench's clock path with
ideal primaries at the same amplitude (schematic, slow_1p14V_125C, probe runs s_base_slow and
s_base_fix_slow). It gives a div6_tspc slope of -396 ps/V, close to the push bench's figure. Per side,
peak to peak, the swings are as below.

| node | vdd 1.11 V | vdd 1.17 V |
|---|---|---|
| tap | 0.273 V | 0.330 V |
| first divider's output | 0.263 V | 0.316 V |
| second divider's output, at div6_tspc | 0.219 V | 0.283 V |

With vclk held at 1.021 V the div6_tspc slope is still -338 ps/V, so about -58 ps/V comes through vclk and
the rest through the input swing. The crossings inside the input chain show where the swing turns into
delay. The second inverter's output (b3) swings only 0.08 to 0.92 V at the low supply and 0.01 to 1.02 V
at the high one, and the clock driver turns that into a clk edge whose timing and slope follow it.

| node, edge | slope on vdd, vclk held (ps/V) |
|---|---|
| b2 rising | -35 |
| b3 falling | -124 |
| clk rising | -277 |
| fb rising | -338 |

## Variants tried

All were probed on the same deck at slow_1p14V_125C (schematic), with vclk from vreg or held at 1.021 V.

| input path | div6_tspc slope on vdd (ps/V) | result | run |
|---|---|---|---|
| cell as it stands | -396 from vreg, -338 held | | s_base_slow, s_base_fix_slow |
| NMOS pair 4 um, 3 kohm loads, resistor tail, into the present chain | -347 from vreg, -242 held | pair does not limit | s_v1_slow, s_v1_fix_slow |
| NMOS pair with a PMOS mirror load, then two inverters | -942 from vreg | | s_v2_slow |
| self-biased inverters on both inputs, cross-coupled 2/1 um inverters between them | -812 from vreg | | s_v3_slow |
| resistor-loaded pair into a self-biased second inverter | | clk 0.08 to 0.73 V, no division | s_v4_slow |
| four inverters from inp | -413 held | | s_v5_fix_slow |
| second inverter AC-coupled and self-biased | -382 held | | s_v6_fix_slow |
| complementary self-biased pair (NMOS and PMOS pairs), two widths | | clk does not toggle | s_v7_fix_slow, s_v8_fix_slow |
| the last row with a 2/4 um first inverter and 5 x 5 um coupling | -865 held | clk low level 0.08 V | s_v9_fix_slow |
| NMOS pair 8 um, 5 kohm loads, 3.8 kohm tail, gates at 3/4 of vclk, into the present chain | -166 held | best slope | s_v10_fix_slow |

The last variant went through the project's benches (schematic, runs named by bench, variant and corner).

| figure | typical | slow | fast | bench |
|---|---|---|---|---|
| div6_tspc slope on vdd (ps/V), cell as it stands | -263 | -388 | -126 | push |
| div6_tspc slope on vdd (ps/V), pair variant | -98 | -202 | -60 | push |
| fb slope on vdd from the tank primary (ps/V), cell as it stands | -340 | -402 | -200 | push |
| fb slope on vdd from the tank primary (ps/V), pair variant | -186 | -241 | -141 | push |
| delay, input edge to fb edge (ps) | 536 | 636 | 436 | div_tspc |
| delay sensitivity to vclk (ps/V) | -1543 | -1801 | -1292 | div_tspc |
| input range, of 1.2 to 1.9 GHz tried (GHz) | 1.2 to 1.7 | 1.2 to 1.4 | 1.2 to 1.9 | div_tspc |
| input cycles per two fb periods | 12 | 11 | 12 | div_tspc |
| fb edges in reset, highest fb level (V) | 0, 0.026 | 0, 0.021 | 0, 0.024 | div_tspc |
| input cycles per 10 fb periods | 240 | 239 | 240 | div_chain |
| power from vclk (mW) | 0.34 | 0.30 | 0.37 | div_chain |
| vclk current with the input clock stopped (uA) | 166 | 151 | 204 | one-off operating point |
| cycles back to the Johnson cycle, worst start state | none | none | none | div_correct |
| vclk step when the ring starts and stops (mV) | -10.8, +11.2 | -12.3, +12.6 | -10.6, +8.6 | vreg_step |
| vdd-to-vclk rejection at 10 MHz (dB) | not run | 25.3 | not run | vreg_char |

It cuts the slopes by 40 to 50 %, but it does not reach 100 ps/V at the slow corner and it fails
elsewhere. The pair's gate bias (21 kohm into the divider, 96 fF) settles over several nanoseconds after
the input starts, and the pair adds about 90 ps, so at the slow corner the delay is close to one input
period. The delay still drifts in the counting windows of div_tspc and div_chain, which then count 11 and
239. div_correct starts each state from the sampled nodes of the old input path, so the pair's nodes start
from the operating point and the first clocks are missing. The delay, the vclk sensitivity, the range and
the power are all worse than the cell's figures in the design note, and the vclk current with the input
stopped rises from 81 to 117 uA to 151 to 204 uA.

## Fix

Not made in the divider. The cell is unchanged, because no variant cut the slope to 100 ps/V at the slow
corner without failing another bench. The ripple row is met instead by a lower pump current, which cuts
the loop's gain at 10 MHz (note: ripple jitter of the transistor loop). Three points remain for a
divider that follows vdd less.

- In the pair variant the clock driver is still the stage that adds most of the slope, because b3 does not
  reach the rails at the slow corner. A stage with more gain ahead of MB3 is needed, without the settling
  of a biased pair.
- About -58 ps/V at the slow corner comes through vclk, from vreg's 55 mV/V line and the cell's delay
  sensitivity of about -1.1 ns/V. A cell near 100 ps/V also needs a shorter path from the input to fb.
- The cause upstream is the class-AB tail of div2_cml, whose current and swing follow the clock swing.
