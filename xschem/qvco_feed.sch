v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=ct1i}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=ct1q}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=ct2i}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ct2q}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {MIRROR INPUT} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS w=0.5u l=7u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=na}
T {3.6 kohm: lifts ibias 0.18 V above na, the gate level of the NMOS cascodes} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l3 lab=na}
C {lab_pin.sym} 980 0 0 0 {name=l4 lab=na}
C {lab_pin.sym} 1020 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l6 lab=vss}
T {diode for the 50 uA from the bias block, 3 uA/um} 1070 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2 l=1u w=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l7 lab=n2}
C {lab_pin.sym} 1980 0 0 0 {name=l8 lab=na}
C {lab_pin.sym} 2020 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l10 lab=vss}
T {4 x MN1: 200 uA into the PMOS diode} 2070 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MN2c l=1u w=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l11 lab=pd}
C {lab_pin.sym} 2980 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 3020 30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 3020 0 0 1 {name=l14 lab=vss}
T {cascode, gate on ibias: pd follows vdd, which moved MN2's current by about 25 %/V} 3070 -20 0 0 0.2 0.2 {}
T {CASCODE BIAS} 0 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=1u w=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=n3}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=na}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
T {same as MN2, 200 uA for pcf. The cascode gates carry about 4 pF, and a weaker leg left the sources off for over 100 ns after power-up} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN3c l=1u w=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l19 lab=pcf}
C {lab_pin.sym} 980 300 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 1020 330 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 1020 300 0 1 {name=l22 lab=vss}
T {cascode, so pcf follows vdd one for one} 1070 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPb l=0.8u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l23 lab=pcf}
C {lab_pin.sym} 1980 300 0 0 {name=l24 lab=pcf}
C {lab_pin.sym} 2020 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l26 lab=vdd}
T {narrow diode: pcf sits low enough to leave each source about 0.22 V of Vds} 2070 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 300 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3000 330 0 1 {name=l28 lab=pcf}
T {0.6 pF to vdd, so the cascode gates follow supply ripple} 3060 280 0 0 0.2 0.2 {}
T {SOURCES} 0 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP0 l=0.3u w=20u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=s0}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vdd}
T {PMOS diode, 2 units of 20u/0.3u at 100 uA each} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP0c l=0.3u w=20u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l33 lab=pd}
C {lab_pin.sym} 980 600 0 0 {name=l34 lab=pcf}
C {lab_pin.sym} 1020 570 0 1 {name=l35 lab=s0}
C {lab_pin.sym} 1020 600 0 1 {name=l36 lab=vdd}
T {cascode, gives MP0 the Vds of the sources} 1070 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RG w=0.5u l=0.9u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l37 lab=pd}
C {lab_pin.sym} 2000 630 0 1 {name=l38 lab=pg}
T {0.5 kohm: with CG and the source gates about 3 ns; 2 kohm held the sources back until 60 ns after a supply ramp at the slow corner} 2060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 600 0 0 {name=CG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 3000 630 0 1 {name=l40 lab=pg}
T {1.35 pF to vdd: the gate follows the supply above 20 MHz, so Vsg stays put under ripple} 3060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP1 l=0.3u w=20u ng=2 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l41 lab=s1}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=vdd}
T {35 units: 3.5 mA into ct1i at 5 uA/um; short, because the cascode sets the output resistance} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP1c l=0.3u w=20u ng=2 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l45 lab=ct1i}
C {lab_pin.sym} 980 900 0 0 {name=l46 lab=pcf}
C {lab_pin.sym} 1020 870 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 1020 900 0 1 {name=l48 lab=vdd}
T {cascode: with MN2c it cuts the feed's own supply slope from 31 to about 2 %/V} 1070 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MP2 l=0.3u w=20u ng=2 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l49 lab=s2}
C {lab_pin.sym} 1980 900 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 2020 870 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l52 lab=vdd}
T {same as MP1, into ct1q} 2070 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MP2c l=0.3u w=20u ng=2 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 1 {name=l53 lab=ct1q}
C {lab_pin.sym} 2980 900 0 0 {name=l54 lab=pcf}
C {lab_pin.sym} 3020 870 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 3020 900 0 1 {name=l56 lab=vdd}
T {same as MP1c} 3070 880 0 0 0.2 0.2 {}
T {TAPS} 0 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RCI w=0.5u l=1.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l57 lab=ct2i}
C {lab_pin.sym} 0 1230 0 1 {name=l58 lab=ct1q}
T {centre-tap resistor, 0.9 kohm: damps the secondary common mode and carries no DC} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RCQ w=0.5u l=1.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l59 lab=ct2q}
C {lab_pin.sym} 1000 1230 0 1 {name=l60 lab=ct1i}
T {same as RCI} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CDI model=cap_cmim w=30u l=30u m=3 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l61 lab=ct1i}
C {lab_pin.sym} 2000 1230 0 1 {name=l62 lab=vss}
T {tap decoupling, about 4 pF} 2060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1200 0 0 {name=CDQ model=cap_cmim w=30u l=30u m=3 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 1 {name=l63 lab=ct1q}
C {lab_pin.sym} 3000 1230 0 1 {name=l64 lab=vss}
T {same as CDI} 3060 1180 0 0 0.2 0.2 {}
T {WIRING} 0 1420 0 0 0.25 0.25 {}
C {parax_cap.sym} 0 1500 0 0 {name=Cw1 gnd=vss value=5f m=1}
C {lab_pin.sym} 0 1490 0 1 {name=l65 lab=ct1i}
T {30 um to the primary tap} 50 1480 0 0 0.2 0.2 {}
C {parax_cap.sym} 1000 1500 0 0 {name=Cw2 gnd=vss value=5f m=1}
C {lab_pin.sym} 1000 1490 0 1 {name=l66 lab=ct1q}
T {30 um to the primary tap} 1050 1480 0 0 0.2 0.2 {}
C {parax_cap.sym} 2000 1500 0 0 {name=Cw3 gnd=vss value=15f m=1}
C {lab_pin.sym} 2000 1490 0 1 {name=l67 lab=ct2i}
T {100 um across to the secondary tap} 2050 1480 0 0 0.2 0.2 {}
C {parax_cap.sym} 3000 1500 0 0 {name=Cw4 gnd=vss value=15f m=1}
C {lab_pin.sym} 3000 1490 0 1 {name=l68 lab=ct2q}
T {100 um across to the secondary tap} 3050 1480 0 0 0.2 0.2 {}
