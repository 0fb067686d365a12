# pfd and cp: the loop locked with fb 55 ps early

## What failed

With its start repaired, the loop at typical settled with a static phase error of about -55 ps (fb early) at vtune 0.70 V, outside the lock rule's 50 ps, while pump_char showed about -7 ps at 0.6 V. The pump bench, with the former cells and the real input edges, reproduces it: -51 ps at 0.70 V, typical (schematic).

## Cause

One probed run of the pump bench at 0.70 V, typical, with fb 51 ps early, showed three parts:

- The fb input stage was 17 ps slower than the ref stage from pin to flop clock. fb rises in about 90 ps from div6_tspc while the reference buffer's edge is much faster, and the 0.4 um limiter, added so that ref's larger swing buys no lead, also held back the slow edge.
- The splitter brought dn up 10 ps sooner after its flop than up, because up and upb also carry the replica's 1.5 um switch gates.
- In the pump, both switches of a pair were partly off for tens of picoseconds at every turn-on, because the pair's gates crossed at half swing with 60 to 100 ps edges. sn dipped 180 mV and sp rose 114 mV, and both recovered through the main switches from out. Over the 650 to 700 ps overlap the source carried 135.4 fC and the sink 131.0 fC, with sink peaks of 345 uA against 291 uA for the source, so fb had to lead to balance them.

pump_char wired the detector's up output to the pump's source, the opposite of the macro, so its offsets were not the loop's. It is now wired as in the macro.

## Fix

- The fb input stage is a plain inverter (0.75 um NMOS, 0.9 um PMOS) sized for the divider's edge. From pin to flop output the two paths now differ by 1.2 ps at typical, -3.0 ps at slow and 0.7 ps at fast (pfd_timing, schematic).
- The pulses are gated by RESET_B (see the note on the reset overlap), so the overlap is 285 ps instead of 650 to 820 ps at typical.
- The main switch gates (up for the sink, dnb for the source) are driven with 6 um pull-ups, which shortens the half-on interval at turn-on.
- The pull-ups of the two gating NANDs set the end of each pulse and trim the lock point: 1.9 um on the up side against 2.2 um on the dn side. The trim moves the lock point by about 6 ps for 0.1 um.

Driven by ideal complementary sources (30 ps edges, 300 ps pulses, equal timing on both pairs), the pump alone delivers a net charge worth +3.0, -0.2 and -4.4 ps of Icp at 0.3, 0.6 and 0.9 V at typical, and +2.6, -1.3 and -9.2 ps at 0.3, 0.6 and 0.84 V at slow (hand runs). At the slow corner near the top of the window the follower holds dum about 16 mV below out, so every transfer between the two branches moves charge, and this sets most of what remains at the window's top.

## Attempts

Phase error at zero net charge at 0.3 V and at the top of the window (bench pump, schematic, hand runs):

| detector output stage | typical (ps) | slow (ps) |
|---|---|---|
| dummies slowed for make-before-break, 1 um main drivers | +21.2, +0.4 | +36.8, +1.8 |
| fast balanced drivers (2 um NMOS, 3 um PMOS) on all four outputs | +41.0, +31.6 | +58.7, +34.3 |
| main drivers with weak 1 um NMOS and 3 um PMOS | +9.6, -1.6 | +12.9, -19.2 |
| main drivers with 6 um PMOS, gating pull-ups 1.8 and 2.2 um (kept) | +5.7, -3.1 | +10.9, -11.1 |

## Results

Schematic, bench pump: phase error at zero net charge per cycle, fb against ref at the detector's pins, with ref from a kit buffer and fb from a copy of div6_tspc's output stage.

| vtune | typical (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| 0.3 V | 2.8 | 7.9 | 5.6 |
| 0.5 V | 5.1 | 6.9 | 7.3 |
| 0.6 V | 4.0 | 3.9 | 6.6 |
| 0.7 V | 2.2 | -0.4 | 5.3 |
| vdd - 0.3 V | -6.1 | -13.9 | -0.4 |

## Later

The reset cut in div6_tspc's output stage (see the note on the fb edge in reset) slowed fb's edge by
about 25 ps, and with the pump bench's copy of that stage updated the lock point moved by about -9 ps
(typical -2.9 to -11.6 ps, slow 0.8 to -21.2 ps over the window). The up side's gating pull-ups went
from 1.8 to 1.9 um, which gives the table above. 1.7 um moved it the other way (typical -6.0 to
-17.5 ps, slow -6.6 to -29.1 ps).
