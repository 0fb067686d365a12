# pfd: ref and fb reached the flops 30 ps apart

## What failed

With aligned source edges the first schematic made up 27 to 38 ps earlier than dn at the typical corner. Each input went through two kit inverters on vclk, the same for ref and fb.

## Cause

ref swings to vdd (1.2 V) and fb only to vclk (1.00 V). Both cross the first inverter's threshold at almost the same time, but after the crossing the ref input keeps rising to 1.2 V, so the first NMOS pulls down harder and the ref path gains about 16 ps. The faster edge then gains another 14 ps in the second stage. Making the first inverter smaller did not help, because its output edge still overlaps the input edge.

## Fix

The first stage of each input is now a pull-down of two NMOS in series: a wide switch (3 um) driven by the input and a narrow device (0.4 um) with its gate on vclk. Once the input is past about 0.5 V the narrow device alone sets the current, so the extra 0.25 V on ref buys almost nothing. The residual skew, from the sources' mid-swing points to up and dn, is about 6 ps at the three corners (bench pfd_timing, schematic). Most of it comes from the steeper 30 ps edge of the larger swing, which depends on how the reference is driven, so it is not trimmed.

## Later

Driven as in the macro, ref from a kit buffer and fb from div6_tspc's output stage (about 90 ps rise), the fb path came out 17 ps slower than the ref path, because the limiter also held back the slower edge. The fb stage is now a plain inverter (0.75 um NMOS, 0.9 um PMOS), since fb never swings above vclk. From pin to flop output the two paths differ by 1.2 ps at typical, -3.0 ps at slow and 0.7 ps at fast (pfd_timing, schematic). With the former 30 ps source on fb the same stage is about 20 ps faster than the ref path, so the balance depends on the divider's edge (see pfd-lock-offset).
