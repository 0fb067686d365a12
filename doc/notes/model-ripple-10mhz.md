# Model ripple jitter: DC slopes and a missing pump term

## What failed

The ripple bench (`ripple`, the whole transistor loop with 20 mV pp at 10 MHz on vdd) gave 5.40 ps pp at the slow corner and 3.85 ps pp at typical, where the model bench gave 3.97 and 3.20 ps pp. The specification asks the model to agree with the transistors within 20 %.

## Cause

The model took every delay and the pushing from supply steps 30 mV either side of the corner, so every AC-coupled bias followed the supply fully. The clock drivers' self-bias (1.4 pF and 10 kohm) has its corner near 11 MHz, and at 10 MHz it follows only in part. At DC the tap's slope and both div2_cml's slope cancelled to 0.03 ps at slow, while at 10 MHz they do not. Pushing at 10 MHz is 4 to 8 times the DC figure (10.1, 19.1 and 33.3 MHz/V at slow, typical and fast against 1.9, 2.4 and 4.5 MHz/V), because the bias block's and the feed's supply response changes with frequency. div6_tspc's swing term was a DC slope as well. The pump's own supply path was not in the model at all. With cp on the rippling vdd, it puts 9.5 to 12.0 uA/V into vtune at the lock point, nearly in antiphase with vdd.

## Fix

The model bench now reads each path at 10 MHz. `model_ripple` runs the open clock chain with the ripple on vdd and vtune held at the lock voltage, and gives the 10 MHz tone of the tank's timing and of each stage's delay. `model_pump_ripple` gives the tone of the pump's current into vtune at the lock point, which enters the loop as a phase error of that current over I_eff f_ref. The supply-step runs of `model_vco` are gone. The note on the model bench has the decks and the terms.

The ripple jitter is now 2.80, 3.78 and 3.35 ps pp at typical, slow and fast (model, parameters from the schematic, `signoff sim signoff/kisqua.toml model` at each corner on commit 2304674). At slow, div6_tspc's delay term is 3.43 ps, the lane driver's own delay 1.83 ps and the pump 1.31 ps, which takes away from the rest.

## Still open

The model is now further below the transistors, not closer. The ripple bench's re-run of the same circuit at slow is not a measurement at lock. Over its record (220 to 420 ns) fb lags the reference by 90 to 142 ps and vtune is still moving towards lock, so the pump runs with long pulses and the fit gives 20.7 ps pp. A run with the loop bench's near-lock start and the ripple bench's supply, ripple and control levels, read from 230 to 335 ns (transistors, schematic, slow), gives 6.05 ps pp at the lane output, with fb less ref between -1.2 and 9.8 ps. The model's 3.78 ps pp is 38 % below it, at a phase 8 degrees away.

That run tells the model's parts apart, and the paths hold. fb less ref computed from i_p and the model's path tones is 564 ps/V against 553 ps/V measured, and the tank's timing from vtune, Kvco and pushing is 263 ps/V against 274 ps/V from i_p. What does not hold is the detector and pump's gain. vtune moves 1.5 times as much as the model's gain of 232 uA and the measured phase error give, and the gain that fits is 339 uA. `model_pump_ripple` with a clean supply and fb moved by 3 ps at 10 MHz (schematic, slow) gives 305 uA at 1 degree, 1.31 times the slope of single comparisons at -10 and +10 ps. With 305 uA in H and E at 10 MHz the model gives 4.73 ps pp at slow, 22 % below the transistors, and with 339 uA it gives 5.61 ps pp. The next step is to take the detector and pump's gain at 10 MHz from that run in the model bench, and to find why the gain near lock in a running loop is above the single-comparison slope, which the pump bench also saw (1.24 to 1.46 times 200 uA within 20 ps of lock).
