# div6_tspc: an fb edge while the divider is held in reset

## What failed

In the loop bench the divider is held in reset while the ring starts. The operating point left fb near
0.44 V, and the first clock edge drove it high before the counter had settled into its reset state. That
edge set the detector's fb flip-flop, and with the reference still the pump sourced continuously: dn
rose at 1.8 ns and stayed high for 3.9 ns, and vtune slewed from 0.55 V to 1.06 V (loop, typ_1p20V_27C,
schematic). The bench's lock-voltage runs read the frequency on that moving vtune and put lock at
0.544 V, where the loop later settled at about 0.70 V. C1 then started about 150 mV from lock and the
loop ended its 0.5 us run on the R x C1 tail (600 ns), with the phase error still 206 ps.

The old `div_tspc` bench counted fb edges only in the last 1.5 ns before the release, after the counter
had parked, so it printed zero edges.

## Cause

rst_n only blocks the evaluate path of flop 1. The counter reaches its reset state (q1 q2b fb = 010)
after up to three clock edges, and fb is the output of a dynamic stage, so on the way it can pass
through a state with fb high.

## Fix

fb is now pinned low for as long as rst_n is low, whatever the counter does. A static inverter on vclk
makes rst from rst_n. rst opens a PMOS (M3RP, 16 um) in series with the fb pull-up and turns on a 1 um
NMOS (M3RN) from fb to vss. The counter itself still parks through M1R, so the first fb edge after the
release comes on the third clock edge as before. M3RP is four times the width of M3CP, so fb's edge
slows only a little and the load on the evaluate node stays the same (a 6 um M3CP with a 12 um M3RP
gave a faster fb edge but cut the slow corner's range to 1.7 GHz).

`div_tspc` now counts fb edges and reads fb's highest level from time zero, with the input running
from the operating point, and the project's rows div_reset_quiet (no edge) and div_reset_level (at
most 0.25 V) hold it at every corner.

| div_tspc, schematic | typical | slow | fast |
|---|---|---|---|
| fb edges from time zero while rst_n is low, old cell | 1 | | |
| fb's highest level, old cell (V) | 1.05 | | |
| fb edges from time zero while rst_n is low | 0 | 0 | 0 |
| fb's highest level (V) | 0.026 | 0.029 | 0.024 |
| fb rise time, 20 to 80 % (ps), before and after | 87, 111 | 113, 143 | 66, 83 |
| delay sensitivity to vclk (ps/V), before and after | -1175, -1216 | -1219, -1268 | -1024, -1054 |
| input range (GHz), after | 1.2 to 1.9 | 1.2 to 1.8 | 1.2 to 1.9 |
