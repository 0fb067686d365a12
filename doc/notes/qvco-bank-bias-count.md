# QVCO band bank: the switched MIM bank could not shed its bias resistors

## What failed

The core has 88 transistors and 52 rppd, and 40 of the rppd bias the switch nodes of the band bank. We
tried to bring the core down to about 70 transistors and 20 rppd to shorten the loop runs, keeping the
switched MIM bank:

- Tying both switch nodes of every bit straight to vbvar removes the inverter and the two bias
  devices of each bit (20 transistors). The on switches then lose the gate drive that vss gave
  them, and the small-signal loop gain in the lowest band at the slow corner fell from 2.42 to
  2.19 (`benches/qvco_startup.sp`, schematic). Switches 30 % wider brought it back to 2.31 and cut
  the band range by 9 %.
- Pulling the bias node of each bit to vss through one NMOS, with a resistor up to vbvar, draws
  DC from vbvar. The bias block's vbvar drops about 10 mV for each microampere it has to sink, so a
  few bits on would move the varactor bias.
- No sharing of the switch-node resistors was found that keeps the count near 20.

## Cause

Each switch has two nodes that sit between MIM caps, and each needs its own DC path in the off
state (an off switch at 0 V is opened by the swing, see `qvco-bank-off-switch.md`). Five bits on
four windings make 40 such nodes, so the bank alone needs 40 resistors or devices.

## Outcome

A bank of NMOS capacitors whose gates take the band bits, all on one AC-coupled node per winding side,
brought the core to 76 transistors and 20 rppd and tuned as well at typical (tune, schematic). It was
set aside. Its off-state capacitance depends on the tank swing, because the gate sits at 0 V while the
channel side swings about vbvar, so amplitude and supply noise would turn into phase noise (reasoned,
not simulated). The plan's drawn tank core is also a switched MIM bank. The core keeps the switched MIM
bank, and the loop pays about 30 transistor equivalents of run time for it (note: loop CPU).
