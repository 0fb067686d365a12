# qmon: offsets under mismatch

## What failed

The mismatch run of qmon_char at typical (six samples, schematic, build/qm/sig_mm) read -1.65 to +2.08 degrees at zero skew, against 0.02 degree without mismatch, and put the centre (C - 64)/k between -1.06 and +2.99 degrees, against the 0.5 degree asked for. The comparator also disagreed with the trip level read at its input by more than a quarter code in 9 to 17 decisions a run.

## Cause

- Each commutator alone reads tens of degrees of offset, because its lower and upper levels switch at different instants, and the reading at zero skew is the sum of two such offsets of opposite sign. A mismatch of a few percent between the commutators' devices and coupling networks leaves degrees. The chop swaps the detector's outputs, so it cannot remove an offset that arises inside the detector.
- The centre holds the offsets of everything behind the chop: the preamplifier's pair (2/0.26 um), the loads and the DAC's code 64. At 2.4 codes a degree, a few millivolts at the preamplifier is a degree.
- The StrongARM's inputs (1/0.13 um) add their own offset to the decisions, which the centre above leaves out.

## Fix

Not done. The chop cancels the StrongARM, preamplifier and load offsets in the reading, so they only move the centre. The detector's own offset needs the commutators' roles swapped by the chop (I and Q exchanged on the lower pairs), which the phases cannot pass through switches at 6 GHz without loading them, or far larger commutator devices. The centre needs a preamplifier pair and StrongARM inputs several times larger.
