# bias: vbcm from a mirrored current followed the supply

## What failed

The first attempt at vbcm = 1.00 V was an open string: a 5 uA copy of the core current from an uncascoded PMOS (2/1 um on pd) into 138 kohm of rppd and two stacked weak-inversion NMOS diodes, sized like the vref string so that the diodes cancel the corner spread of the resistor drop. In scratch operating-point runs of the edited schematic vbcm was 1.013, 0.948 and 1.053 V at the typical, slow and fast corners, and it moved by 0.52 V/V with vdd at the typical corner.

## Cause

At the slow corner the PMOS has only 0.14 V between vdd (1.14 V) and vbcm. At the density set by pd (2.5 uA per square) it is not saturated there, so the string current, and with it vbcm, follows vdd. A cascode needs about 0.35 V and does not fit. A four-transistor amplifier whose load is a fixed PMOS copy from pd had the same weakness, with vbcm moving by 0.36 V/V.

## Fix

vbcm is now the output of a five-transistor amplifier that holds the tap of an rppd divider at vref (see bias-design). Its output device is driven by the loop rather than by pd and runs in weak inversion (40/1 um at about 17 uA), so 0.14 V of Vds is enough. vbcm is 1.011, 1.007 and 1.011 V at the three corners and moves by 166 mV/V at the typical corner (bench bias_char, schematic).
