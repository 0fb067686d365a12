# Loop bench: an fb edge before the divider's release

## What failed

With the smaller div6_tspc, the loop bench's start run reported its first fb edge at 1.16 ns at typical
and 1.79 ns at the fast corner, although the divider is held in reset until 2 ns. The closed-loop run would
then have placed the first reference edge about 3 ns ahead of the first real fb edge instead of 100 ps.

## Cause

From the operating point the counter settles into its reset state (fb low) over the first few input
cycles, and on the way it can pass through a state with fb high. The bench timed the first fb edge of the
whole run.

## Fix

The start run times the first fb edge after the release only (`td` on the measurement). The divider's
reset behaviour is correct for the logic, which holds div_rst_n for many reference cycles.
