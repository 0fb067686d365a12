# qmon: passive mixers gave a reading with no known gain

## What failed

The second cut read the quadrature error through two passive mixers of transmission gates, a resistor ladder and a comparator. Its reading kept the right sign at every corner, but no gain in degrees could be attached to it:

- qmon_char with ideal inverter drive gave 10, 10.5 and 8.75 half codes a degree at typical, slow and fast, and the tankcore run at typical read 12.9 half codes a degree on the buffered phases, 29 % more (note: monitor gain and the monitor bench).
- The chop-low and chop-high gains differed, 4.25 and 5.75 codes a degree at typical.
- The ladder's steps grew from 2.2 mV at code 0 to 12 mV near code 127.

## Cause

- A transmission gate's conductance depends on the level it passes, so each mixer output moved about 15 mV a degree against the 6.7 mV of a time average, and by an amount that follows the swing and the edges of the phases. The gain was a property of the drive, not of the cell.
- The chop selected one of two mixers, and the PMOS and NMOS selects did not pass the two levels alike, so the two chop states had different gains.
- The ladder was a series string with one fixed resistor, so its law was not linear in the code.
- Readings of reference pairs (I against I, I against I-bar) give the rails of such a detector, and its slope at 90 degrees is not the mean slope, so they cannot calibrate it.

## Fix

The third cut steers currents instead of passing voltages (note: qmon design). A tail current is commutated by the I and Q phases into two loads, so a degree of error moves a defined fraction of a defined current. An offset DAC of unit currents from the same mirror balances it, and a calibration current, one unit of the tail, adds a known angle ahead of the chop. The chop swaps the detector's outputs, so both chop states use the same detector, loads, DAC and comparator. How far the commutator's gain follows the tail current on the buffered phases is the subject of a note of its own (note: qmon commutator gain).
