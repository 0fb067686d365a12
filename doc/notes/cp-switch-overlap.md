# cp: dn switches broke before they made, and the charge offset moved with out

## What failed

With kit NAND and NOR gates driving the switches, the dn dummy turned off about 45 ps before the dn switch turned on, and the dn switch turned off before its dummy turned on. The sink's drain node (sn) fell by up to 0.1 V at each edge. The net charge at zero phase error was 4 to 40 ps of pump current, depending on out.

## Cause

The NOR that drives gsd has two PMOS of 1.12 um in series, so its rising edge is the slowest of the four paths. An NMOS pair steering current needs its gates to cross high (both on) and a PMOS pair needs them to cross low; the kit gates crossed in the middle, where an NMOS pair with its sources at 0.3 to 0.4 V is off. sn then dips, and when the switch reconnects it refills sn from out.

## Fix

The second-stage gates are transistor-level and skewed: wide pull-down and narrow pull-up for the PMOS switch gates, wide pull-up and narrow pull-down for the NMOS switch gates, so every switch turns on before its partner lets go. Making the main switches' edges fast in both directions was tried and made the spread over the window worse (+11 to -47 ps), so it was dropped. The switches were reduced to 6 um (PMOS) and 2 um (NMOS), the sink was widened to 80 um so it stays saturated when sn dips, and the widths of the two narrow devices that end the up and dn pulses (MGup1/2 and MGdn1/2) trim the offset. With the detector driving it, the charge at zero error is now within about 14 ps of pump current over the window at the three corners (bench pump_char, schematic).

## Later

The skewed drivers were removed to bring the cell to 40 transistors, and the detector now drives the switches directly (see cp-switch-drive). The switches of each pair cross at half swing again, so the dip on sn and sp is back at the ends of the window. The charge at zero error is given in cp-design.

At 0.70 V in the loop's conditions the half-on interval at each turn-on left the pump sinking about 5 fC a cycle more than it sourced over the overlap, about half of the loop's -55 ps offset. The detector's main outputs now have 6 um pull-ups, and the rest is trimmed in the detector (see pfd-lock-offset).
