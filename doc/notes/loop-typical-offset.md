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

Not found yet. A steady 200 ps offset means that something removes about 40 fC from vtune each cycle
(10 uA mean), or that up and down differ by about a quarter during the 780 ps in which both are on.

The pump alone does not show it. pump_char at typ_1p20V_27C (detector, pump and filter on a source
for vclk, schematic) gives an offset at zero net charge of -7.4 ps at 0.6 V and +3.3 ps at 0.3 V with
the 40-transistor pump, and -8.9 ps and +2.5 ps with the 83-transistor pump it replaced, with leakage
under 15 nA for both. What the macro adds is the shared vclk with the running divider, the real fb
edge from div6_tspc and the tone on vtune.

## Next

Run the detector and pump at vtune 0.7 V with a running divider on the same vclk from vreg, and read
the net charge per cycle, the detector's internal ref-to-fb skew and the tone on out. Read the
pre-runs' frequency after the ring has settled.
