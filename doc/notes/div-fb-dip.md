# div6_tspc: fb dipped at the clock edges it held high through

## What failed

With fb taken straight from the output stage of flop 3 (3/3 um pull-down stack), fb fell to 0.73 V at each
rising clock edge inside its high phase, at typical and at the slow corner (vclk 1.00 V, 30 fF and a kit
flip-flop on fb). The fb duty in div_tspc was 46.7 %, and the 80 % crossing of fb was counted twice.

## Cause

This is the same dip as in the correction failure. The output stage of a precharged TSPC flop pulls down
through the clock and the precharged n2 until n2 evaluates, and a wide pull-down moves fb far in that time.

## Fix

The fb pull-down stack was cut to 2/2 um and the evaluate device of flop 3 widened from 2 to 3 um, so n2
evaluates sooner and discharges fb less. In a 20 ns schematic run driven like div_correct, fb now stays
above 0.84 V at all three corners and the duty is 49.2 to 49.5 %. The phase detector switches near 0.5 V,
so the remaining dip of about 0.15 V is not an edge.
