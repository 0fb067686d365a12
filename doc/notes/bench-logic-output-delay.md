# Monitor searches raced the comparator's decision

## What failed

With the third cut of qmon in the tankcore and monitor benches, the logic's readings came out almost the same at every corner and trim code (reading_low -65 and reading_high 33 or 34 at typical, slow and fast) or saturated, and the successive approximation did not follow the comparator: at typ_1p20V_27C a decision of "above the trip point" at code 96 was followed by code 112.

## Cause

The bridges into d_cosim and d_cosim itself were left at the XSPICE default delays of 1 ns each. The logic's outputs therefore changed 2 ns after the rising reference edge, exactly at the falling edge on which qmon decides. Every decision saw the code change under it, and the logic sampled a result that belonged to the code before. A probed copy of the monitor deck (64 ns, v(clk), v(cmp_out) and the dac, chop and cal pins) showed every output of the logic moving 40 ps after a falling clk edge.

## Fix

The bridges into the logic have 1 ps delays and d_cosim has a 200 ps output delay, a clock-to-output of the logic's flops. The codes now change 0.2 ns after the rising edge and have 1.8 ns to settle before the decision, and the same probed copy shows the search closing on the trip point (the comparator's differential input falls from 44 to -1 mV over five decisions).
