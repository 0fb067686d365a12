# cp: releasing cal_hold kicked vtune for a dozen cycles

## What failed

With the loop at zero phase error, releasing cal_hold made the pump deliver about +476 fC net over the next 13 reference cycles at typical (+517 fC over 16 at slow), up to 81 fC in one cycle, the charge of a 405 ps phase error. Every release after the band search would lift vtune by 120 to 180 mV and put fb about 200 ps behind. At the fast corner the parked voltage was also 16.9 mV above vref.

## Cause

Parking stopped the mirrors instead of the switches. MKz grounded the sink gate ng, the replica then lifted x, and the matching amplifier drove pg to within 0.2 V of vdd, so both currents were off while parked. After release the sink gate recharged through the pass device MKg into Cg, and pg came back down through the amplifier's 5 uA tail, so the two currents returned at different rates for tens of nanoseconds. While parked the follower also ran on its NMOS half alone, because its PMOS tail takes its gate from pg, which left the fast-corner offset.

## Fix

The mirrors now run all the time and the output is isolated instead:

- The drains of the two main switches meet at their own node, sw, which reaches out through a pass gate (MTn 10 um, MTp 20 um). cal_hold opens it. The pair is about 550 ohm at mid-window at typical and 750 ohm at slow, but in lock it carries only the difference of the two currents (see cp-design).
- While parked, a pass gate of its own (MKs and MKsn, 8 um each) ties sw to dum, so the pulses that still arrive only move charge between sw and dum, and sw meets out at dum's voltage on release.
- MKd ties out to dum as before, and the follower drives dum to vref. Both of its halves now run while parked.
- ng is ibias itself. MKg and MKz are gone, and Cg (2 pF) stays on the sink gate line.

The cell has 42 transistors, two more than before.

The tie was first a single 4 um PMOS. With fb 1 ns late for five cycles while parked (pump_char's parking drift case), each sink pulse pulled sw to 10 mV through it, the sink then starved while the source still fed dum, and out rose by 30 mV at typical. The NMOS half carries the sink pulses, and with both halves at 8 um out moves by at most 0.9 mV over five cycles of 1 ns sink pulses and 2.9 mV for source pulses at slow, settling back over the next ten (hand runs of the pump bench's netlist).

MKd was 16 um, sized for settling when the follower ran on one half. At 16 um the release itself put 5.1 fC into vtune in the release cycle at typical, most of it from MKd's channel and overlap charge as calb rises. We tried 4, 8 and 16 um with the first, single-PMOS tie (pump bench at typical, and the parking run below at slow):

| MKd | charge in the release cycle, typical (fC) | settling to 10 mV from 0.3 V, slow (us) |
|---|---|---|
| 4 um | -0.8 | 2.9 |
| 8 um | 1.2 | 2.3 |
| 16 um | 5.1 | 2.0 |

The cell keeps 8 um. The settling figures come from hand runs of the pump bench's netlist with the clocks stopped, cal_hold high and vtune started at 0.3 V, over 4 us.

## Results

Schematic, bench pump. The parked voltage is the worst of the operating point and the end of five cycles of 1 ns pulses either way. The release comes 150 ps after a reference edge, as from a flop of the logic on ref, with the phase error at the lock point at vref.

| figure | typical | slow | fast |
|---|---|---|---|
| vtune less vref, parked, worst case (mV) | -3.3 | -8.4 | -1.2 |
| largest net charge in one cycle after release (fC) | 0.38 | 1.05 | 0.58 |
| net charge over the 20 cycles after release (fC) | 0.90 | 1.75 | 0.94 |

The largest charge is the release cycle itself. The project's bound is what the pump delivers for a 20 ps phase error in one cycle, 2.4 fC at 120 uA (4 fC when these runs were made at 200 uA). At the slow corner the parked voltage is closest to its 10 mV bound, mostly while 1 ns source pulses run. A 16 um tie brought it to -6.4 mV but raised the release charge to 3.4 fC (hand run at slow), so the tie stays at 8 um.
