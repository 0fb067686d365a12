# Loop at typical: a 200 ps phase offset and no lock

## What failed

The loop bench at typical (CI's `signoff run` on commit a625d17, schematic) pulled in from its 100 ps
start, overshot and settled with fb about 200 ps ahead of ref. The offset was still moving by about
1 ps a cycle at the end, so the run ended with locked = 0: static phase error 206 ps (bound 50 ps),
phase-error span 24 ps over the last 20 cycles (bound 10 ps), vtune span 0.14 mV, counts 23 to 24 and
power 39.46 mW.

Two more things were seen in the same record:

- vtune settled at 0.70 V, although the pre-runs had put lock at 0.544 V. The pre-runs read the
  frequency in the first 4 ns after the ring starts, before its bias has settled, so they read high
  by about 25 MHz.
- vtune carries about 60 mV pp at 1.5 GHz, the second divider's output frequency.

## Cause

Found on probed runs of the loop and on the pump bench (schematic, typical); four faults added up:

- While the divider was held in reset its fb output made one edge, which set the detector and ran the
  pump for 3.9 ns before the reference started. The lock-voltage runs read the frequency on that moving
  vtune, so C1 started about 150 mV from lock and the run ended on the R x C1 tail (div-reset-fb).
- The detector's fb input stage was 17 ps slower than its ref stage for div6_tspc's slow edge, and the
  pump's switch pairs were half off at every turn-on during a 650 to 820 ps overlap, so the loop needed
  fb about 50 ps early to balance the charge (pfd-lock-offset, pfd-reset-overlap).
- vclk fell by 150 mV when the divider started and recovered over microseconds, which moved the
  divider's delay through the whole run (vreg-load-step).
- vbvar, a plain follower, recovered from the ring's start with a time constant of about 95 ns, so the
  oscillator drifted by about 6.7 MHz and the loop's phase kept moving (qvco-settling-vbvar).

The 1.5 GHz tone on vtune has not been measured again on the present cells.

## Fix and result

Each fault was fixed in its block (the notes above). The loop bench at each corner (`signoff sim`,
commit a22f444, schematic) now locks by the rule:

| figure | typical | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static phase error (ps) | 1.27 | 1.57 | 4.16 |
| phase-error span, last 20 cycles (ps) | 0.10 | 0.03 | 0.03 |
| vtune span, last 20 cycles (mV) | 0.010 | 0.008 | 0.006 |
| lock voltage from the pre-runs (V) | 0.629 | 0.561 | 0.643 |
| power (mW) | 34.0 | 28.0 | 39.8 |
