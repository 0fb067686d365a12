# qmon: trip codes depended on the search speed

## What failed

With one trial code per reference period, qmon_char found trip codes that were not symmetric about the zero-skew code and changed when the search was slowed down. At typical the +2, 0 and -2 degree cases gave 71.5, 63.5 and 60.5 with one period per trial, and 71.5, 63.5 and 56.5 with two. On the netlist with wire loads the fast search even gave 67.5, 63.5 and 47.5.

## Cause

- The first ladder used 56 and 112 kohm of rppd. The long resistors carry enough substrate capacitance that the low bits took about 5 ns to reach the comparator input, so a code set 3.3 ns before its decision had not settled.
- The bench read cmp_out 0.7 ns after the falling edge of clk. With a few millivolts at its inputs the StrongARM and the latch need 0.5 to 1.0 ns, so some reads returned the previous decision.

## Fix

- The ladder now uses 28 and 56 kohm, and a 28 kohm resistor at its output brings the source resistance back to 56 kohm. The detector weight is unchanged and the ladder nodes settle about four times faster.
- Each half keeps one 10 fF filter capacitor. The first cut had two RC sections (40 fF behind the first resistor and 0.1 pF at the comparator input), which slowed the input node as much as the ladder did.
- The bench reads cmp_out just before the rising edge of clk, as the logic samples it, and holds each trial code for two reference periods, so the code settles for 6 ns before its decision. The logic must allow the same.

The second cut replaced this R-2R ladder with a series string (note: qmon design), and the same settling rule still holds.
