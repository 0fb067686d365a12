# vreg rejection at 10 MHz

## What failed

With the clkbuf drivers on vclk (about 7 mA at 0.95 V), vreg rejected a 10 MHz ripple on vdd by only 10.3 dB at typical, 4.5 dB at the slow corner and 11.8 dB at the fast corner (schematic, bench vreg_char, 20 mV pp on vdd with the clock load running). The architecture's supply-ripple budget needs at least 20 dB at every corner.

## Cause

Above the loop bandwidth the pass device acts as a current source, and the ripple divides between its output resistance and the impedance on vclk. At 7 mA the 100 pF of decoupling and the load together were about 107 ohm at 10 MHz, so the pass device needed roughly 1 kohm. With 0.19 V across it at the slow corner it sat in triode at about 100 ohm, whatever its width, and a slow amplifier has no loop gain left at 10 MHz to make up the difference.

## Fix

The clkbuf drivers moved to vdd (see clkbuf-drive-limit), which leaves div6_tspc and pfd on vclk at about 0.3 mA. At that current the pass device runs in weak inversion, where its output resistance stays high with as little as 0.14 V across it (slow corner). We made these changes with the new load:

- vclk was raised to 1.00 V with a divider of five equal rppd units, three in parallel above two in parallel.
- The pass device became 1200 um / 0.5 um. A wider device couples more of the pg ripple to vclk through its gate-drain overlap.
- The gate capacitor became 18.8 pF and the vclk decoupling 83 pF (101.8 pF in all, against 141 pF before).
- The amplifier's tail now follows the load through a replica of the pass device, so the loop stays stable from the clock stages at rest to 1 mA more.

## What is measured now

vreg_char runs div6_tspc at 1.5 GHz and the pfd at 250 MHz on vclk and applies 20 mV pp at 10 MHz to vdd. rejection_tran_db is the ratio of the 10 MHz components of vdd and vclk over three ripple periods, and rejection_ac_db is the .ac figure at the running load. The .ac figure is above 20 dB at all three corners. The results, and the runs in which the transient figure is still missing, are in vreg-design.
