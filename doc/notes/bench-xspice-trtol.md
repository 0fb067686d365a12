# Benches with the logic ran twice the time points

## What failed

The tankcore and monitor benches, which carry the logic in d_cosim, took about 7 s of CPU a simulated ns where the phases bench, with the same tank, buffers and dividers, takes about 2 s. Scratch copies of the tankcore deck at typ_1p20V_27C, 12 ns each, schematic:

| deck | time points | CPU (s) |
|---|---|---|
| codes held by sources, no XSPICE | 3693 | 46 |
| the same with one adc_bridge and one d_inverter | 7182 | 59 |
| the bench with d_cosim and its bridges | 7206 | 88 |
| the bench, `tran` step 6.6 ps in place of 3.3 ps | 7206 | 65 to 81 |
| the bench with `set xtrtol=7` | 3710 | 30 |

The runs shared the machine with other simulations, so their CPU times vary by about a third; the time points do not. A 4 ns copy counted 525 rejected time points with one adc_bridge against 1 without it.

## Cause

ngspice lowers the truncation-error tolerance trtol from its default of 7 to 1 in any circuit with an XSPICE `A` instance (it prints "Reducing trtol to 1 for xspice 'A' devices"). The step is then set by the truncation error of the 6 GHz tank rather than by the 3.3 ps maximum, about 1.7 ps on average, whatever the step and maximum step of the `tran` line.

## Fix

The tankcore and monitor decks `set xtrtol=7` before `tran`, so they run with the same tolerance and the same 3.3 ps step as every transistor bench without XSPICE. Their CPU a simulated ns falls to about that of the phases bench plus the logic.
