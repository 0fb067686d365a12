# cp: dummy follower rang

## What failed

A 20 mV step on out made dum overshoot by about 50 % at all three corners, and the closed-loop response from out to dum peaked by 3.8 dB at 16 MHz.

## Cause

The follower's dominant pole was its 1 pF output capacitor, and its mirror poles (1 um long devices) sat near 100 MHz, within a factor of two of the unity-gain frequency.

## Fix

The mirror devices are 0.5 um long and the output capacitor is 4 pF. Peaking is now 1.3 to 2.0 dB, about 50 degrees of margin (bench cp_loops, schematic). The matching loop showed no peaking and needed no change.

## Later

The follower now runs at 30 uA a half with 6 pF on dum (see cp-parking-settling). Peaking is 0.2 to 0.6 dB (bench cp_loops, schematic).
