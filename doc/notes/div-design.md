# Feedback dividers: div2_cml and div6_tspc

The loop divides 6 GHz by 24. Two div2_cml cells take it to 1.5 GHz and div6_tspc makes the 250 MHz fb.
A third div2_cml sits on the Q tap of clkbuf as a dummy, so both taps see the same load. Both cells are
first-cut schematics. Every figure below comes from the schematic netlist with the estimated wire loads, and
names its bench and corner. No layout exists yet.

## div2_cml

Master and slave CML latches form a ring, and the slave output is crossed back into the master. Each latch
has rppd loads of 1 x 3.5 um (about 1 kohm) to vdd, a track pair of 6 um, and a hold pair of 10 um. The hold
pair is wide so it still regenerates at half current.

The clock pair of each latch is also its tail. The track tail and the hold tail are each seven 2/0.13 um
units of the ibias diode MB, so each carries 350 uA at rest with 50 uA on ibias. Their gates are AC-coupled
from ckp and ckn through 150 fF cap_cmim and biased from MB through 10 kohm rppd. The tap's common mode
therefore does not matter, and the clock drives the tails in class AB, so the current rises with the clock
swing. A tail stacked under a DC-coupled clock pair was tried first and did not hold its state (see the
note on the stacked latch).

| port | direction | function |
|---|---|---|
| ckp, ckn | in | CML clock, AC-coupled inside the cell |
| outp, outn | out | CML, high level vdd, about 0.35 V swing at full current |
| ibias | in | 50 uA (25 uA for the second divider) into MB, about 0.62 V at 50 uA |
| vdd, vss | supply | |

In the macro the first divider takes the I tap at 6 GHz, the second takes the first's outputs with 25 uA,
and the dummy takes the Q tap with 50 uA. The second divider's swing stays close to the first's, because in
class AB its tail current is set mostly by the clock swing. It draws about 60 % of the first's current.

| div2_cml figure | typical | slow | fast | bench |
|---|---|---|---|---|
| power, first divider (mW) | 1.70 | 1.41 | 1.96 | div_chain |
| power, second divider at 25 uA (mW) | 1.08 | 0.87 | 1.27 | div_chain |
| power, dummy (mW) | 1.76 | 1.49 | 2.00 | div_chain |
| output swing of the first, peak-to-peak per side (V) | 0.37 | 0.30 | 0.39 | div_chain |
| output swing of the second at the div6_tspc pins (V) | 0.34 | 0.25 | 0.36 | div_chain |
| clock input capacitance per pin at 6 GHz, running (fF) | 48.9 | 48.8 | 48.6 | div_char |
| clock input capacitance per pin at 6 GHz, at rest (fF) | 49.8 | 49.3 | 49.8 | div_char |
| self-oscillation, output frequency (GHz) | 2.71 | 2.43 | 2.90 | div_char |
| input range with 0.3 V peak-to-peak per side (GHz) | 1 to 8 | 1 to 7 | 1 to 9 | div_char |
| range needing at most 150 mV (GHz) | 3 to 7 | 3 to 6 | 3 to 7.5 | div_char |
| least input at 5.5 / 6.0 / 6.6 GHz (mV peak-to-peak) | 20 / 60 / 100 | 80 / 150 / 250 | 20 / 20 / 60 | div_char |
| second divider, 2.75 to 3.3 GHz at 25 uA | divides | divides | divides | div_char |
| delay, clock crossing to output crossing (ps) | 56 | 62 | 53 | div_char |
| delay sensitivity to vdd (ps/V) | -7 | -23 | -5 | div_char |
| delay in the loop's clock path, first / second divider (ps) | 58 / 62 | 64 / 61 | 55 / 58 | push |
| its sensitivity to vdd, with the tap's swing moving too (ps/V) | -7 / +9 | -27 / +78 | -6 / 0 | push |

The sensitivity curve has its minimum near twice the self-oscillation frequency (5.5 GHz at typical). The
list of amplitudes is 20, 40, 60, 80, 100, 150, 200, 250, 300 and 400 mV, so each least input is the first
of these that divides. At the slow corner the first divider needs 250 mV at 6.6 GHz, which leaves 50 mV
of margin against the 0.3 V low end of the tap swing.

## div6_tspc

The counter is a ring of three inverting TSPC flip-flops on vclk (1.00 V). Each flop inverts, so the ring
q1, q2b, fb holds an odd number of inversions and steps through six states, and every node has a 50 %
duty. The Johnson bits are q1, the complement of q2b, and fb. fb is the output of the third flop itself,
so there is no output buffer and the path from the clock to fb is two stages.

Each flop is a precharged TSPC flop: an input stage open while clk is low (n1), a precharged evaluate stage
(n2) and a clocked output stage. The three evaluate stages share one clocked foot (MFOOT). Only a stage
whose n1 is high connects to it, and at most two of them discharge on the same edge.

The ring also has an illegal cycle, 000 and 111 in q1 q2b fb. The input stage of flop 1 therefore reads
the n1 nodes of flops 2 and 3, which hold the complements of q1 and q2b, and computes
f1_n1 = !(fb & (f2_n1 | f3_n1)). This equals !fb in every legal state and sends 111 to 100. The
correction sits in the input stage because the outputs are steady while clk is low. An output that holds a 1 dips at each
rising clock edge, so it cannot drive an evaluate stage (see the note on the ring correction).

rst_n drives one NMOS in series with the evaluate path of flop 1. While rst_n is low, q1 stays low and the
ring parks in q1 q2b fb = 010 within three clocks. fb itself is pinned low from the first instant of the
reset: a static inverter makes rst, which opens a PMOS in series with fb's pull-up and turns on a small
NMOS from fb to vss, so the detector never sees an edge while the counter settles (see the note on the
fb edge in reset). After rst_n rises, the third rising clock edge gives the first fb rising edge. rst_n
comes from vdd, which only drives an NMOS gate harder.

The input path is unchanged on the inn side. inn is AC-coupled through 96 fF cap_cmim into a self-biased
inverter (4/8 um, 21 kohm rppd from output to input), then two inverters (3/6 and 6/12 um) make clk, which
rises with inp. The inp side has the same coupling capacitor into a 3 x 3 um cap_cmim and a 4 kohm rppd to
vss, which match the admittance of the first inverter at 1.5 GHz. It replaces the copy of the first two
stages that the inp side had before and saves four transistors.

| port | direction | function |
|---|---|---|
| inp, inn | in | CML from the second divider, AC-coupled inside the cell |
| fb | out | CMOS on vclk, 250 MHz, low while rst_n is low |
| rst_n | in | static CMOS on vdd, low parks the counter |
| vclk, vss | supply | vclk 1.00 V from vreg |

| device | size (um) | reason |
|---|---|---|
| CB, CA | cap_cmim 8 x 8 | about 5x the inverter gate, so little of the CML swing is lost |
| RB | rppd 0.5 x 40 | self-bias, high-pass corner well under 1.5 GHz |
| MB1P, MB1N | 8, 4 | self-biased first stage, wide for gain at 1.5 GHz |
| MB2P, MB2N | 6, 3 | light load on the first stage |
| MB3P, MB3N | 12, 6 | clock driver for 12 clock gates |
| CA2, RA | cap_cmim 3 x 3, rppd 0.5 x 7.6 | inp load equal to the inn side |
| input stages | P 1.5, N 0.8 | |
| correction in flop 1 (M1KP, M1LP, M1AN, M1KN, M1LN) | P 2, N 1.6 | two in series on each side |
| precharge (M1BP, M2BP, M3BP) | 1.5, 1.5, 2 | |
| evaluate (M1BN and M1R, M2BN, M3BN) | 2, 1.5, 3 | M1R in series; M3BN wide so fb dips little |
| shared foot MFOOT | 3 | two evaluate stages at once |
| output stages of q1, q2b | P 1.5, N 1 | |
| output stage of fb | P 4, N 2 | drives fb; the narrow pull-down limits the dip |
| reset hold (MRIP, MRIN, M3RP, M3RN) | P 1, N 0.5, P 16, N 1 | rst inverter, pull-up cut four times M3CP's width, fb pull-down |

The cell has 40 transistors, 2 rppd and 3 cap_cmim (the first cell had 62 transistors and 2 rppd).
Wire loads are 4 fF on inp, inn and fb, 5 fF on clk, 3 fF on the shared foot and rst, and 2 fF on q1 and q2b.

The figures below are at vclk = 1.00 V. The div_chain rows are from the cell before the reset hold was added.

| div6_tspc figure | typical | slow | fast | bench |
|---|---|---|---|---|
| division, input cycles per 10 fb periods | 240 | 240 | 240 | div_chain |
| fb period, shortest and longest (6 GHz cycles) | 23.996, 24 | 24, 24 | 23.998, 24 | div_chain |
| first fb edge after rst_n, input cycles | 2 | 2 | 2 | div_chain |
| delay, input edge to fb edge (ps) | 407 | 508 | 312 | div_chain |
| fb duty cycle (%) | 49.2 | 49.4 | 49.5 | div_chain |
| power from vclk (mW) | 0.27 | 0.24 | 0.28 | div_chain |
| vclk current with the input clock stopped (uA) | 93 | 81 | 117 | one-off operating point |
| fb edges from time zero while rst_n is low, highest fb level (V) | 0, 0.026 | 0, 0.029 | 0, 0.024 | div_tspc |
| first fb edge over six release phases, input cycles | 2 to 3 | 2 to 3 | 2 to 3 | div_tspc |
| input cycles per two fb periods | 12 | 12 | 12 | div_tspc |
| delay, input edge to fb edge, driven by a div2_cml (ps) | 445 | 534 | 353 | div_tspc |
| delay sensitivity to vclk (ps/V) | -1216 | -1268 | -1054 | div_tspc |
| delay in the loop's clock path, d15 crossing to fb (ps) | 370 | 496 | 279 | push |
| its sensitivity to vdd, through the input swing and vclk (ps/V) | -263 | -388 | -126 | push |
| fb delay sensitivity to vdd from the tank primary (ps/V) | -340 | -402 | -200 | push |
| fb rise time, 20 to 80 % (ps) | 111 | 143 | 83 | div_tspc |
| input range, of 1.2 to 1.9 GHz tried (GHz) | 1.2 to 1.9 | 1.2 to 1.8 | 1.2 to 1.9 | div_tspc |
| cycles back to the Johnson cycle, worst start state | 2 | 2 | 2 | div_correct |
| inp / inn input capacitance, running at 1.5 GHz (fF) | 21.1 / 21.0 | 21.1 / 20.0 | 21.4 / 24.2 | one-off transient |

div_correct starts the counter in each of the eight states. The six legal states stay in order, 101
(q1 q2b fb = 111) reaches the cycle after one clock and 010 (000) after two, at all three corners. The
bench first runs the input path for eight cycles and starts every state from the sampled input nodes, so
the coupling capacitors begin at their running charge (see the note on the forced start).

An output of a precharged flop that holds a 1 dips at each rising clock edge. On fb the dip is about
0.15 V (fb stays above 0.84 V in a 20 ns run driven like div_correct, all corners), well clear of the
phase detector threshold near 0.5 V. The phase detector uses the rising edge only.

At the slow corner the divider stops at 1.9 GHz, and 1.8 GHz is 11 % above the 1.63 GHz that the band
search reaches at 6.5 GHz.

The vclk current with the input clock stopped is the static current of the three input inverters, which
sit at their trip point. It was 131 to 193 uA with the copied stages on inp. The input capacitance row
comes from a 12 ns transient with 0.35 V pp per side through 10 ohm, taking the 1.5 GHz component of
each pin current. The in-phase parts match within 7 % as
well (180 / 180 uS at typical).

The delay sensitivity to vclk is still large, because every stage from inn to fb runs on vclk and the
self-biased first stage sits at its trip point. With the 2 mV peak-to-peak that the specification's ripple case leaves on vclk at
10 MHz, and the closed-loop transfer of 0.29, 0.7 ps peak-to-peak reaches fb at every corner, against the
0.25 ps that the ripple budget gives div6_tspc and the phase detector together.

## Benches

| bench | what it runs | main figures |
|---|---|---|
| div_chain | 6 GHz sine taps through 150 ohm, three div2_cml, div6_tspc, fb into a kit flip-flop clock pin and 30 fF, rst_n from a kit buffer | division, start-up, power per cell, swings, delay |
| div_char | one div2_cml loaded by a second at 25 uA, sine tap through 150 ohm | input capacitance, self-oscillation, sensitivity curve, range, delay |
| div_tspc | div6_tspc driven by a div2_cml at 25 uA, fb load as above | reset state, start-up phases, delay and its vclk sensitivity, range, power |
| div_correct | div6_tspc driven by 0.25 V square waves through 1 kohm, each of the eight start states after eight cycles that set the input path | cycles back to the Johnson cycle |

Every CML latch pair has a balanced DC solution, so the benches start one latch output of each divider
displaced. The 50 uA references and vclk come from ideal sources while bias and vreg are designed.

## Open points

- The clock input capacitance of div2_cml is about 49 fF per pin, which the clkbuf tap must drive together
  with its route to the divider.
- The delay sensitivity of div6_tspc to vclk is several times what the ripple budget assumed.
- The delay of div6_tspc follows vdd through the second divider's swing, and at the slow corner it carries
  -388 of the fb path's -402 ps/V (push). The cause and the variants tried are in the note on the ripple
  swing.
- div6_tspc does not divide at the slow and cold crossing (ss, 1.14 V, -40 C), because the self-biased input
  chain has almost no gain when the thresholds add up to vclk. The counter divides there when its clock is
  driven to the rails. See the note on the cold crossing for the probes and the variants tried.
- fb dips by about 0.15 V at the clock edges inside its high phase. A kit flip-flop clock pin ignores it, but
  any other load on fb should be checked for it.
