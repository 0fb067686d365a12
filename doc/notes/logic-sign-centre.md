# Trim search: sign readings at the centre code stopped high

## What failed

The first faster trim search took one full reading at trim 32 and tested the five lower bits by sign readings at its centre code. In the sequence testbench, with the transistors' unequal chop gains in the behavioural qmon (4.25 and 5.75 codes per degree), it stopped at trim 24, which leaves 0.47 degree. The search with a full reading at every step stops at 22 (-0.22 degree).

## Cause

The centre code (T0 + T1)/2 equals the zero-skew trip code only when both chop states have the same gain. With 3.2 degrees of error at trim 32 it sat 2.4 codes off, so the two decisions of a sign reading disagreed for lags up to 0.42 degree, and a reading of 0 keeps the bit under test.

## Fix

The full reading at the final code now steps the code down while it is positive, up to three times. Because the chop-high gain is the larger one at every corner of qmon_char, the error is always on the lag side. The testbench stops at 22 after two corrections.

The search has since been replaced by one that decides at the centre of a reading taken before it, with the last two bits in both chop states (note: trim search at the centre).
