# qmon: logic edge detector too slow for 6 GHz

## What failed

The first detectors were built the usual digital way. Each phase went through an inverter and a chop multiplexer of transmission gates, a second inverter made the complement, and AND-NOT gates (NAND2, NOR2 or AOI22) went high from the rising edge of one slot to the rising edge of the next. Scratch decks on the schematic showed:

- At typical the gate outputs swung only 0.6 to 0.8 V, and the mean of the two halves moved by 1.6 mV per degree, a quarter of the 6.4 mV that full pulses give.
- At the slow corner the multiplexed slot nodes never crossed the inverter threshold, so the detector had no output at all.
- A version that steered current through an NMOS and a PMOS switch in series conducted for most of the cycle instead of the quarter period, and its output moved the wrong way for a known skew.

## Cause

- A quarter period at 6 GHz is 42 ps, while a fanout-1 inverter takes about 27 ps at typical and more at the slow corner. Every stage between the inputs and the filters rounded the pulse further.
- A transmission gate switched between 0 and vdd passes a 0.95 V phase only up to about 0.55 V at the slow corner, because the NMOS stops near vdd minus its threshold and the PMOS carries body effect. With full-swing signals it is weakest near mid-rail.
- Each multiplexer, inverter and gate input added 5 to 10 fF to the node that drove it.

## Fix

The phases now drive the switches of two passive mixers directly, with no gain stage between the inputs and the filters. Each mixer passes one pair of phases while the other pair is high, so its mean level follows the edge positions, and a slow edge only rounds the waveform that the filter averages anyway. The chop crossbar moved behind the mixers, where the signals are slow. The cell went from 86 planned transistors to 60, and the monitor now reads the sign of a 2 degree skew at all three corners (note: qmon design).
