# qmon: DAC units slowed the mirror after en

## What failed

In the first transient of the third cut at typical (scratch deck, not kept), the loads' common mode was still moving by 10 mV a nanosecond 20 ns after en rose, and the detector's output drifted through every reading.

## Cause

The DAC units were 0.5/5.6 um, so the 128 units put about 3.6 pF of gate on the mirror node tg. The mirror diode charges it with 50 uA, and the tails followed tg up over some 20 ns.

## Fix

The units are now 0.15/2.3 um, about 0.3 pF in all, and tg settles within a few nanoseconds of en. The narrow units carry about 0.27 uA each at 0.6 V (scratch operating point at typical), not the 0.22 uA that their width and length scale to. Only their ratio to the calibration current matters, because the calibration measures the codes per degree.
