# QVCO design notes

The oscillator is a ring of two tuned stages coupled through transformers, following sections II
and II-C of the coupled-resonator QVCO paper (IEEE JSSC, 2011). Each stage is a pseudo-differential
NMOS pair that drives a transformer primary. The secondary of that transformer drives the gates of
the other stage, and pair Q is crossed to invert the ring. With equal windings the passives alone
set the frequency, at 1/(2 pi sqrt(L C)) for any coupling. Each transformer then turns the phase by
90 degrees, so the primaries (the phase outputs) sit in quadrature.

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire
loads) and names the bench and corner that produced it.

## Cells

### transformer (spice/transformer.spice)

| element | value | reason |
|---|---|---|
| winding | 2.5 nH differential, two 0.893 nH halves with k = 0.4 | a centre-tapped spiral; 2.5 nH gives start-up margin at the slow corner |
| series R | 4.71 ohm a half, tc1 = 3.9e-3 /K from 27 C | Q = 10 at 6 GHz and 27 C for the differential mode |
| primary to secondary coupling | facing halves `coupling`, crossed halves `coupling` x 0.4 | makes the differential and the common-mode coupling both equal to `coupling` |
| end capacitance | 16 fF at each end, 8 fF at the tap, to substrate | oxide under a spiral of this size |
| inter-winding capacitance | 5 fF at each end | overlap of the interleaved windings |

`mismatch` scales the secondary's inductance and series resistance by (1 + mismatch), so its Q stays
at 10. In `spice/qvco.spice` transformer I gets `coil_mismatch` and transformer Q gets 0, and both get
a coupling of 0.15 x `coupling_scale`.

### qvco_core

| part | size | note |
|---|---|---|
| gm devices M1 to M4 | 100 um / 0.13 um, 50 fingers | 2.1 mA and about 20 mS each |
| band bank, each winding | 5 binary bits of MIM pairs and NMOS switches | bit 0: 2.42 um squares (9.2 fF) and 4.8 um switch; bit 4: 16 units of 2.24 um (7.9 fF) and 4.1 um |
| switch node bias | one 26 kohm rppd a bit node; vbvar when the bit is off, vss when on | an inverter and two 0.5 um NMOS a bit |
| varactor, each side of each winding | sg13_lv_nmos rfmode=1, 14 um / 0.25 um, 14 fingers | AC-coupled through 123 fF (9 um MIM), biased from vbvar through 10 kohm |
| fixed caps | primary 112 fF, secondary 71 fF, differential | set the band centre and balance the windings |
| fine trim, secondaries only | 6 binary bits of 0.4 um / 0.2 um NMOS capacitors | coupled through 150 fF (10 um MIM) a side, biased from vbvar through 10 kohm |
| trim complement | 6 minimum inverters on vdd inside the cell | tank I gets trim[5:0], tank Q gets its complement |
| vbvar decoupling | 0.49 pF | |
| wire loads | 22 fF on each primary, 15 fF on each secondary, 40 fF on vtune | 150 um, 100 um and 250 um of routing |

A band bit that is high switches its caps in, so a higher band code gives a lower frequency, and
Kvco is negative (vtune up, capacitance up, frequency down). Every winding carries the same band
code and varactor, and both tanks carry the same trim bank and load.

The trim sits on the secondaries. The same capacitance on a secondary moves the quadrature about
5.5 times more than on a primary (0.57 against 0.10 deg/fF at typical), so a step of 0.3 fF is
enough. A MIM unit cannot be made that small, so each trim unit is a MOS capacitor whose gate is
driven by its trim bit between depletion and inversion.

### qvco_feed

| part | size | note |
|---|---|---|
| RS, MN1 | rppd 7 um, 16 um / 1 um | input diode for the 50 uA from the bias block |
| MN2, MN2c | 4 x MN1, with a 4 x 16 um / 1 um cascode on ibias | 200 uA into the PMOS diode |
| MN3, MN3c, MPb, CF | as MN2, into a 4 x 4 um / 0.8 um PMOS diode | cascode gate pcf for every PMOS, held to vdd by 0.6 pF |
| MP0, MP0c | 2 units of 20 um / 0.3 um, cascoded | PMOS diode |
| MP1, MP2 with MP1c, MP2c | 35 units each, cascoded | 3.5 mA into ct1i and ct1q by the mirror ratio |
| RG, CG | rppd 0.9 um, 1.35 pF to vdd | gate filter |
| RCI, RCQ | rppd 1.5 um | ct2i to ct1q and ct2q to ct1i; damp the secondary common mode |
| CDI, CDQ | 4.05 pF each | decoupling of the primary taps |

The cascodes on both sides of the mirror keep the stage current within about 1 %/V of vdd (see
qvco-feed-supply). The choice of 35 units is in qvco-feed-current.

Each pair takes its gate bias through the other transformer's secondary tap from its own drain tap,
so the DC common-mode loop of a stage is a diode and is negative. The secondary taps are not
decoupled, because a cap there would bypass the centre-tap resistors that damp the common mode.

## Operating point

These figures come from the cm bench's kick run at the typical corner, over the last 3 ns of 20 ns,
with the earlier feed of 42 uncascoded units a stage; they have not been rerun with the present feed.

| quantity | value |
|---|---|
| primary common mode (p1i, n1i, p1q, n1q) | 0.49 V |
| secondary common mode | 0.50 V |
| primary taps ct1i, ct1q | 0.50 V |
| single-ended amplitude, primaries | 0.49 V peak |
| single-ended amplitude, secondaries | 0.51 V peak |
| differential amplitude, primaries | 0.98 V peak |
| frequency, band 16, vtune 0.6 V, trim 32 | 5.92 GHz |
| supply current of the QVCO | 8.7 mA (10.5 mW) |

Phase order: p1q lags p1i by 90 deg, and n1q lags it by 270 deg. The secondaries p2i and p2q lag
p1i by 79 and 169 deg.

The capacitance seen from vtune, which counts towards the filter's C2, is 0.26 pF at rest and
0.35 pF while the ring runs (`benches/qvco_vtune_cap.sp`, typical, band 16 at 0.6 V). The
second figure comes from the source current of a slow ramp and is good to about 10 %.

## Results

The tune bench runs every band at both ends of the window and the middle band at five equal steps
across it. At 1.14 V the window ends at 0.84 V, so the steps there are 0.135 V apart. The table below
is from the earlier feed and bias cells; the figures with the present cells are in qvco-feed-current
and in the README.

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| fmin | 5.507 GHz | 5.337 GHz | 5.689 GHz | at most 5.85 GHz |
| fmax | 6.458 GHz | 6.299 GHz | 6.594 GHz | at least 6.15 GHz |
| smallest overlap | 57 MHz | 45 MHz | 62 MHz | above 0 |
| largest band step | 34.7 MHz | 36.4 MHz | 31.8 MHz | |
| smallest fine range over its largest step | 2.27 | 1.84 | 2.61 | at least 1.8 |
| Kvco segments, MHz/V | -119, -150, -176, -176 | -83, -141, -182, -187 | -126, -151, -179, -138 | |
| Kvco at mid-window | -163 MHz/V | -162 MHz/V | -165 MHz/V | within 30 % of the average |
| Kvco average | -155 MHz/V | -149 MHz/V | -149 MHz/V | |
| smallest segment over the average | 0.77 | 0.56 | 0.85 | at least 0.5 |
| QVCO power | 10.5 mW | 9.5 mW | 12.1 mW | |

The smallest overlap falls at bands 29 and 30 (30 and 31 at the slow corner). The carry into the
most significant bit, bands 15 and 16, overlaps by 64, 52 and 69 MHz at the three corners. The slow
corner's low first segment comes from the bias block's vbvar, which sits about 50 mV above the value
that centres the C-V step (see `qvco-pushing-bias.md`).

### Fine range, drift and pushing

| quantity | value | run |
|---|---|---|
| drift of band 16 at 0.6 V, -40 to 125 C | +5.9 MHz (5.911, 5.919 and 5.917 GHz at -40, 27 and 125 C) | `qvco_drift.sp`, tt |
| pushing, 1.14 to 1.26 V | 77 MHz/V with the bias block as netlisted, 30 MHz/V with ideal references | `qvco_pushing.sp`, tt |
| fine range needed: largest step, drift, 3 MHz of count error and 3 MHz of pushing | 35 + 8 + 6 = 49 MHz | |
| smallest fine range | 67 MHz at the slow corner, 79 MHz at typical | tune |

The budget takes the spread over the three temperatures (8 MHz) rather than the end-to-end change.
The Kvco range and the drift can both be met. A band gives 67 MHz or more inside the window at an average Kvco of 149 to 155 MHz/V,
against the 49 MHz needed, while Kvco at mid-window stays inside 112 to 190 MHz/V at every corner.

### Trim

`benches/qvco_trim.sp` at the typical corner (band 16, 0.6 V) reads the quadrature after 11 ns:

| trim code | 0 | 16 | 31 | 32 | 47 | 63 |
|---|---|---|---|---|---|---|
| p1q lag, deg | 79.20 | 84.70 | 89.86 | 90.16 | 95.38 | 100.85 |

The range is +-10.8 deg in an average step of 0.34 deg. The step across the most significant
carry is 0.30 deg. The trim was run at the typical corner only. The sensitivity grows with the tank
Q, so the step is larger when cold.

## Start-up

`benches/qvco_startup.sp` opens the ring at the gates of pair I and loads the cut secondary with a
second core, then reads the small-signal loop gain where the loop phase falls through zero. The
lowest band is taken at the top of the window and the highest band at the bottom.

| corner | lowest band | highest band |
|---|---|---|
| typical | 6.2 at 5.53 GHz | 7.7 at 6.50 GHz |
| slow | 2.4 at 5.40 GHz | 3.7 at 6.37 GHz |
| fast | 11.4 at 5.69 GHz | 12.7 at 6.64 GHz |

Where the tank Q is high (the highest band at typical), the two coupled-resonator modes split and
the phase also rises through zero just below the running point. The deck therefore takes the first
falling zero.

## Common mode

`benches/cm.sp` builds the QVCO from its parts so the taps can be reached. It kicks the common mode
of both tanks, kicks the taps of stage I alone, and ramps the supply with 40 uA (1 % of a source)
added to ct1i. The note on the common-mode measurement gives the runs, how `kisqua.cm` reads them
and the figures at the three corners. The worst ratio is 0.010 (slow corner, ramp run) against the
specification's 0.1, and it comes from the taps still settling late in the ramp run, not from an
oscillation. The taps agree within 3.1 mV after the ramp at every corner.

In the ramp run the ring reaches full amplitude about 40 ns after the supply ramp at typical and
about 65 ns at the slow corner, where it still grows by 5 % over the last 30 ns. The bias block's
vref is still rising at 200 ns, so vbvar moves during the ramp run.

## Benches and run times

| deck | what it gives | run time |
|---|---|---|
| `benches/tune.sp` (post `kisqua.tune`) | band table in `tune_points.txt` and the tuning figures | 10.1 min typical, 9.5 min slow, 11.7 min fast |
| `benches/cm.sp` (post `kisqua.cm`) | the three common-mode runs in `cm_*.txt` | 14.4 min typical, 11.1 min slow, 13.6 min fast |
| `benches/qvco_startup.sp` | loop gain in the lowest and highest band | a few minutes |
| `benches/qvco_drift.sp` | band 16 at -40, 27 and 125 C | a few minutes |
| `benches/qvco_pushing.sp` | band 16 at 1.14, 1.2 and 1.26 V | a few minutes |
| `benches/qvco_trim.sp` | quadrature at six trim codes | a few minutes |
| `benches/qvco_vtune_cap.sp` | capacitance seen from vtune | a few minutes |

Every deck instantiates the real bias, vreg, clkbuf and div2_cml cells through
`benches/qvco_neighbours.inc`. Both clock buffers carry 150 fF on each output, and a divider sits on
each buffer's tap. A configuration that runs these benches must list qvco_core, qvco_feed, clkbuf,
div2_cml, bias and vreg among its cells.

The tune bench starts each point from a current held across each primary in the operating point
and released in the first picosecond, so the ring starts near its steady amplitude. Each point then
needs about 20 cycles: 1.6 ns to settle and 9 periods counted. Over 6 ns the frequency settles
within 1 MHz by 1.4 ns. A trap integration at 50 steps a cycle reads about 0.1 % low. That error is
common to every point and is left in.
