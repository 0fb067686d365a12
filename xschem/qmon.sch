v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p6 lab=i_p}
C {ipin.sym} -400 40 0 0 {name=p7 lab=q_p}
C {ipin.sym} -400 80 0 0 {name=p8 lab=i_n}
C {ipin.sym} -400 120 0 0 {name=p9 lab=q_n}
C {ipin.sym} -400 160 0 0 {name=p10 lab=dac6}
C {ipin.sym} -400 200 0 0 {name=p11 lab=dac5}
C {ipin.sym} -400 240 0 0 {name=p12 lab=dac4}
C {ipin.sym} -400 280 0 0 {name=p13 lab=dac3}
C {ipin.sym} -400 320 0 0 {name=p14 lab=dac2}
C {ipin.sym} -400 360 0 0 {name=p15 lab=dac1}
C {ipin.sym} -400 400 0 0 {name=p16 lab=dac0}
C {ipin.sym} -400 440 0 0 {name=p17 lab=chop}
C {ipin.sym} -400 480 0 0 {name=p18 lab=cal}
C {ipin.sym} -400 520 0 0 {name=p19 lab=en}
C {ipin.sym} -400 560 0 0 {name=p20 lab=clk}
C {ipin.sym} -400 600 0 0 {name=p21 lab=ibias}
C {opin.sym} -400 640 0 0 {name=p22 lab=cmp_out}
C {iopin.sym} -400 680 0 0 {name=p23 lab=vdd}
C {iopin.sym} -400 720 0 0 {name=p24 lab=vss}
T {CONTROL INVERTERS} 140 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {static control inverter, minimum} 140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MIENP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=en_b}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {static control inverter, minimum} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MICHOPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=chop_b}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=chop}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {static control inverter, minimum} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MICHOPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=chop}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=chop_b}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vdd}
T {static control inverter, minimum} 1100 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MICALN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=cal_b}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=vss}
T {static control inverter, minimum} 1420 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MICALP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=cal_b}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {static control inverter, minimum} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=MIDAC0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 lab=dac0_b}
C {lab_pin.sym} 2100 0 0 0 {name=l26 lab=dac0}
C {lab_pin.sym} 2140 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=vss}
T {static control inverter, minimum} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MIDAC0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l30 lab=dac0}
C {lab_pin.sym} 2460 30 0 1 {name=l31 lab=dac0_b}
C {lab_pin.sym} 2460 0 0 1 {name=l32 lab=vdd}
T {static control inverter, minimum} 2380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MIDAC1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l33 lab=dac1_b}
C {lab_pin.sym} 180 240 0 0 {name=l34 lab=dac1}
C {lab_pin.sym} 220 270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l36 lab=vss}
T {static control inverter, minimum} 140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=MIDAC1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 500 240 0 0 {name=l38 lab=dac1}
C {lab_pin.sym} 540 270 0 1 {name=l39 lab=dac1_b}
C {lab_pin.sym} 540 240 0 1 {name=l40 lab=vdd}
T {static control inverter, minimum} 460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=MIDAC2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l41 lab=dac2_b}
C {lab_pin.sym} 820 240 0 0 {name=l42 lab=dac2}
C {lab_pin.sym} 860 270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 240 0 1 {name=l44 lab=vss}
T {static control inverter, minimum} 780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 240 0 0 {name=MIDAC2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 210 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1140 240 0 0 {name=l46 lab=dac2}
C {lab_pin.sym} 1180 270 0 1 {name=l47 lab=dac2_b}
C {lab_pin.sym} 1180 240 0 1 {name=l48 lab=vdd}
T {static control inverter, minimum} 1100 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 240 0 0 {name=MIDAC3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l49 lab=dac3_b}
C {lab_pin.sym} 1460 240 0 0 {name=l50 lab=dac3}
C {lab_pin.sym} 1500 270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1500 240 0 1 {name=l52 lab=vss}
T {static control inverter, minimum} 1420 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=MIDAC3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 240 0 0 {name=l54 lab=dac3}
C {lab_pin.sym} 1820 270 0 1 {name=l55 lab=dac3_b}
C {lab_pin.sym} 1820 240 0 1 {name=l56 lab=vdd}
T {static control inverter, minimum} 1740 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 240 0 0 {name=MIDAC4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 210 0 1 {name=l57 lab=dac4_b}
C {lab_pin.sym} 2100 240 0 0 {name=l58 lab=dac4}
C {lab_pin.sym} 2140 270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2140 240 0 1 {name=l60 lab=vss}
T {static control inverter, minimum} 2060 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 240 0 0 {name=MIDAC4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 210 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2420 240 0 0 {name=l62 lab=dac4}
C {lab_pin.sym} 2460 270 0 1 {name=l63 lab=dac4_b}
C {lab_pin.sym} 2460 240 0 1 {name=l64 lab=vdd}
T {static control inverter, minimum} 2380 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MIDAC5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l65 lab=dac5_b}
C {lab_pin.sym} 180 480 0 0 {name=l66 lab=dac5}
C {lab_pin.sym} 220 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 220 480 0 1 {name=l68 lab=vss}
T {static control inverter, minimum} 140 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MIDAC5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l70 lab=dac5}
C {lab_pin.sym} 540 510 0 1 {name=l71 lab=dac5_b}
C {lab_pin.sym} 540 480 0 1 {name=l72 lab=vdd}
T {static control inverter, minimum} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MIDAC6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l73 lab=dac6_b}
C {lab_pin.sym} 820 480 0 0 {name=l74 lab=dac6}
C {lab_pin.sym} 860 510 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=l76 lab=vss}
T {static control inverter, minimum} 780 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 480 0 0 {name=MIDAC6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1140 480 0 0 {name=l78 lab=dac6}
C {lab_pin.sym} 1180 510 0 1 {name=l79 lab=dac6_b}
C {lab_pin.sym} 1180 480 0 1 {name=l80 lab=vdd}
T {static control inverter, minimum} 1100 530 0 0 0.15 0.15 {}
T {MIRROR} 140 870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=MMEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l81 lab=ibias}
C {lab_pin.sym} 180 960 0 0 {name=l82 lab=en}
C {lab_pin.sym} 220 990 0 1 {name=l83 lab=tg}
C {lab_pin.sym} 220 960 0 1 {name=l84 lab=vss}
T {passes ibias only while en is high} 140 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MMD l=1u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l85 lab=tg}
C {lab_pin.sym} 500 960 0 0 {name=l86 lab=tg}
C {lab_pin.sym} 540 990 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l88 lab=vss}
T {mirror diode, five units at 10 uA} 460 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MMOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l89 lab=tg}
C {lab_pin.sym} 820 960 0 0 {name=l90 lab=en_b}
C {lab_pin.sym} 860 990 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 860 960 0 1 {name=l92 lab=vss}
T {holds the mirror gate low while en is low} 780 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 960 0 0 {name=CCTG model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 930 0 1 {name=l93 lab=tg}
C {lab_pin.sym} 1160 990 0 1 {name=l94 lab=vss}
T {54 fF, keeps the tails' kick off the mirror gate} 1100 1010 0 0 0.15 0.15 {}
T {GATE BIAS} 140 1350 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 1440 0 0 {name=RRD1 w=0.5u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1410 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 200 1470 0 1 {name=l96 lab=vh}
T {vh at 0.92 vdd} 140 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1440 0 0 {name=RRD2 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1410 0 1 {name=l97 lab=vh}
C {lab_pin.sym} 520 1470 0 1 {name=l98 lab=vb}
T {vb at 0.67 vdd} 460 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1440 0 0 {name=RRD3 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1410 0 1 {name=l99 lab=vb}
C {lab_pin.sym} 840 1470 0 1 {name=l100 lab=vdn}
T {string at 10 uA} 780 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1440 0 0 {name=MMDIV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1410 0 1 {name=l101 lab=vdn}
C {lab_pin.sym} 1140 1440 0 0 {name=l102 lab=en}
C {lab_pin.sym} 1180 1470 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1180 1440 0 1 {name=l104 lab=vss}
T {cuts the string while en is low} 1100 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1480 1440 0 0 {name=CCVH model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 1410 0 1 {name=l105 lab=vh}
C {lab_pin.sym} 1480 1470 0 1 {name=l106 lab=vss}
T {13 fF, AC ground for the gate bias} 1420 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1440 0 0 {name=CCVB model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 1 {name=l107 lab=vb}
C {lab_pin.sym} 1800 1470 0 1 {name=l108 lab=vss}
T {13 fF, AC ground for the gate bias} 1740 1490 0 0 0.15 0.15 {}
T {DETECTOR, I AT THE BOTTOM} 140 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1920 0 0 {name=MTA l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l109 lab=sa}
C {lab_pin.sym} 180 1920 0 0 {name=l110 lab=tg}
C {lab_pin.sym} 220 1950 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 220 1920 0 1 {name=l112 lab=vss}
T {tail, eight units: 80 uA a core} 140 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 1920 0 0 {name=CC0A model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 1 {name=l113 lab=i_p}
C {lab_pin.sym} 520 1950 0 1 {name=l114 lab=g1a}
T {3 fF from the phase into the bottom gate} 460 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1920 0 0 {name=RR0A w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1890 0 1 {name=l115 lab=g1a}
C {lab_pin.sym} 840 1950 0 1 {name=l116 lab=vb}
T {50 kohm, bias of the coupled gate} 780 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 1920 0 0 {name=CC1A model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1890 0 1 {name=l117 lab=i_n}
C {lab_pin.sym} 1160 1950 0 1 {name=l118 lab=g2a}
T {3 fF from the phase into the bottom gate} 1100 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 1920 0 0 {name=RR1A w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1890 0 1 {name=l119 lab=g2a}
C {lab_pin.sym} 1480 1950 0 1 {name=l120 lab=vb}
T {50 kohm, bias of the coupled gate} 1420 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1920 0 0 {name=CC2A model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 1 {name=l121 lab=q_p}
C {lab_pin.sym} 1800 1950 0 1 {name=l122 lab=h1a}
T {5 fF from the phase into the top gates} 1740 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 1920 0 0 {name=RR2A w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1890 0 1 {name=l123 lab=h1a}
C {lab_pin.sym} 2120 1950 0 1 {name=l124 lab=vh}
T {50 kohm, bias of the coupled gate} 2060 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2440 1920 0 0 {name=CC3A model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 2440 1890 0 1 {name=l125 lab=q_n}
C {lab_pin.sym} 2440 1950 0 1 {name=l126 lab=h2a}
T {5 fF from the phase into the top gates} 2380 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 2160 0 0 {name=RR3A w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2130 0 1 {name=l127 lab=h2a}
C {lab_pin.sym} 200 2190 0 1 {name=l128 lab=vh}
T {50 kohm, bias of the coupled gate} 140 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MB1A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l129 lab=aa}
C {lab_pin.sym} 500 2160 0 0 {name=l130 lab=g1a}
C {lab_pin.sym} 540 2190 0 1 {name=l131 lab=sa}
C {lab_pin.sym} 540 2160 0 1 {name=l132 lab=vss}
T {bottom pair, 4 um: carries 80 uA with the tail in saturation} 460 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2160 0 0 {name=MB2A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2130 0 1 {name=l133 lab=ba}
C {lab_pin.sym} 820 2160 0 0 {name=l134 lab=g2a}
C {lab_pin.sym} 860 2190 0 1 {name=l135 lab=sa}
C {lab_pin.sym} 860 2160 0 1 {name=l136 lab=vss}
T {bottom pair, 4 um: carries 80 uA with the tail in saturation} 780 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2160 0 0 {name=MU1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2130 0 1 {name=l137 lab=dp}
C {lab_pin.sym} 1140 2160 0 0 {name=l138 lab=h2a}
C {lab_pin.sym} 1180 2190 0 1 {name=l139 lab=aa}
C {lab_pin.sym} 1180 2160 0 1 {name=l140 lab=vss}
T {top pair, 2 um: triode at the load level} 1100 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2160 0 0 {name=MU2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2130 0 1 {name=l141 lab=dn}
C {lab_pin.sym} 1460 2160 0 0 {name=l142 lab=h1a}
C {lab_pin.sym} 1500 2190 0 1 {name=l143 lab=aa}
C {lab_pin.sym} 1500 2160 0 1 {name=l144 lab=vss}
T {top pair, 2 um: triode at the load level} 1420 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2160 0 0 {name=MU3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 1 {name=l145 lab=dp}
C {lab_pin.sym} 1780 2160 0 0 {name=l146 lab=h1a}
C {lab_pin.sym} 1820 2190 0 1 {name=l147 lab=ba}
C {lab_pin.sym} 1820 2160 0 1 {name=l148 lab=vss}
T {top pair, 2 um: triode at the load level} 1740 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2160 0 0 {name=MU4A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2130 0 1 {name=l149 lab=dn}
C {lab_pin.sym} 2100 2160 0 0 {name=l150 lab=h2a}
C {lab_pin.sym} 2140 2190 0 1 {name=l151 lab=ba}
C {lab_pin.sym} 2140 2160 0 1 {name=l152 lab=vss}
T {top pair, 2 um: triode at the load level} 2060 2210 0 0 0.15 0.15 {}
T {DETECTOR, Q AT THE BOTTOM} 140 2550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2640 0 0 {name=MTB l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2610 0 1 {name=l153 lab=sb}
C {lab_pin.sym} 180 2640 0 0 {name=l154 lab=tg}
C {lab_pin.sym} 220 2670 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 220 2640 0 1 {name=l156 lab=vss}
T {tail, eight units: 80 uA a core} 140 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 2640 0 0 {name=CC0B model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2610 0 1 {name=l157 lab=q_p}
C {lab_pin.sym} 520 2670 0 1 {name=l158 lab=g1b}
T {3 fF from the phase into the bottom gate} 460 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 2640 0 0 {name=RR0B w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2610 0 1 {name=l159 lab=g1b}
C {lab_pin.sym} 840 2670 0 1 {name=l160 lab=vb}
T {50 kohm, bias of the coupled gate} 780 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 2640 0 0 {name=CC1B model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 2610 0 1 {name=l161 lab=q_n}
C {lab_pin.sym} 1160 2670 0 1 {name=l162 lab=g2b}
T {3 fF from the phase into the bottom gate} 1100 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 2640 0 0 {name=RR1B w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2610 0 1 {name=l163 lab=g2b}
C {lab_pin.sym} 1480 2670 0 1 {name=l164 lab=vb}
T {50 kohm, bias of the coupled gate} 1420 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2640 0 0 {name=CC2B model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2610 0 1 {name=l165 lab=i_p}
C {lab_pin.sym} 1800 2670 0 1 {name=l166 lab=h1b}
T {5 fF from the phase into the top gates} 1740 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 2640 0 0 {name=RR2B w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2610 0 1 {name=l167 lab=h1b}
C {lab_pin.sym} 2120 2670 0 1 {name=l168 lab=vh}
T {50 kohm, bias of the coupled gate} 2060 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2440 2640 0 0 {name=CC3B model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 2440 2610 0 1 {name=l169 lab=i_n}
C {lab_pin.sym} 2440 2670 0 1 {name=l170 lab=h2b}
T {5 fF from the phase into the top gates} 2380 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 2880 0 0 {name=RR3B w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2850 0 1 {name=l171 lab=h2b}
C {lab_pin.sym} 200 2910 0 1 {name=l172 lab=vh}
T {50 kohm, bias of the coupled gate} 140 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2880 0 0 {name=MB1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2850 0 1 {name=l173 lab=ab}
C {lab_pin.sym} 500 2880 0 0 {name=l174 lab=g1b}
C {lab_pin.sym} 540 2910 0 1 {name=l175 lab=sb}
C {lab_pin.sym} 540 2880 0 1 {name=l176 lab=vss}
T {bottom pair, 4 um: carries 80 uA with the tail in saturation} 460 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2880 0 0 {name=MB2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2850 0 1 {name=l177 lab=bb}
C {lab_pin.sym} 820 2880 0 0 {name=l178 lab=g2b}
C {lab_pin.sym} 860 2910 0 1 {name=l179 lab=sb}
C {lab_pin.sym} 860 2880 0 1 {name=l180 lab=vss}
T {bottom pair, 4 um: carries 80 uA with the tail in saturation} 780 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2880 0 0 {name=MU1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2850 0 1 {name=l181 lab=dp}
C {lab_pin.sym} 1140 2880 0 0 {name=l182 lab=h2b}
C {lab_pin.sym} 1180 2910 0 1 {name=l183 lab=ab}
C {lab_pin.sym} 1180 2880 0 1 {name=l184 lab=vss}
T {top pair, 2 um: triode at the load level} 1100 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2880 0 0 {name=MU2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2850 0 1 {name=l185 lab=dn}
C {lab_pin.sym} 1460 2880 0 0 {name=l186 lab=h1b}
C {lab_pin.sym} 1500 2910 0 1 {name=l187 lab=ab}
C {lab_pin.sym} 1500 2880 0 1 {name=l188 lab=vss}
T {top pair, 2 um: triode at the load level} 1420 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2880 0 0 {name=MU3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 1 {name=l189 lab=dp}
C {lab_pin.sym} 1780 2880 0 0 {name=l190 lab=h1b}
C {lab_pin.sym} 1820 2910 0 1 {name=l191 lab=bb}
C {lab_pin.sym} 1820 2880 0 1 {name=l192 lab=vss}
T {top pair, 2 um: triode at the load level} 1740 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2880 0 0 {name=MU4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2850 0 1 {name=l193 lab=dn}
C {lab_pin.sym} 2100 2880 0 0 {name=l194 lab=h2b}
C {lab_pin.sym} 2140 2910 0 1 {name=l195 lab=bb}
C {lab_pin.sym} 2140 2880 0 1 {name=l196 lab=vss}
T {top pair, 2 um: triode at the load level} 2060 2930 0 0 0.15 0.15 {}
T {CAL} 140 3270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3360 0 0 {name=MCS l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3330 0 1 {name=l197 lab=cd}
C {lab_pin.sym} 180 3360 0 0 {name=l198 lab=tg}
C {lab_pin.sym} 220 3390 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 220 3360 0 1 {name=l200 lab=vss}
T {one tail unit, so CAL = 90/16 degree} 140 3410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3360 0 0 {name=MCON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3330 0 1 {name=l201 lab=dp}
C {lab_pin.sym} 500 3360 0 0 {name=l202 lab=cal}
C {lab_pin.sym} 540 3390 0 1 {name=l203 lab=cd}
C {lab_pin.sym} 540 3360 0 1 {name=l204 lab=vss}
T {steers the cal unit} 460 3410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3360 0 0 {name=MCOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3330 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 820 3360 0 0 {name=l206 lab=cal_b}
C {lab_pin.sym} 860 3390 0 1 {name=l207 lab=cd}
C {lab_pin.sym} 860 3360 0 1 {name=l208 lab=vss}
T {steers the cal unit} 780 3410 0 0 0.15 0.15 {}
T {CHOP} 140 3750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3840 0 0 {name=MX1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3810 0 1 {name=l209 lab=dp}
C {lab_pin.sym} 180 3840 0 0 {name=l210 lab=chop_b}
C {lab_pin.sym} 220 3870 0 1 {name=l211 lab=lx}
C {lab_pin.sym} 220 3840 0 1 {name=l212 lab=vss}
T {chop crossbar, 4 um: 20 mV at 80 uA} 140 3890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3840 0 0 {name=MX2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3810 0 1 {name=l213 lab=dn}
C {lab_pin.sym} 500 3840 0 0 {name=l214 lab=chop_b}
C {lab_pin.sym} 540 3870 0 1 {name=l215 lab=ly}
C {lab_pin.sym} 540 3840 0 1 {name=l216 lab=vss}
T {chop crossbar, 4 um: 20 mV at 80 uA} 460 3890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3840 0 0 {name=MX3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3810 0 1 {name=l217 lab=dp}
C {lab_pin.sym} 820 3840 0 0 {name=l218 lab=chop}
C {lab_pin.sym} 860 3870 0 1 {name=l219 lab=ly}
C {lab_pin.sym} 860 3840 0 1 {name=l220 lab=vss}
T {chop crossbar, 4 um: 20 mV at 80 uA} 780 3890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3840 0 0 {name=MX4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3810 0 1 {name=l221 lab=dn}
C {lab_pin.sym} 1140 3840 0 0 {name=l222 lab=chop}
C {lab_pin.sym} 1180 3870 0 1 {name=l223 lab=lx}
C {lab_pin.sym} 1180 3840 0 1 {name=l224 lab=vss}
T {chop crossbar, 4 um: 20 mV at 80 uA} 1100 3890 0 0 0.15 0.15 {}
T {DAC} 140 4230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4320 0 0 {name=MDS0 l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4290 0 1 {name=l225 lab=dd0}
C {lab_pin.sym} 180 4320 0 0 {name=l226 lab=tg}
C {lab_pin.sym} 220 4350 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 220 4320 0 1 {name=l228 lab=vss}
T {DAC units of 0.24 uA, 0.25 degree a code} 140 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4320 0 0 {name=MDY0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4290 0 1 {name=l229 lab=ly}
C {lab_pin.sym} 500 4320 0 0 {name=l230 lab=dac0}
C {lab_pin.sym} 540 4350 0 1 {name=l231 lab=dd0}
C {lab_pin.sym} 540 4320 0 1 {name=l232 lab=vss}
T {steers its bit, minimum} 460 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4320 0 0 {name=MDX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4290 0 1 {name=l233 lab=lx}
C {lab_pin.sym} 820 4320 0 0 {name=l234 lab=dac0_b}
C {lab_pin.sym} 860 4350 0 1 {name=l235 lab=dd0}
C {lab_pin.sym} 860 4320 0 1 {name=l236 lab=vss}
T {steers its bit, minimum} 780 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 4320 0 0 {name=MDS1 l=2.3u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4290 0 1 {name=l237 lab=dd1}
C {lab_pin.sym} 1140 4320 0 0 {name=l238 lab=tg}
C {lab_pin.sym} 1180 4350 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1180 4320 0 1 {name=l240 lab=vss}
T {DAC units of 0.24 uA, 0.25 degree a code} 1100 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 4320 0 0 {name=MDY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 4290 0 1 {name=l241 lab=ly}
C {lab_pin.sym} 1460 4320 0 0 {name=l242 lab=dac1}
C {lab_pin.sym} 1500 4350 0 1 {name=l243 lab=dd1}
C {lab_pin.sym} 1500 4320 0 1 {name=l244 lab=vss}
T {steers its bit, minimum} 1420 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4320 0 0 {name=MDX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4290 0 1 {name=l245 lab=lx}
C {lab_pin.sym} 1780 4320 0 0 {name=l246 lab=dac1_b}
C {lab_pin.sym} 1820 4350 0 1 {name=l247 lab=dd1}
C {lab_pin.sym} 1820 4320 0 1 {name=l248 lab=vss}
T {steers its bit, minimum} 1740 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 4320 0 0 {name=MDS2 l=2.3u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 4290 0 1 {name=l249 lab=dd2}
C {lab_pin.sym} 2100 4320 0 0 {name=l250 lab=tg}
C {lab_pin.sym} 2140 4350 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2140 4320 0 1 {name=l252 lab=vss}
T {DAC units of 0.24 uA, 0.25 degree a code} 2060 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 4320 0 0 {name=MDY2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 4290 0 1 {name=l253 lab=ly}
C {lab_pin.sym} 2420 4320 0 0 {name=l254 lab=dac2}
C {lab_pin.sym} 2460 4350 0 1 {name=l255 lab=dd2}
C {lab_pin.sym} 2460 4320 0 1 {name=l256 lab=vss}
T {steers its bit, minimum} 2380 4370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4560 0 0 {name=MDX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4530 0 1 {name=l257 lab=lx}
C {lab_pin.sym} 180 4560 0 0 {name=l258 lab=dac2_b}
C {lab_pin.sym} 220 4590 0 1 {name=l259 lab=dd2}
C {lab_pin.sym} 220 4560 0 1 {name=l260 lab=vss}
T {steers its bit, minimum} 140 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4560 0 0 {name=MDS3 l=2.3u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4530 0 1 {name=l261 lab=dd3}
C {lab_pin.sym} 500 4560 0 0 {name=l262 lab=tg}
C {lab_pin.sym} 540 4590 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 540 4560 0 1 {name=l264 lab=vss}
T {DAC units of 0.24 uA, 0.25 degree a code} 460 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4560 0 0 {name=MDY3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4530 0 1 {name=l265 lab=ly}
C {lab_pin.sym} 820 4560 0 0 {name=l266 lab=dac3}
C {lab_pin.sym} 860 4590 0 1 {name=l267 lab=dd3}
C {lab_pin.sym} 860 4560 0 1 {name=l268 lab=vss}
T {steers its bit, minimum} 780 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 4560 0 0 {name=MDX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4530 0 1 {name=l269 lab=lx}
C {lab_pin.sym} 1140 4560 0 0 {name=l270 lab=dac3_b}
C {lab_pin.sym} 1180 4590 0 1 {name=l271 lab=dd3}
C {lab_pin.sym} 1180 4560 0 1 {name=l272 lab=vss}
T {steers its bit, minimum} 1100 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 4560 0 0 {name=MDS4 l=2.3u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 4530 0 1 {name=l273 lab=dd4}
C {lab_pin.sym} 1460 4560 0 0 {name=l274 lab=tg}
C {lab_pin.sym} 1500 4590 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1500 4560 0 1 {name=l276 lab=vss}
T {DAC units of 0.24 uA, 0.25 degree a code} 1420 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4560 0 0 {name=MDY4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4530 0 1 {name=l277 lab=ly}
C {lab_pin.sym} 1780 4560 0 0 {name=l278 lab=dac4}
C {lab_pin.sym} 1820 4590 0 1 {name=l279 lab=dd4}
C {lab_pin.sym} 1820 4560 0 1 {name=l280 lab=vss}
T {steers its bit, minimum} 1740 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 4560 0 0 {name=MDX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 4530 0 1 {name=l281 lab=lx}
C {lab_pin.sym} 2100 4560 0 0 {name=l282 lab=dac4_b}
C {lab_pin.sym} 2140 4590 0 1 {name=l283 lab=dd4}
C {lab_pin.sym} 2140 4560 0 1 {name=l284 lab=vss}
T {steers its bit, minimum} 2060 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 4560 0 0 {name=MDS5 l=2.3u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 4530 0 1 {name=l285 lab=dd5}
C {lab_pin.sym} 2420 4560 0 0 {name=l286 lab=tg}
C {lab_pin.sym} 2460 4590 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2460 4560 0 1 {name=l288 lab=vss}
T {DAC units of 0.24 uA, 0.25 degree a code} 2380 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4800 0 0 {name=MDY5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4770 0 1 {name=l289 lab=ly}
C {lab_pin.sym} 180 4800 0 0 {name=l290 lab=dac5}
C {lab_pin.sym} 220 4830 0 1 {name=l291 lab=dd5}
C {lab_pin.sym} 220 4800 0 1 {name=l292 lab=vss}
T {steers its bit, minimum} 140 4850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4800 0 0 {name=MDX5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4770 0 1 {name=l293 lab=lx}
C {lab_pin.sym} 500 4800 0 0 {name=l294 lab=dac5_b}
C {lab_pin.sym} 540 4830 0 1 {name=l295 lab=dd5}
C {lab_pin.sym} 540 4800 0 1 {name=l296 lab=vss}
T {steers its bit, minimum} 460 4850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4800 0 0 {name=MDS6 l=2.3u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4770 0 1 {name=l297 lab=dd6}
C {lab_pin.sym} 820 4800 0 0 {name=l298 lab=tg}
C {lab_pin.sym} 860 4830 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 860 4800 0 1 {name=l300 lab=vss}
T {DAC units of 0.24 uA, 0.25 degree a code} 780 4850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 4800 0 0 {name=MDY6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4770 0 1 {name=l301 lab=ly}
C {lab_pin.sym} 1140 4800 0 0 {name=l302 lab=dac6}
C {lab_pin.sym} 1180 4830 0 1 {name=l303 lab=dd6}
C {lab_pin.sym} 1180 4800 0 1 {name=l304 lab=vss}
T {steers its bit, minimum} 1100 4850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 4800 0 0 {name=MDX6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 4770 0 1 {name=l305 lab=lx}
C {lab_pin.sym} 1460 4800 0 0 {name=l306 lab=dac6_b}
C {lab_pin.sym} 1500 4830 0 1 {name=l307 lab=dd6}
C {lab_pin.sym} 1500 4800 0 1 {name=l308 lab=vss}
T {steers its bit, minimum} 1420 4850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4800 0 0 {name=MDFIX l=2.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4770 0 1 {name=l309 lab=lx}
C {lab_pin.sym} 1780 4800 0 0 {name=l310 lab=tg}
C {lab_pin.sym} 1820 4830 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1820 4800 0 1 {name=l312 lab=vss}
T {one unit into lx, so code 64 is zero offset} 1740 4850 0 0 0.15 0.15 {}
T {LOADS AND FILTER} 140 5190 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 5280 0 0 {name=RRLX w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 5250 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 200 5310 0 1 {name=l314 lab=lx}
T {6.3 kohm load, common mode near 0.6 V} 140 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 5280 0 0 {name=CCLX model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 5250 0 1 {name=l315 lab=lx}
C {lab_pin.sym} 520 5310 0 1 {name=l316 lab=vss}
T {10 fF, first pole with the load} 460 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 5280 0 0 {name=RR2X w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 5250 0 1 {name=l317 lab=lx}
C {lab_pin.sym} 840 5310 0 1 {name=l318 lab=fx}
T {10 kohm, second pole} 780 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 5280 0 0 {name=CC2X model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 5250 0 1 {name=l319 lab=fx}
C {lab_pin.sym} 1160 5310 0 1 {name=l320 lab=vss}
T {15 fF, second pole} 1100 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 5280 0 0 {name=RKX w=0.5u l=0.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 5250 0 1 {name=l321 lab=fx}
C {lab_pin.sym} 1480 5310 0 1 {name=l322 lab=kx}
T {short link to the preamplifier gate} 1420 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 5280 0 0 {name=RRLY w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 5250 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1800 5310 0 1 {name=l324 lab=ly}
T {6.3 kohm load, common mode near 0.6 V} 1740 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2120 5280 0 0 {name=CCLY model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 5250 0 1 {name=l325 lab=ly}
C {lab_pin.sym} 2120 5310 0 1 {name=l326 lab=vss}
T {10 fF, first pole with the load} 2060 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2440 5280 0 0 {name=RR2Y w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 5250 0 1 {name=l327 lab=ly}
C {lab_pin.sym} 2440 5310 0 1 {name=l328 lab=fy}
T {10 kohm, second pole} 2380 5330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 5520 0 0 {name=CC2Y model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {lab_pin.sym} 200 5490 0 1 {name=l329 lab=fy}
C {lab_pin.sym} 200 5550 0 1 {name=l330 lab=vss}
T {15 fF, second pole} 140 5570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 5520 0 0 {name=RKY w=0.5u l=0.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 5490 0 1 {name=l331 lab=fy}
C {lab_pin.sym} 520 5550 0 1 {name=l332 lab=ky}
T {short link to the preamplifier gate} 460 5570 0 0 0.15 0.15 {}
T {PREAMPLIFIER} 140 5910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 6000 0 0 {name=MPT l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5970 0 1 {name=l333 lab=ptail}
C {lab_pin.sym} 180 6000 0 0 {name=l334 lab=tg}
C {lab_pin.sym} 220 6030 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 220 6000 0 1 {name=l336 lab=vss}
T {preamplifier tail, four units: 40 uA} 140 6050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 6000 0 0 {name=CCPX model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 5970 0 1 {name=l337 lab=pox}
C {lab_pin.sym} 520 6030 0 1 {name=l338 lab=vss}
T {10 fF, takes the comparator kick} 460 6050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 6000 0 0 {name=CCPY model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 840 5970 0 1 {name=l339 lab=poy}
C {lab_pin.sym} 840 6030 0 1 {name=l340 lab=vss}
T {10 fF, takes the comparator kick} 780 6050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 6000 0 0 {name=MPA l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 5970 0 1 {name=l341 lab=pox}
C {lab_pin.sym} 1140 6000 0 0 {name=l342 lab=ky}
C {lab_pin.sym} 1180 6030 0 1 {name=l343 lab=ptail}
C {lab_pin.sym} 1180 6000 0 1 {name=l344 lab=vss}
T {preamplifier pair, 2/0.26 um for a gain of two} 1100 6050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 6000 0 0 {name=MPB l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 5970 0 1 {name=l345 lab=poy}
C {lab_pin.sym} 1460 6000 0 0 {name=l346 lab=kx}
C {lab_pin.sym} 1500 6030 0 1 {name=l347 lab=ptail}
C {lab_pin.sym} 1500 6000 0 1 {name=l348 lab=vss}
T {preamplifier pair, 2/0.26 um for a gain of two} 1420 6050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 6000 0 0 {name=RRPX w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 5970 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 1800 6030 0 1 {name=l350 lab=pox}
T {10 kohm, output common mode near 1 V} 1740 6050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 6000 0 0 {name=RRPY w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 5970 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 2120 6030 0 1 {name=l352 lab=poy}
T {10 kohm, output common mode near 1 V} 2060 6050 0 0 0.15 0.15 {}
T {COMPARATOR} 140 6390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 6480 0 0 {name=MCE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 6450 0 1 {name=l353 lab=ck}
C {lab_pin.sym} 180 6480 0 0 {name=l354 lab=clk}
C {lab_pin.sym} 220 6510 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 220 6480 0 1 {name=l356 lab=vss}
T {NOR of clk and en_b: evaluates while clk is low} 140 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6480 0 0 {name=MCE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6450 0 1 {name=l357 lab=ck}
C {lab_pin.sym} 500 6480 0 0 {name=l358 lab=en_b}
C {lab_pin.sym} 540 6510 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 540 6480 0 1 {name=l360 lab=vss}
T {NOR of clk and en_b: evaluates while clk is low} 460 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 6480 0 0 {name=MCE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 6450 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 820 6480 0 0 {name=l362 lab=clk}
C {lab_pin.sym} 860 6510 0 1 {name=l363 lab=ckm}
C {lab_pin.sym} 860 6480 0 1 {name=l364 lab=vdd}
T {NOR of clk and en_b: evaluates while clk is low} 780 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 6480 0 0 {name=MCE4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 6450 0 1 {name=l365 lab=ckm}
C {lab_pin.sym} 1140 6480 0 0 {name=l366 lab=en_b}
C {lab_pin.sym} 1180 6510 0 1 {name=l367 lab=ck}
C {lab_pin.sym} 1180 6480 0 1 {name=l368 lab=vdd}
T {NOR of clk and en_b: evaluates while clk is low} 1100 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 6480 0 0 {name=MKT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 6450 0 1 {name=l369 lab=ktail}
C {lab_pin.sym} 1460 6480 0 0 {name=l370 lab=ck}
C {lab_pin.sym} 1500 6510 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1500 6480 0 1 {name=l372 lab=vss}
T {comparator tail} 1420 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6480 0 0 {name=MKIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 6450 0 1 {name=l373 lab=xa}
C {lab_pin.sym} 1780 6480 0 0 {name=l374 lab=pox}
C {lab_pin.sym} 1820 6510 0 1 {name=l375 lab=ktail}
C {lab_pin.sym} 1820 6480 0 1 {name=l376 lab=vss}
T {NMOS inputs for the 1 V common mode} 1740 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 6480 0 0 {name=MKIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 6450 0 1 {name=l377 lab=xb}
C {lab_pin.sym} 2100 6480 0 0 {name=l378 lab=poy}
C {lab_pin.sym} 2140 6510 0 1 {name=l379 lab=ktail}
C {lab_pin.sym} 2140 6480 0 1 {name=l380 lab=vss}
T {NMOS inputs for the 1 V common mode} 2060 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 6480 0 0 {name=MKNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 6450 0 1 {name=l381 lab=oa}
C {lab_pin.sym} 2420 6480 0 0 {name=l382 lab=ob}
C {lab_pin.sym} 2460 6510 0 1 {name=l383 lab=xa}
C {lab_pin.sym} 2460 6480 0 1 {name=l384 lab=vss}
T {regeneration} 2380 6530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 6720 0 0 {name=MKNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 6690 0 1 {name=l385 lab=ob}
C {lab_pin.sym} 180 6720 0 0 {name=l386 lab=oa}
C {lab_pin.sym} 220 6750 0 1 {name=l387 lab=xb}
C {lab_pin.sym} 220 6720 0 1 {name=l388 lab=vss}
T {regeneration} 140 6770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 6720 0 0 {name=MKPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6690 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 500 6720 0 0 {name=l390 lab=ob}
C {lab_pin.sym} 540 6750 0 1 {name=l391 lab=oa}
C {lab_pin.sym} 540 6720 0 1 {name=l392 lab=vdd}
T {regeneration} 460 6770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 6720 0 0 {name=MKPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 6690 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 820 6720 0 0 {name=l394 lab=oa}
C {lab_pin.sym} 860 6750 0 1 {name=l395 lab=ob}
C {lab_pin.sym} 860 6720 0 1 {name=l396 lab=vdd}
T {regeneration} 780 6770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 6720 0 0 {name=MKRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 6690 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 1140 6720 0 0 {name=l398 lab=ck}
C {lab_pin.sym} 1180 6750 0 1 {name=l399 lab=oa}
C {lab_pin.sym} 1180 6720 0 1 {name=l400 lab=vdd}
T {reset while clk is high} 1100 6770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 6720 0 0 {name=MKRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 6690 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 1460 6720 0 0 {name=l402 lab=ck}
C {lab_pin.sym} 1500 6750 0 1 {name=l403 lab=ob}
C {lab_pin.sym} 1500 6720 0 1 {name=l404 lab=vdd}
T {reset while clk is high} 1420 6770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6720 0 0 {name=MKRC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 6690 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 1780 6720 0 0 {name=l406 lab=ck}
C {lab_pin.sym} 1820 6750 0 1 {name=l407 lab=xa}
C {lab_pin.sym} 1820 6720 0 1 {name=l408 lab=vdd}
T {reset while clk is high} 1740 6770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 6720 0 0 {name=MKRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 6690 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 2100 6720 0 0 {name=l410 lab=ck}
C {lab_pin.sym} 2140 6750 0 1 {name=l411 lab=xb}
C {lab_pin.sym} 2140 6720 0 1 {name=l412 lab=vdd}
T {reset while clk is high} 2060 6770 0 0 0.15 0.15 {}
T {LATCH} 140 7110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 7200 0 0 {name=MSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 7170 0 1 {name=l413 lab=sset}
C {lab_pin.sym} 180 7200 0 0 {name=l414 lab=oa}
C {lab_pin.sym} 220 7230 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 220 7200 0 1 {name=l416 lab=vss}
T {equal loads on oa and ob} 140 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 7200 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 7170 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 500 7200 0 0 {name=l418 lab=oa}
C {lab_pin.sym} 540 7230 0 1 {name=l419 lab=sset}
C {lab_pin.sym} 540 7200 0 1 {name=l420 lab=vdd}
T {equal loads on oa and ob} 460 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 7200 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 7170 0 1 {name=l421 lab=sclr}
C {lab_pin.sym} 820 7200 0 0 {name=l422 lab=ob}
C {lab_pin.sym} 860 7230 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 860 7200 0 1 {name=l424 lab=vss}
T {equal loads on oa and ob} 780 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 7200 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 7170 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 1140 7200 0 0 {name=l426 lab=ob}
C {lab_pin.sym} 1180 7230 0 1 {name=l427 lab=sclr}
C {lab_pin.sym} 1180 7200 0 1 {name=l428 lab=vdd}
T {equal loads on oa and ob} 1100 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 7200 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 7170 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 1460 7200 0 0 {name=l430 lab=sclr}
C {lab_pin.sym} 1500 7230 0 1 {name=l431 lab=qm1}
C {lab_pin.sym} 1500 7200 0 1 {name=l432 lab=vdd}
T {NOR latch, en low clears cmp_out} 1420 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 7200 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 7170 0 1 {name=l433 lab=qm1}
C {lab_pin.sym} 1780 7200 0 0 {name=l434 lab=qn}
C {lab_pin.sym} 1820 7230 0 1 {name=l435 lab=qm2}
C {lab_pin.sym} 1820 7200 0 1 {name=l436 lab=vdd}
T {NOR latch, en low clears cmp_out} 1740 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 7200 0 0 {name=MQ3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 7170 0 1 {name=l437 lab=qm2}
C {lab_pin.sym} 2100 7200 0 0 {name=l438 lab=en_b}
C {lab_pin.sym} 2140 7230 0 1 {name=l439 lab=cmp_out}
C {lab_pin.sym} 2140 7200 0 1 {name=l440 lab=vdd}
T {NOR latch, en low clears cmp_out} 2060 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 7200 0 0 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 7170 0 1 {name=l441 lab=cmp_out}
C {lab_pin.sym} 2420 7200 0 0 {name=l442 lab=sclr}
C {lab_pin.sym} 2460 7230 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 2460 7200 0 1 {name=l444 lab=vss}
T {NOR latch, en low clears cmp_out} 2380 7250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 7440 0 0 {name=MQ5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 7410 0 1 {name=l445 lab=cmp_out}
C {lab_pin.sym} 180 7440 0 0 {name=l446 lab=qn}
C {lab_pin.sym} 220 7470 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 220 7440 0 1 {name=l448 lab=vss}
T {NOR latch, en low clears cmp_out} 140 7490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 7440 0 0 {name=MQ6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 7410 0 1 {name=l449 lab=cmp_out}
C {lab_pin.sym} 500 7440 0 0 {name=l450 lab=en_b}
C {lab_pin.sym} 540 7470 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 540 7440 0 1 {name=l452 lab=vss}
T {NOR latch, en low clears cmp_out} 460 7490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 7440 0 0 {name=MQ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 7410 0 1 {name=l453 lab=vdd}
C {lab_pin.sym} 820 7440 0 0 {name=l454 lab=sset}
C {lab_pin.sym} 860 7470 0 1 {name=l455 lab=qm3}
C {lab_pin.sym} 860 7440 0 1 {name=l456 lab=vdd}
T {NOR latch, en low clears cmp_out} 780 7490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 7440 0 0 {name=MQ8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 7410 0 1 {name=l457 lab=qm3}
C {lab_pin.sym} 1140 7440 0 0 {name=l458 lab=cmp_out}
C {lab_pin.sym} 1180 7470 0 1 {name=l459 lab=qn}
C {lab_pin.sym} 1180 7440 0 1 {name=l460 lab=vdd}
T {NOR latch, en low clears cmp_out} 1100 7490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 7440 0 0 {name=MQ9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 7410 0 1 {name=l461 lab=qn}
C {lab_pin.sym} 1460 7440 0 0 {name=l462 lab=sset}
C {lab_pin.sym} 1500 7470 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 1500 7440 0 1 {name=l464 lab=vss}
T {NOR latch, en low clears cmp_out} 1420 7490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 7440 0 0 {name=MQ10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 7410 0 1 {name=l465 lab=qn}
C {lab_pin.sym} 1780 7440 0 0 {name=l466 lab=cmp_out}
C {lab_pin.sym} 1820 7470 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 1820 7440 0 1 {name=l468 lab=vss}
T {NOR latch, en low clears cmp_out} 1740 7490 0 0 0.15 0.15 {}
T {WIRE LOADS} 140 7830 0 0 0.4 0.4 {}
C {parax_cap.sym} 200 7920 0 0 {name=CWI_P gnd=vss value=3f m=1}
C {lab_pin.sym} 200 7910 0 1 {name=l469 lab=i_p}
T {20 um from the cell edge, same on all four} 140 7970 0 0 0.15 0.15 {}
C {parax_cap.sym} 520 7920 0 0 {name=CWQ_P gnd=vss value=3f m=1}
C {lab_pin.sym} 520 7910 0 1 {name=l470 lab=q_p}
T {20 um from the cell edge, same on all four} 460 7970 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 7920 0 0 {name=CWI_N gnd=vss value=3f m=1}
C {lab_pin.sym} 840 7910 0 1 {name=l471 lab=i_n}
T {20 um from the cell edge, same on all four} 780 7970 0 0 0.15 0.15 {}
C {parax_cap.sym} 1160 7920 0 0 {name=CWQ_N gnd=vss value=3f m=1}
C {lab_pin.sym} 1160 7910 0 1 {name=l472 lab=q_n}
T {20 um from the cell edge, same on all four} 1100 7970 0 0 0.15 0.15 {}
C {parax_cap.sym} 1480 7920 0 0 {name=CWCLK gnd=vss value=4f m=1}
C {lab_pin.sym} 1480 7910 0 1 {name=l473 lab=clk}
T {25 um} 1420 7970 0 0 0.15 0.15 {}
C {parax_cap.sym} 1800 7920 0 0 {name=CWCMP_OUT gnd=vss value=3f m=1}
C {lab_pin.sym} 1800 7910 0 1 {name=l474 lab=cmp_out}
T {20 um to the cell edge} 1740 7970 0 0 0.15 0.15 {}
C {parax_cap.sym} 2120 7920 0 0 {name=CWOA gnd=vss value=1f m=1}
C {lab_pin.sym} 2120 7910 0 1 {name=l475 lab=oa}
T {7 um} 2060 7970 0 0 0.15 0.15 {}
C {parax_cap.sym} 2440 7920 0 0 {name=CWOB gnd=vss value=1f m=1}
C {lab_pin.sym} 2440 7910 0 1 {name=l476 lab=ob}
T {7 um} 2380 7970 0 0 0.15 0.15 {}
