# qmon: the commutator's gain does not follow the tail current

## What failed

The third cut was meant to read in degrees with a gain fixed by currents. A tail current I commutated by I and then by Q gives a mean differential current of I (1 - theta/90) when the phases switch hard and do not overlap, so a calibration current of I/16 reads as exactly 5.625 degrees. On the schematic the slope at quadrature was G times I/90, with G far from 1 and moving with the corner, the drive and the stack voltages. Scratch decks on the schematic (not kept), with the phases driven as in qmon_char and the outputs held at a fixed voltage, gave:

| detector | typical | slow | fast |
|---|---|---|---|
| two NMOS stacks (I at the bottom of one, Q of the other), phases on the gates, 30 uA, outputs at 0.62 V | 1.08 | 0.24 | 1.72 |
| the same stacks, outputs at 0.5 and at 0.8 V (typical) | 1.65, 0.81 | | |
| AC-coupled pairs as built, ideal 5, 15 and 30 ps phase edges, 160 uA | 0.96, 1.05, 1.18 | | |
| squaring chains (NAND with en and two inverters) ahead of the AC-coupled pairs, in the cell | 0.57 to 0.61 | no output | 0.87 to 1.55 |

A single stack read 55 to 80 degrees of offset at zero skew, which the pair of stacks cancelled to under 0.1 degree.

## Cause

- The buffered phases are not hard-switched. Their 10-to-90 % edges are 37 to 72 ps over the corners (note: clkbuf design) against a quarter period of 42 ps, so the I pair is still moving when Q crosses and the Q pair when I crosses. The current that a Q crossing moves then depends on the instantaneous I drive, which makes the detector a multiplier whose gain follows the waveforms.
- With full-swing gates on a two-level stack, the lower pair's common node sits near 0.2 V. The tail leaves saturation at every crossing, so the current at the crossings is not the tail's DC current.
- The floating node of the idle branch charges through the upper switch in 10 to 20 ps at 10 to 100 uA and 5 to 10 fF, which is not settled when the next crossing arrives 42 ps later.
- Squaring the phases with CMOS gates needs fanouts near one at 6 GHz. The chains drew 0.9 mA at typical and did not toggle at the slow corner.

## Fix

Partial. Both pairs now take their gates through coupling capacitors, the lower pair centred on vb (0.67 vdd) and the upper on vh (0.92 vdd), so the tail stays in saturation at the crossings and each pair switches as a differential pair. The readings of qmon_char against the applied skew then give G of 0.82 to 0.98 at typical, 0.70 to 0.75 at slow and 0.83 to 1.13 at fast (note: qmon design). The calibration does not give the gain at any corner within the 5 % that a 0.3-degree reading at 6 degrees needs. An exact gain needs internal phases that settle well inside the quarter period at every corner, which the squaring chains showed to cost about a milliampere in CMOS and still fail at the slow corner, or a calibration through a known time rather than a known current.
