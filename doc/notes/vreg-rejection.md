# vreg rejection at 10 MHz

## What failed

With the clkbuf drivers on vclk (about 7 mA at 0.95 V), vreg rejected a 10 MHz ripple on vdd by only 10.3 dB at typical, 4.5 dB at the slow corner and 11.8 dB at the fast corner (schematic, bench vreg_char, 20 mV pp on vdd with the clock load running). The architecture's supply-ripple budget needs at least 20 dB at every corner.

## Cause

Above the loop bandwidth the pass device acted as a current source, and the ripple divided between its output resistance and the impedance on vclk. At 7 mA the 100 pF of decoupling and the load together were about 107 ohm at 10 MHz, so the pass device needed roughly 1 kohm. With 0.19 V across it at the slow corner it sat in triode at about 100 ohm, whatever its width, and a slow amplifier has no loop gain left at 10 MHz to make up the difference.

## Fix

The clkbuf drivers moved to vdd (see clkbuf-drive-limit), which leaves div6_tspc and pfd on vclk at about 0.3 mA. The regulator was later rebuilt with a fast loop for the divider's load step (see vreg-load-step). Its pass device is the output of a mirror whose diode sits on vdd, so its gate follows vdd at every frequency, and the loop gain is still 3 to 5 at 10 MHz.

## What is measured now

vreg_char runs div6_tspc at 1.5 GHz and the pfd at 250 MHz on vclk and applies 20 mV pp at 10 MHz to vdd. rejection_tran_db is the ratio of the 10 MHz components of vdd and vclk over three ripple periods, and vdd_to_vclk_db is the same transfer with its sign. It is 31.2, 26.5 and 33.2 dB at typical, slow and fast, which leaves 0.55, 0.95 and 0.44 mV pp on vclk. The .ac figures agree within 0.1 dB. The worst .ac rejection from 1 kHz to 1 GHz, 25 to 26 dB at 60 to 100 MHz, lies near the loop's crossover. The other results are in vreg-design.
