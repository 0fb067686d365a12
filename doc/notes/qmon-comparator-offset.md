# qmon: comparator offset from its own latch and from kickback

## What failed

In scratch transients of the third cut at typical (one copy, +2 degrees, not kept), the comparator read high for every code once it had read high, down to -37 mV at its input. Before that, with the StrongARM driven straight from the filter, the filter node jumped by 10 to 15 mV at each decision and had not settled by the next one.

## Cause

- The first latch was a NAND pair in which oa drove a two-input NAND and ob a three-input NAND (for en). The unequal loads on the StrongARM's outputs gave it a systematic offset of more than 20 mV.
- The StrongARM's input devices coupled each decision into the last filter capacitor (10 fF), and the filter's slowest mode is about 0.5 ns.

## Fix

- oa and ob each drive one equal inverter, and a NOR latch follows, in which en low clears cmp_out through a third input. The comparator then follows its input down to a few millivolts in the same deck.
- A preamplifier (NMOS pair, 40 uA, 10 kohm loads and 10 fF on each output) sits between the filter and the comparator. It takes the kick on its own outputs and gives a gain of about two, and its output pole is the filter's third.
