# Loop filter (lf)

The filter is R1 (rppd, 1 um by 46.2 um, 12 kohm) in series with C1 (cap_cmim, 25 plates of 36.45 um, 50 pF, about 33,200 um2) from in to vss, and C2 (cap_cmim, 14.1 um square, 0.3 pF) from in to vss. Every element returns to vss, so a vdd ripple does not move vtune. The bottom plates of the capacitors go to vss.

C2 is whatever remains of the 0.7 pF that vtune must see in total. The plan took the varactors' capacitance seen from vtune as 0.4 pF, which leaves 0.3 pF, and that is what the cell holds. The other parts on vtune are not zero and come off C2 too:

| part on vtune | typical | note |
|---|---|---|
| tank core, ring running | 0.35 pF | reported by the tank core's vtune bench, including its own 40 fF of wire |
| pump output (cp_loops) | 66 fF | switch drains and amplifier inputs |
| R1's own capacitance to the substrate and the in-cell wire | 11 fF | about 3 fF of R1's body, 8 fF of wire |
| route to the pump and the tank core | 10 fF | in the macro netlist |

With these figures C2 should be about 0.26 pF; at 0.3 pF vtune sees 0.74 pF. R1 is 1 um wide to keep its body capacitance small; a 2 um resistor would add another 5 fF.

## Ports

| port | direction | level |
|---|---|---|
| in | inout | vtune, 0.3 V to vdd - 0.3 V |
| vss | supply | ground |

## Results

Schematic, bench cp_loops (filter alone, admittance from an AC source on in). R1 is taken from the real part at 100 MHz, the total capacitance from 1 kHz, and the capacitance seen at high frequency from 1 GHz.

| figure | typical | slow | fast |
|---|---|---|---|
| R1 (kohm) | 11.94 | 13.39 | 10.65 |
| C1 + C2 (pF) | 50.3 | 55.3 | 45.3 |
| capacitance at 1 GHz, C2 with R1's body and the wire (fF) | 312 | 342 | 282 |

The corners move R1 and the capacitors in the same direction by about 10 % each, so the zero (R1 C1) moves by +23 % at the slow corner and -20 % at the fast corner, and the loop's bandwidth and peaking move with it.

## Pump capacitance after the pump was made smaller

The smaller pump (note: cp design) puts 113 fF on out at typical and 150 fF at the slow corner
(cp_loops, schematic), against the 66 fF that C2 was sized with. vtune now sees about 0.78 pF at
typical instead of 0.74 pF. C2 should come down to about 0.22 pF, and the loop's phase margin and
peaking be checked with the model; both stand on the pending list.
