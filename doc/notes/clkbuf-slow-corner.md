# clkbuf slow corner

## What failed

On vdd the inverter chains that we first tried for the CML-to-CMOS stage still fell short at the slow corner (ss, 125 C, 1.14 V). Fed from the CML drain, which swings about 0.4 V pp there, every chain settled to a sine of 0.35 to 0.9 V pp instead of CMOS levels. All figures below come from scratch decks outside the repository with the cell's CML stage, the built div2_cml, 150 fF loads and 0.28 V of drive.

- An AC-coupled, self-biased inverter, a second one and a driver (6, 12 and 24 um NMOS) gave 0.40 to 0.74 V on the outputs.
- Five stages at fanout 1 to 1.5 (6, 6, 9, 14 and 22 um), all but the driver AC-coupled, gave 0.24 to 0.91 V, and the internal nodes stayed between 0.3 and 0.83 V.
- With DC coupling after the first inverter the duty cycle fell to 24 to 31 %, because every stage amplifies the offset of the one before while the 6 GHz signal gains almost nothing.
- One current-reuse stage (stage A alone) ahead of the same inverters gave 0.27 to 0.89 V.
- Cross-coupled inverters between the two chains at 0.1 to 0.15 of the stage they load gave no swing and took 20 to 35 mV off the output high level. At 0.3 to 0.4 they pulled the chains apart, to 72 and 27 % duty.
- A resistor-loaded NMOS stage in front of the inverters gave only 0.5 V pp.

## Cause

At the slow corner a self-biased inverter sits near threshold, and with a 0.6 V pp sine at 6 GHz its gain is about 1.2 at fanout 1, 1.0 at fanout 1.5 and 0.85 at fanout 2 (scratch runs). A five-stage ring of 6/12 um inverters runs at 29 ps a stage there, so even a fanout-1 stage has little time left in an 83 ps half period. A chain that is driven by a clean square wave keeps full swing at fanout 1 to 1.5, but a 6 GHz sine of 0.8 V pp never grows into one. The converter therefore has to make a large, fast signal itself.

## Fix

Stages A and B of the converter run their NMOS and PMOS at separate gate bias, about 65 uA/um, which is three times the density of an inverter at its trip point. Stage A alone has a gain of about 2 at 6 GHz at the slow corner. Stage B copies the current of stage A through its DC-coupled NMOS gate, and the two plain inverters after it are AC-coupled with capacitors about 15 and 20 times their gate, so offsets and coupling losses stay small. We then sized the stages up until the outputs reached the 10 % bands at the slow corner with the smallest drive of 0.2 V amplitude (0.058 to 1.050 V, bench clkbuf_char, schematic).

## Still open

- The four-stage cell keeps stages A and B, and its predriver C is built like stage A (note: clkbuf design). At the slow corner with 0.40 V of drive stage A swings 0.25 to 0.99 V, stage B 0.06 to 0.95 V and stage C 0.14 to 1.06 V, and the outputs 0.08 to 1.06 V (bench clkbuf_char, schematic).
- The cell draws 10.49 mW at typical, above the 9.5 mW target (note: clkbuf power). At the slow corner its levels clear the 10 and 90 % bands by 13 and 18 mV at 6.15 GHz with 0.40 V of drive, and by 18 and 25 mV at 6.0 GHz with 0.30 V. Each further 0.1 mW at typical is worth about 5 mV there.
- At the slow corner the outputs are full swing up to about 6.2 GHz. At 6.6 GHz they reach 0.16 to 0.98 V, which the product does not use (note: clkbuf design).
