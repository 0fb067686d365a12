# Ripple jitter of the transistor loop

## What failed

The specification's ripple row (20 mV pp at 10 MHz on vdd, at most 4 ps pp) was judged on the model
bench alone, which gave 3.20, 3.97 and 2.15 ps pp at typical, slow and fast. No run of the locked
transistor loop with the ripple had been made. The ripple bench now makes it: the whole macro on
transistors, locked, with the ripple on vdd through 10 mohm, and the time interval error of i_p's rising
crossings fitted with a line and tones at 10, 20 and 30 MHz. On the 200 uA pump (commit 13c2fbd,
schematic, `signoff sim` of `ripple` at each corner) it gave:

| corner | ripple bench (ps pp) | model bench, DC slopes (ps pp) | model bench, 10 MHz terms (ps pp) |
|---|---|---|---|
| typical | 3.89 | 3.20 | 2.80 |
| slow | 5.99 | 3.97 | 3.78 |
| fast | 3.50 | 2.15 | 3.35 |

The slow corner missed the limit on transistors, and the model was 37 % low there.

The bench's first version parked vtune at vref with cal_hold for 20 ns and then closed the loop. At slow
vref is 50 mV from the lock voltage, and C1 then settles through R C1 (a zero at 0.25 MHz) long after
the phase has pulled in. Over the record fb stayed 90 to 140 ps behind ref and the fit gave 20.7 ps pp,
though every reference cycle held 24 VCO cycles. The bench now starts as the loop bench does, at its own
lock voltage and with the first reference edge placed 100 ps ahead of the first fb edge.

## Cause

The fb path runs from the raw supply. The drivers' tap and both div2_cml are on vdd, and the class-AB
tails of div2_cml make their swing follow the tap's swing, which follows vdd. div6_tspc turns its input
swing into delay (-388 ps/V at slow on the push bench). The loop carried this 10 MHz delay modulation to
the output, because its bandwidth was 4.4 to 5.8 MHz (model) and the detector and pump's gain near lock
is above Icp. The pump's own supply path adds a current into vtune at 10 MHz. Both paths pass through
the closed loop, so both fall with the loop gain at 10 MHz.

## Attempts

1. div6_tspc's input path (note: div6_tspc ripple swing). Ten input-path variants were tried at slow on
   a scratch copy of the push bench's clock path. The best, a resistor-loaded NMOS pair ahead of the
   inverters, cut div6_tspc's slope from -388 to -202 ps/V, but it made div_correct fail at every corner
   and div_tspc count 11 input cycles in two fb periods at slow. It was not kept.
2. The pump's current from 200 to 120 uA, with the source and sink units at 0.6 of their width so
   that their current densities and headroom stay as they were. This is the plan's design centre for
   the loop bandwidth (note: loop bandwidth).

## Fix

The pump runs at 120 uA. The ripple bench on the committed cells (schematic, `signoff sim` of `ripple` at
each corner, commit b1202be, record 300 to 500 ns) and the model bench with the running pump's gain
(commit b3eeac2, model with parameters from the schematic) give:

| corner | ripple bench (ps pp) | fit residual (ps rms) | model bench (ps pp) | model over transistors |
|---|---|---|---|---|
| typical | 2.94 | 0.08 | 2.79 | 0.95 |
| slow | 2.02 | 0.02 | 1.96 | 0.97 |
| fast | 3.60 | 0.16 | 3.51 | 0.98 |

Slow, which missed by 2 ps, now has the most margin. Fast has the least, because its jitter is mostly
outside the loop. There the lane drivers' own delay on vdd gives 1.82 ps and the oscillator's pushing
at 10 MHz (33 MHz/V, against 3.7 MHz/V at DC) 1.94 ps (model terms), and a narrower loop does not
reduce either.

The bandwidth is now 3.23, 3.93 and 3.00 MHz with 0.68, 0.50 and 0.87 dB of peaking (model). The pump
bench's rows hold at every corner (lock offset at most 13.7 ps, release charge at most 1.14 fC, parked
within 4.3 mV of vref, spur at most -77.9 dBc). The loop locks at every corner: the whole loop at
typical with a static phase error of 3.31 ps and a vtune span of 1.21 mV over the last 20 cycles (the
slower loop is still closing its filter-zero tail at 320 ns), and the two-run substitute at slow and
fast, whose settling runs end 21.8 and 13.1 ps from lock. The release-charge row now allows 2.4 fC, the
120 uA pump's charge for 20 ps, in place of 4 fC.

The model missed the transistors for two more reasons, which its bench now measures (note: model's
ripple jitter at 10 MHz). Its slopes came from DC supply steps, and the drivers' AC-coupled self-bias
and the oscillator's pushing respond differently at 10 MHz. It also took the detector and pump's gain
from single comparisons at -10 and +10 ps, while a running pump gains 1.30 to 1.36 times that.
