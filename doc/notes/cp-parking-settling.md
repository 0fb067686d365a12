# cp: parking had not settled at the slow corner

## What failed

With a 20 uA follower and a 4 um tie device, pump_char at the slow corner left out 15.8 mV below vref after 3.5 us when parking from 0.3 V, and 12.4 mV above it from 0.9 V. At the fast corner the start from 0.9 V ended 12.9 mV high.

## Cause

While parked, the follower drives the filter through the tie device (MKd), and C1 charges through the filter's 12 kohm. The follower's output resistance (about 5 kohm for the NMOS half alone at 125 C) and the 2 kohm of MKd added to the filter resistor, so the settling time constant was about 1 us against 0.6 us for the filter alone.

## Fix

The follower runs at 30 uA a half with Cd raised to 6 pF, which keeps its bandwidth and margin, and MKd is 16 um. A hand run of the parking section of pump_char at the slow corner now ends at -1.8 mV from 0.3 V and +5.2 mV from 0.9 V, within 10 mV after 2.6 and 3.2 us. The same change lowered the follower's peaking to 0.2 to 0.6 dB (bench cp_loops, schematic).

At the fast corner the same change settles within 1.5 us but leaves a static offset of +9.7 mV from 0.3 V and +10.6 mV from 0.9 V, so the start from 0.9 V is still just outside 10 mV. While parked only the follower's NMOS half runs. The likely cause is the drain voltage of its PMOS mirror diode, which differs from that of the mirror output (at out's voltage), so the short (0.5 um) mirror devices copy the current unequally. This was estimated by hand and not checked with an operating point. The failure is open. Longer mirror devices in A1, or a few uA of the PMOS half kept on while parked, are the candidates, and neither has been simulated.

## Later

The mirrors and both halves of the follower now run while parked (see cp-parking-release), and MKd is 8 um. The parked voltage is at worst -3.3, -8.4 and -1.2 mV from vref at the typical, slow and fast corners, taking the operating point and five cycles of 1 ns pulses either way (bench pump, schematic). From 0.3 V with the clocks stopped, out settles within 10 mV of its end value in 2.3 us at the slow corner (hand run of the pump bench's netlist).
