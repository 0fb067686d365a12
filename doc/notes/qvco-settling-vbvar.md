# vbvar let the oscillator drift after its start

## What failed

In the probed loop run at typical (loop_probe, schematic) the loop settled with fb about 55 ps early and its phase still moving. With vbvar held by a 1 ohm source in a scratch copy of that run, the oscillator's frequency settled within 0.1 MHz about 40 ns after the ring started; with the bias block's vbvar it drifted by about 6.7 MHz over hundreds of nanoseconds, about 40 mV of vtune for the loop to follow.

## Cause

vbvar was a source follower: the varactor replica with a 5 uA sink and 2 pF. It feeds the varactor, bank and trim bias networks of both tanks, and the tank's start pulls charge through them. The follower's 5 uA could only pull vbvar back slowly, so vbvar sat 19 mV low once the ring ran and recovered with a time constant of about 95 ns (qvco_settle, cell before the change: 8.9 mV and 2.5 MHz between 20 and 60 ns at typical).

## Fix

vbvar comes from a flipped voltage follower built around the same replica (see bias-design). Its shunt device sinks or sources the tank's kick at once, and the loop holds vbvar within 0.2 mV of its still value.

qvco_settle (band 16, vtune at mid-supply, the bias block, both clkbufs and the divider tap as loads, schematic):

| figure | typical | slow | fast |
|---|---|---|---|
| frequency at 50 to 60 ns (GHz) | 5.8952 | 5.7390 | 6.0533 |
| frequency change from 20 to 60 ns (MHz) | 0.05 | 0.08 | 0.11 |
| vbvar change from 20 to 60 ns (mV) | 0.09 | 0.17 | 0.05 |
| vbvar running less still (mV) | 0.02 | 0.00 | 0.04 |

The cell before the change gave 2.53 MHz, 8.9 mV and -19.1 mV at typical in the same bench. The follower takes 35 uA more from vdd (0.04 mW).
