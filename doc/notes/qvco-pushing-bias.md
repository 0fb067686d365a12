# QVCO pushing with the bias block as netlisted

## What failed

With the bias block, vreg and both clock buffers in place, `benches/qvco_pushing.sp` gives
77 MHz/V at the typical corner (band 16, vtune held at 0.6 V, supply 1.14 to 1.26 V). This is above
the specification's 75 MHz/V. With ideal references (vref a fixed 0.6 V source, vbvar from a
replica follower under it, a fixed 50 uA into ibias) the same QVCO gives 30 MHz/V.

## Cause

The references of the bias block follow the supply. The bias cell alone, at the typical corner,
gives the following over 1.14 to 1.26 V:

| output | 1.14 V | 1.26 V | slope |
|---|---|---|---|
| vref | 0.587 V | 0.612 V | 0.21 V/V |
| vbvar | 0.256 V | 0.278 V | 0.18 V/V |
| ib_feed | 48.4 uA | 50.6 uA | 1.9 % per 120 mV |

vbvar sets the varactor bias, so it moves the frequency by about the oscillator gain, 150 MHz/V. The
feed current changes the amplitude and, through it, the device capacitances.

## Fix

This is outside the QVCO. vref, vbvar and the currents must hold against the supply, as the
architecture asks. The QVCO itself contributes about 30 MHz/V (target 25), mostly through the
output conductance of the top sources and the switch gate drive. The bias block's vbvar also sits
about 50 mV above the stand-in replica (0.266 V against 0.216 V at typical). That moves the C-V step
up the window, and the lowest Kvco segment at the slow corner falls to 0.56 of the average.
