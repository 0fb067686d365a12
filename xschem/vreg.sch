v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND START-UP} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MOFF l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {parks the pass gate at vdd while en is low, 1 um long so its leakage stays off pg} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=vclk}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=en}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {empties vclk into en while en is low, off in use because pg sits below vclk} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MBST l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=vclk}
C {lab_pin.sym} 1140 -30 0 1 {name=l11 lab=en}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vdd}
T {start-up boost of a few uA, fades as vclk passes 0.8 V} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MMIN l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=en}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=vdd}
T {bias floor of about 0.1 uA for a light load} 1620 45 0 0 0.2 0.2 {}
T {BIAS} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MSEN l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=vdd}
T {1/200 replica of the pass device, so the tail follows the load} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=MBD l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l21 lab=nbias}
C {lab_pin.sym} 540 500 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 580 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 500 0 1 {name=l24 lab=vss}
T {two units, so the tail gets half} 500 545 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} 0 880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MIN1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l25 lab=ma}
C {lab_pin.sym} -20 1000 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 20 1030 0 1 {name=l27 lab=tl}
C {lab_pin.sym} 20 1000 0 1 {name=l28 lab=vss}
T {weak inversion, 4 um long for a small systematic offset} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=MIN2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l29 lab=pg}
C {lab_pin.sym} 540 1000 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 580 1030 0 1 {name=l31 lab=tl}
C {lab_pin.sym} 580 1000 0 1 {name=l32 lab=vss}
T {weak inversion, 4 um long for a small systematic offset} 500 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=MLD1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1030 0 1 {name=l33 lab=ma}
C {lab_pin.sym} 1100 1000 0 0 {name=l34 lab=ma}
C {lab_pin.sym} 1140 970 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 1000 0 1 {name=l36 lab=vdd}
T {wide, so its Vsg is close to that of the pass device} 1060 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MLD2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l37 lab=pg}
C {lab_pin.sym} 1660 1000 0 0 {name=l38 lab=ma}
C {lab_pin.sym} 1700 970 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 1000 0 1 {name=l40 lab=vdd}
T {wide, so its Vsg is close to that of the pass device} 1620 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1000 0 0 {name=MTL l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 970 0 1 {name=l41 lab=tl}
C {lab_pin.sym} 2220 1000 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 2260 1030 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2260 1000 0 1 {name=l44 lab=vss}
T {1.2 uA at 0.4 mA of load, 0.05 uA with the divider alone} 2180 1045 0 0 0.2 0.2 {}
T {PASS DEVICE} 0 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPASS l=0.5u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l45 lab=vclk}
C {lab_pin.sym} -20 1500 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 20 1470 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l48 lab=vdd}
T {0.4 mA in weak inversion at 0.14 V drop, no wider because its 0.5 pF gate-drain overlap couples pg to vclk} -60 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1500 0 0 {name=CG model=cap_cmim w=50u l=50u m=5 spiceprefix=X}
C {lab_pin.sym} 560 1470 0 1 {name=l49 lab=pg}
C {lab_pin.sym} 560 1530 0 1 {name=l50 lab=vdd}
T {18.8 pF, 12500 um2, holds pg to vdd at 10 MHz} 500 1545 0 0 0.2 0.2 {}
T {FEEDBACK AND DECOUPLING} 0 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RTOP w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 1970 0 1 {name=l51 lab=vclk}
C {lab_pin.sym} 0 2030 0 1 {name=l52 lab=fb}
T {98 kohm, three 293 kohm units against two, so vclk is 1.000 V at vref 0.6 V} -60 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2000 0 0 {name=RBOT w=0.5u l=577u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 560 1970 0 1 {name=l53 lab=fb}
C {lab_pin.sym} 560 2030 0 1 {name=l54 lab=vss}
T {147 kohm, 4 uA in the divider} 500 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2000 0 0 {name=CFF model=cap_cmim w=40u l=40u m=2 spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 1 {name=l55 lab=vclk}
C {lab_pin.sym} 1120 2030 0 1 {name=l56 lab=fb}
T {4.8 pF, slows the start-up ramp and adds phase lead near crossover} 1060 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2000 0 0 {name=CDEC model=cap_cmim w=50u l=50u m=22 spiceprefix=X}
C {lab_pin.sym} 1680 1970 0 1 {name=l57 lab=vclk}
C {lab_pin.sym} 1680 2030 0 1 {name=l58 lab=vss}
T {83 pF, 55000 um2, sets the 10 MHz rejection at the slow corner} 1620 2045 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 2380 0 0 0.4 0.4 {}
C {parax_cap.sym} 0 2500 0 0 {name=Cw1 gnd=vss value=20f m=1}
C {lab_pin.sym} 0 2490 0 1 {name=l59 lab=pg}
T {120 um along the pass device} -60 2545 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 2500 0 0 {name=Cw2 gnd=vss value=6f m=1}
C {lab_pin.sym} 560 2490 0 1 {name=l60 lab=fb}
T {40 um} 500 2545 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 2500 0 0 {name=Cw3 gnd=vss value=4f m=1}
C {lab_pin.sym} 1120 2490 0 1 {name=l61 lab=nbias}
T {25 um from the replica} 1060 2545 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {opin.sym} -400 80 0 0 {name=p3 lab=vclk}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
