# QVCO feed: the cascoded sources came up too slowly

## What failed

With the first cascoded feed, the supply-ramp run of the cm bench at the typical corner never oscillated within its 70 ns, and kisqua.cm found no differential oscillation in the analysis window. The taps rose at about 5 mV/ns and reached only 0.42 V by the end of the run.

## Cause

The cascode gate line pcf carries the gates of 72 cascode units, about 4 pF, and its capacitor goes to vdd, so it starts at vdd and the cascodes start off. A 12.5 uA leg was all that pulled it down, which takes some 300 ns. Once that leg was made as strong as the mirror's own (200 uA), a second delay showed at the slow corner: the 2 kohm gate filter of the sources, with about 6 pF behind it, brought the source gates within reach of their final level only about 60 ns after the ramp, and the ring started at 60 to 65 ns.

## Fix

pcf now comes from a 200 uA leg (MN3 and MN3c, copies of MN2 and MN2c, into MPb, four 4/0.8 um units), and the gate filter resistor RG is 0.5 kohm. In scratch copies of the cm bench's ramp run the taps reach 0.4 V about 35 ns after the ramp at the slow corner, and the ring reaches full amplitude by 55 ns. The extra leg costs 0.24 mW.

We also tried a start-up pull-down on pcf, switched off by an NMOS that senses the tap voltage. It works at the typical and fast corners, but at the slow corner the sensing device's threshold is low and it let go while pcf was still 0.4 V too high, so we dropped it.

The filter corner of the source gates moves from about 13 MHz to about 50 MHz. The gates still follow vdd at every frequency, because the PMOS diode that drives them is referred to vdd, but the filter now removes less of the mirror's own noise above 13 MHz.
