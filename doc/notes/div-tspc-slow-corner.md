# div6_tspc: clock and counter too slow on a 0.95 V rail

## What failed

- A two-inverter CML-to-CMOS input (self-biased inverter, then the clock driver) gave a clock of only 0.2
  to 0.67 V at 1.5 GHz, and the counter stepped on every other edge at typical.
- The first counter used four non-precharged TSPC flops and put rst_n into the d1 gate, which then had three
  PMOS in series. At the slow corner it missed edges at 1.5 GHz. After q3 fell, d1 rose too late for the
  two-stage p-latch of bit 1 to settle before the next clock.
- Taking fb straight from q3 through one large inverter slowed q3, which feeds d1, by about 100 ps.

## Cause

CMOS in this kit is slow at 0.95 V. A fanout-of-4 inverter takes 130 ps at typical, 163 ps at the slow
corner (125 C) and 107 ps at the fast corner (-40 C), so a 1.5 GHz half period is about two gate delays at
the slow corner. The self-biased first stage sits near threshold, where its gain-bandwidth is lowest.

## Fix

- Three inverters from inn to clk (4/8, 3/6 and 6/12 um), so clk reaches the rails and rises with inp.
- rst_n moved into the input stage of bit 3, so d1 has two PMOS in series. Bits 1 and 2 are now precharged
  TSPC flops with a single stage of setup, and their inverted output gives the complement of bit 1 for free.
- An output flop copies q3 to q4 and drives the fb inverter, so q3 only loads d1 and the output flop.

## Later

vclk was raised to 1.00 V at every corner, and the counter was rebuilt as a ring of three TSPC flops with
two stages from the clock to fb. That cell divides from 1.2 to 1.8 GHz at the slow corner in div_tspc and
passes div_correct at all three corners. The runt in div_correct came from the bench start (see the note
on the forced start).
