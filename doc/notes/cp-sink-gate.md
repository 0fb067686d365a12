# cp: dn current settled slowly after each edge

## What failed

Once the sink gate ng was separated from ibias by the parking pass device, the dn plateau current in pump_char at the top of the window was 202.5 uA against an up current of 197.8 uA (-2.3 %) at the typical corner, while cp_dc showed 0.4 %.

## Cause

At each dn edge both NMOS switches are briefly off, sn dips by about 0.2 V, and the step couples into ng through the gate-drain capacitance of the 80 um sink. With ng behind the pass device, ng dipped by about 15 mV and then overshot, and the dn current was still settling through the measured interval.

## Fix

ng carries 2 pF of cap_cmim to vss (Cg). In a hand run of the same bench at the top of the window, the dn plateau fell to 200.6 uA and the up-dn difference to -1.5 %.
