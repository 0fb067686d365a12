# div2_cml: the stacked latch did not hold its state

## What failed

The first div2_cml was the usual static latch pair: a clock pair stacked on a mirrored tail, the clock
DC-coupled from the tap at vdd - 0.2 V, 600 uA per latch and a 635 ohm rppd load. At typical it divided only
between 5 and 9 GHz with about 0.1 V of output swing, and below 5 GHz the output followed the input. With the
clock held static, a holding latch started 50 mV apart settled back to equal outputs. Widening the clock pair,
or AC-coupling it and biasing its gates at 0.75 to 1.0 V, did not fix it.

## Cause

- The clock gate and the data gate sit at about the same level, so the "on" clock transistor runs in triode
  and the "off" one keeps about 40 % of the tail. That current flows in the track pair of the holding latch,
  and through the other latch it is negative feedback.
- The hold loop gain at the balanced point is gm/Id times half of I x R. The lv NMOS reaches only about 10 for
  gm/Id at the density used here (source at 0.45 V, body at vss), and I x R was 0.19 V, so the gain stayed
  below one. A lower clock bias makes it worse, because the tail then drops into triode.

## Fix

- The clock pair is now the tail: each latch has a track tail and a hold tail, both mirrored from the ibias
  diode (7:1), with their gates AC-coupled from ckp and ckn through 150 fF and biased from the diode through
  10 kohm. Two levels of stack remain, so every tail has about 0.45 V of drain voltage.
- The load is 1 kohm, so I x R is about 0.5 V at rest, and the hold pair is 10 um wide. The same cell then
  also latches at 25 uA, where the second instance runs.
- Because the clock drives the tails in class AB, the current grows with the clock amplitude. This is counted
  in the power figures of div_chain, which use the stated 0.35 V swing.
