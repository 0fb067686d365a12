# cp: switches driven at vclk lost 10 % of match

## What failed

When the switch drivers were removed and the detector drove the switches directly, cp_dc showed the dn current 10 % below the up current at every point of the window at the typical corner.

## Cause

There were two causes, both from the 1.00 V gate drive of the NMOS switches:

- The 2 um switches, sized for a vdd drive, dropped 0.2 V at 200 uA with 1.00 V on the gate. sn fell to 0.1 V and the sink left saturation.
- The replica's NMOS switch still had its gate on vdd. Its drain sat 0.15 V above the main sink's, and in this kit that is about 7 % more current, which the matching loop then copied into the up source.

## Fix

The NMOS switches are 6 um, which keeps sn near 0.3 V at the top of the window. The replica switch is split into two units, one on dn and one on dnb, so one of them always has vclk on its gate like the main switch. Mismatch is now under 0.4 % at the typical corner and under 1.8 % at the three corners (bench cp_dc, schematic).
