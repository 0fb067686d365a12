# vreg_char operating points

## What failed

After div6_tspc was reworked, several analyses of vreg_char stopped converging with the cell before the rebuild (schematic). At typical the operating point of the 10 MHz ripple run failed, and at the fast corner so did the dropout, line and load-regulation sweeps and the loop case at 1 mA more. ngspice reported "Transient op failed, timestep too small" after gmin and source stepping, with NaN on every node. A 1 Gohm rshunt on every node cured some of the cases but not the ripple run.

## Cause

The rewritten bench (div6_tspc fed by a div2_cml, the rebuilt regulator) failed the same way at typical, with NaN on every node in the first operating point. It converged as soon as either of the bench's two behavioural sources was taken out: en, made as v(vddr) times a control voltage, or the load conductance bld. Together they defeat gmin and source stepping. The counter's floating nodes were not the cause, because it is held in reset for the operating point.

## Fix

- en comes from a kit inverter (sg13g2_inv_1) on the regulator's supply, as a CMOS gate on vdd drives it in the macro.
- rshunt is gone.
- Every analysis starts from reset, and each sweep and transient checks that it ran to its end.

vreg_char converges and prints every figure at the three corners (vreg-design).
