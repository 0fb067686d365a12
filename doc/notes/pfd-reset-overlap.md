# pfd: up and dn overlapped for 640 to 820 ps in lock

## What failed

In the loop at typical, up and dn were both on for about 640 ps (up) and 820 ps (dn) of every 4 ns reference cycle, against a reset delay of about 150 ps in the plan. Pump noise and any up/dn mismatch then act for a sixth of the period. pfd_timing gave the narrowest pulses as 785 ps at typical and 974 ps at slow.

## Cause

The pulses ended only when the flops' Q outputs fell. The NAND and two inverters held RESET_B for about 300 ps after the later Q, and a kit flop takes another 490 ps from RESET_B to Q when its clock is still high, because the reset then has to pass through the master latch and the transparent slave.

## Fix

Each Q is gated with RESET_B in a NAND (ug, dg) ahead of its splitter, so up and dn end when RESET_B falls. The flops still see the whole reset, which keeps RESET_B low until the slower flop has cleared. In lock the main switch gates (up for the sink, dnb for the source) now overlap for 285 ps at typical, 368 ps at slow and 222 ps at fast (bench pump, schematic).

## Shorter overlaps

The overlap is now the NAND, two inverters and the gate, and shortening it further made the charge nonlinear near lock. In hand runs of the pump bench at typical with earlier splitter sizes:

- Gating from the NAND output, about 110 ps after the later Q, gave a charge slope of 3.5 times Icp near zero phase error against 1.0 at 100 ps, because the narrowest pulses no longer reach full swing through the splitter.
- A faster reset chain of our own (a wider NAND and inverters, 215 ps from the later Q to RESET_B, about 240 ps of overlap) gave 1.7 times Icp near zero.

The pump's switch nodes take about 250 ps to settle after the main switch turns on (the sink current peaks near 260 uA and settles over that time), so pulses shorter than that lose the proportionality between width and charge. The kit NAND and two inv_1 stay.
