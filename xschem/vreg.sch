v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND SOFT START} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {makes enb for the switches below, minimum size} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {minimum size} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MOFF l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=pg}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vdd}
T {parks pg at vdd while en is low, 1 um long so its leakage stays off pg} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=vclk}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=vss}
T {empties vclk while en is low} 1620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MOFFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=nb}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=vss}
T {holds the bias off while en is low} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=MAO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l21 lab=ao}
C {lab_pin.sym} 540 500 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 580 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 500 0 1 {name=l24 lab=vss}
T {empties CZ and holds MDRV off while en is low} 500 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 500 0 0 {name=MSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l25 lab=rs}
C {lab_pin.sym} 1100 500 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 1140 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1140 500 0 1 {name=l28 lab=vss}
T {empties CSS while en is low, so every start ramps} 1060 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 500 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l29 lab=vref}
C {lab_pin.sym} 1660 500 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1700 530 0 1 {name=l31 lab=rv}
C {lab_pin.sym} 1700 500 0 1 {name=l32 lab=vss}
T {lets the soft-start filter off vref while en is low, so vref carries no load} 1620 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RSS w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 970 0 1 {name=l33 lab=rv}
C {lab_pin.sym} 0 1030 0 1 {name=l34 lab=rs}
T {147 kohm, two divider units in parallel} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1000 0 0 {name=CSS model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 560 970 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 560 1030 0 1 {name=l36 lab=vss}
T {2 pF, with RSS and the bias output a 0.5 us soft-start ramp} 500 1045 0 0 0.2 0.2 {}
T {CONSTANT-GM BIAS} 0 1780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MBST l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l37 lab=en}
C {lab_pin.sym} -20 1900 0 0 {name=l38 lab=vclk}
C {lab_pin.sym} 20 1930 0 1 {name=l39 lab=nb}
C {lab_pin.sym} 20 1900 0 1 {name=l40 lab=vdd}
T {starts the bias while vclk is below about 0.8 V} -60 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1900 0 0 {name=MBN1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1870 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 540 1900 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 580 1930 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 1900 0 1 {name=l44 lab=vss}
T {weak inversion at 0.5 uA per square} 500 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1900 0 0 {name=MBN2 l=0.5u w=10u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1870 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 1100 1900 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1140 1930 0 1 {name=l47 lab=sb}
C {lab_pin.sym} 1140 1900 0 1 {name=l48 lab=vss}
T {eight units against MBN1, so RB sets 11 uA from nVt ln 8} 1060 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1900 0 0 {name=RB w=0.5u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1870 0 1 {name=l49 lab=sb}
C {lab_pin.sym} 1680 1930 0 1 {name=l50 lab=vss}
T {8.8 kohm; the current rises with temperature, so the gm of the weak-inversion stages stays nearly flat} 1620 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MBP1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 20 2430 0 1 {name=l53 lab=pb}
C {lab_pin.sym} 20 2400 0 1 {name=l54 lab=vdd}
T {the PMOS bias unit, 0.14 uA per square} -60 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2400 0 0 {name=MBP2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 580 2430 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 580 2400 0 1 {name=l58 lab=vdd}
T {one unit} 500 2445 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} 0 3180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MTL l=0.5u w=40u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 20 3330 0 1 {name=l61 lab=tl}
C {lab_pin.sym} 20 3300 0 1 {name=l62 lab=vdd}
T {four units, 40 uA, saturated with 0.2 V across it at the slow corner} -60 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3300 0 0 {name=MIN1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3270 0 1 {name=l63 lab=tl}
C {lab_pin.sym} 540 3300 0 0 {name=l64 lab=rs}
C {lab_pin.sym} 580 3330 0 1 {name=l65 lab=ma}
C {lab_pin.sym} 580 3300 0 1 {name=l66 lab=tl}
T {weak inversion; body on tl, so vdd does not move tl} 500 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3300 0 0 {name=MIN2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3270 0 1 {name=l67 lab=tl}
C {lab_pin.sym} 1100 3300 0 0 {name=l68 lab=fb}
C {lab_pin.sym} 1140 3330 0 1 {name=l69 lab=ao}
C {lab_pin.sym} 1140 3300 0 1 {name=l70 lab=tl}
T {weak inversion; body on tl, so vdd does not move tl} 1060 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3300 0 0 {name=MLD1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 1 {name=l71 lab=x1}
C {lab_pin.sym} 1660 3300 0 0 {name=l72 lab=ma}
C {lab_pin.sym} 1700 3330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1700 3300 0 1 {name=l74 lab=vss}
T {mirror, 0.2 V of Vds under the cascode} 1620 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MLD2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l75 lab=x2}
C {lab_pin.sym} -20 3800 0 0 {name=l76 lab=ma}
C {lab_pin.sym} 20 3830 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 3800 0 1 {name=l78 lab=vss}
T {mirror} -60 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3800 0 0 {name=MLC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3770 0 1 {name=l79 lab=ma}
C {lab_pin.sym} 540 3800 0 0 {name=l80 lab=vref}
C {lab_pin.sym} 580 3830 0 1 {name=l81 lab=x1}
C {lab_pin.sym} 580 3800 0 1 {name=l82 lab=vss}
T {cascode with its gate on vref, matches MLC2} 500 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3800 0 0 {name=MLC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3770 0 1 {name=l83 lab=ao}
C {lab_pin.sym} 1100 3800 0 0 {name=l84 lab=vref}
C {lab_pin.sym} 1140 3830 0 1 {name=l85 lab=x2}
C {lab_pin.sym} 1140 3800 0 1 {name=l86 lab=vss}
T {cascode with its gate on vref, about five times the DC gain; vref, not fb, so the mirror works from the start} 1060 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3800 0 0 {name=RZ w=0.5u l=35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3770 0 1 {name=l87 lab=ao}
C {lab_pin.sym} 1680 3830 0 1 {name=l88 lab=nz}
T {18 kohm, a gain of about 8 above the zero} 1620 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4300 0 0 {name=CZ model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4270 0 1 {name=l89 lab=nz}
C {lab_pin.sym} 0 4330 0 1 {name=l90 lab=vss}
T {1.2 pF, integrator zero at 7 MHz} -60 4345 0 0 0.2 0.2 {}
T {DRIVER AND PASS DEVICE} 0 5080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MDRV l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l91 lab=pg}
C {lab_pin.sym} -20 5200 0 0 {name=l92 lab=ao}
C {lab_pin.sym} 20 5230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 5200 0 1 {name=l94 lab=vss}
T {short, so its gate adds little to ao} -60 5245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 5200 0 0 {name=MIB l=0.5u w=40u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 5170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 540 5200 0 0 {name=l96 lab=pb}
C {lab_pin.sym} 580 5230 0 1 {name=l97 lab=pg}
C {lab_pin.sym} 580 5200 0 1 {name=l98 lab=vdd}
T {about 30 uA into MDRV beyond the diode current, so its gm moves little with the load} 500 5245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 5200 0 0 {name=MDIO l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 5170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1100 5200 0 0 {name=l100 lab=pg}
C {lab_pin.sym} 1140 5230 0 1 {name=l101 lab=pg}
C {lab_pin.sym} 1140 5200 0 1 {name=l102 lab=vdd}
T {1/12 of the pass device, holds pg to vdd} 1060 5245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5200 0 0 {name=MPASS l=0.13u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5170 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1660 5200 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 1700 5230 0 1 {name=l105 lab=vclk}
C {lab_pin.sym} 1700 5200 0 1 {name=l106 lab=vdd}
T {weak inversion at 0.33 mA with 0.14 V across it; short, so its gate is only 0.25 pF} 1620 5245 0 0 0.2 0.2 {}
T {FEEDBACK AND DECOUPLING} 0 5980 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 6100 0 0 {name=RTOP w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 6070 0 1 {name=l107 lab=vclk}
C {lab_pin.sym} 0 6130 0 1 {name=l108 lab=fb}
T {98 kohm, three 293 kohm units against two, so vclk is 1.000 V at 0.6 V} -60 6145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 6100 0 0 {name=RBOT w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 560 6070 0 1 {name=l109 lab=fb}
C {lab_pin.sym} 560 6130 0 1 {name=l110 lab=vss}
T {147 kohm, 4 uA in the divider} 500 6145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 6100 0 0 {name=CFF model=cap_cmim w=20u l=20u m=3 spiceprefix=X}
C {lab_pin.sym} 1120 6070 0 1 {name=l111 lab=vclk}
C {lab_pin.sym} 1120 6130 0 1 {name=l112 lab=fb}
T {three units across RTOP} 1060 6145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 6100 0 0 {name=CFB model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 1680 6070 0 1 {name=l113 lab=fb}
C {lab_pin.sym} 1680 6130 0 1 {name=l114 lab=vss}
T {two units, so the divider ratio is the same at every frequency} 1620 6145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 6600 0 0 {name=CDEC model=cap_cmim w=50u l=50u m=22 spiceprefix=X}
C {lab_pin.sym} 0 6570 0 1 {name=l115 lab=vclk}
C {lab_pin.sym} 0 6630 0 1 {name=l116 lab=vss}
T {83 pF, 55000 um2, the loop's dominant pole and the 10 MHz rejection} -60 6645 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 7380 0 0 0.4 0.4 {}
C {parax_cap.sym} 0 7500 0 0 {name=Cw1 gnd=vss value=10f m=1}
C {lab_pin.sym} 0 7490 0 1 {name=l117 lab=pg}
T {60 um along the pass device} -60 7545 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 7500 0 0 {name=Cw2 gnd=vss value=6f m=1}
C {lab_pin.sym} 560 7490 0 1 {name=l118 lab=fb}
T {40 um} 500 7545 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 7500 0 0 {name=Cw3 gnd=vss value=4f m=1}
C {lab_pin.sym} 1120 7490 0 1 {name=l119 lab=nb}
T {25 um} 1060 7545 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 7500 0 0 {name=Cw4 gnd=vss value=5f m=1}
C {lab_pin.sym} 1680 7490 0 1 {name=l120 lab=ao}
T {30 um to MDRV} 1620 7545 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 8000 0 0 {name=Cw5 gnd=vss value=4f m=1}
C {lab_pin.sym} 0 7990 0 1 {name=l121 lab=tl}
T {25 um} -60 8045 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 8000 0 0 {name=Cw6 gnd=vss value=4f m=1}
C {lab_pin.sym} 560 7990 0 1 {name=l122 lab=rs}
T {25 um} 500 8045 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 8000 0 0 {name=Cw7 gnd=vss value=6f m=1}
C {lab_pin.sym} 1120 7990 0 1 {name=l123 lab=en}
T {40 um across the cell} 1060 8045 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 8000 0 0 {name=Cw8 gnd=vss value=4f m=1}
C {lab_pin.sym} 1680 7990 0 1 {name=l124 lab=enb}
T {25 um} 1620 8045 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {opin.sym} -400 80 0 0 {name=p3 lab=vclk}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
