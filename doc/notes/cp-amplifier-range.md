# cp: matching amplifier ran out of output range at the window ends

## What failed

The first matching amplifier was two five-transistor amplifiers (an NMOS pair with a PMOS mirror and a PMOS pair with an NMOS mirror) with their outputs tied. At the fast corner with out at 0.3 V the replica node sat 23 mV above out and the pump mismatch reached 1 %; at the slow corner the dummy follower lagged out by 86 mV near the top of the window.

## Cause

A five-transistor amplifier's output cannot go below its pair's tail node or above the mirror diode's drain. The up-source gate (pg) needs about 0.75 V at the fast corner while the PMOS pair's tail sat at 0.80 V with out at 0.3 V, so the pair's output device fell into triode. The same limit held the follower's output below out at the top of the window.

## Fix

Each pair now drives diode loads whose currents are copied to the output by mirrors (a symmetrical amplifier for each pair, outputs summed). The output swings from one saturation voltage to the other, whatever the input common mode. The up source was also widened to 120 um, so pg sits higher and the top of the window needs less from the amplifier. DC mismatch is now under 1 % from 0.3 V to vdd - 0.3 V at the three corners (bench cp_dc, schematic).

## Later

To bring the cell to 40 transistors, both amplifiers went back to two five-transistor halves with their outputs tied, and the symmetrical amplifiers were dropped. The range limit above is still there, but with the replica split across dn and dnb the worst DC mismatch is 1.1 % at the fast corner with out at 0.3 V and -1.7 % at the slow corner at the top of the window (bench cp_dc, schematic). The follower's offset from out is at most 15 mV over the window.
