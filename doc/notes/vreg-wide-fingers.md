# Kit models: fingers wider than 10 um

## What failed

In the first build of the fast regulator, the PMOS bias diode (40/0.5 um in one finger) needed 0.55 V of Vsg for 8.5 uA, and the tail device that mirrors it was left in triode with 0.2 V across it. The same device drawn as four fingers needs 0.37 V.

## Cause

The kit's PSP cards take the finger width as w/ng, and above about 10 um per finger they give a threshold that no longer matches narrower fingers of the same total width. In scratch operating points at typical (schematic level, one device each):

| device, diode-connected | Vgs in one finger | Vgs with fingers of 10 um or less |
|---|---|---|
| PMOS 20/0.5 um at 8 uA | 0.434 V | 0.403 V (10/0.5 um at 4 uA) |
| PMOS 40/0.5 um at 8.5 uA | 0.549 V | 0.373 V (four fingers) |
| NMOS 20/0.5 um at 8 uA | 0.221 V | 0.237 V (two fingers) |

A real device does not change its threshold by 180 mV when its fingers are joined, so we read this as the cards' range rather than the process.

## Fix

Every transistor in vreg has fingers of at most 10 um. Several other cells still have single fingers of 12 to 40 um (bias: MD, MBref, MBfb, MBload, MBout; cp: MN0, MNs, MNr and the devices of its amplifiers; div6_tspc: MB3P), and their figures should be checked with the fingers split.
