# vreg: supply ripple through the amplifier's body effect

## What failed

The first build of the fast regulator had its PMOS input pair with the bodies on vdd. In scratch AC runs of the cell with the running load as a current source (schematic, typical), a 10 MHz ripple on vdd reached vclk at -19.6 dB, and at 1 kHz the pair's common source (tl) still moved by 17 % of the ripple. vref moved by 3.8 % of the ripple at 10 MHz and fb by more than its share of vclk.

## Cause

tl sits one Vsg above the inputs. With the bodies on vdd, the body effect moves the pair's threshold with vdd, so tl followed vdd by about n - 1 (0.2). The pair's gate capacitance coupled that into vref, which the bias block drives through about 96 kohm, and into fb. The two inputs move by different amounts, and the amplifier and the loop pass the difference on to vclk.

## Fix

The pair's bodies are on tl, in their own n-well. In the same runs vref then moved by 0.5 % of the ripple and the rejection at 10 MHz rose by about 2 dB. The results of the finished cell are in vreg-design.
