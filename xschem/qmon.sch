v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=i_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=q_p}
C {ipin.sym} -400 80 0 0 {name=p3 lab=i_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=q_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=dac6}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dac5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=dac4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=dac3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=dac2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=dac1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=dac0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=chop}
C {ipin.sym} -400 480 0 0 {name=p13 lab=en}
C {ipin.sym} -400 520 0 0 {name=p14 lab=clk}
C {opin.sym} -400 560 0 0 {name=p15 lab=cmp_out}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vss}
T {MIXERS} 140 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MX1N l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=mx}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=i_p}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=q_p}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {long n, its channel is the filter resistor and its gate stays small} 140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MX1P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=q_p}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=i_n}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=mx}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {long p, near the n conductance for the high level} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MX2N l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=mx}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=i_n}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=q_n}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {long n, its channel is the filter resistor and its gate stays small} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MX2P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=q_n}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=i_p}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=mx}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vdd}
T {long p, near the n conductance for the high level} 1100 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MY1N l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=my}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=q_p}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=i_n}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=vss}
T {long n, its channel is the filter resistor and its gate stays small} 1420 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MY1P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=i_n}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=q_n}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=my}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {long p, near the n conductance for the high level} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=MY2N l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 lab=my}
C {lab_pin.sym} 2100 0 0 0 {name=l26 lab=q_n}
C {lab_pin.sym} 2140 30 0 1 {name=l27 lab=i_p}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=vss}
T {long n, its channel is the filter resistor and its gate stays small} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MY2P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 lab=i_p}
C {lab_pin.sym} 2420 0 0 0 {name=l30 lab=q_p}
C {lab_pin.sym} 2460 30 0 1 {name=l31 lab=my}
C {lab_pin.sym} 2460 0 0 1 {name=l32 lab=vdd}
T {long p, near the n conductance for the high level} 2380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 0 0 {name=CFX model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {lab_pin.sym} 200 210 0 1 {name=l33 lab=mx}
C {lab_pin.sym} 200 270 0 1 {name=l34 lab=vss}
T {filter with the switch channels, 7 mV ripple at 12 GHz} 140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=CFY model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l35 lab=my}
C {lab_pin.sym} 520 270 0 1 {name=l36 lab=vss}
T {filter, same as CFX} 460 290 0 0 0.15 0.15 {}
T {CHOP SELECT} 140 390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MSX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l37 lab=mx}
C {lab_pin.sym} 180 480 0 0 {name=l38 lab=chop}
C {lab_pin.sym} 220 510 0 1 {name=l39 lab=vdet}
C {lab_pin.sym} 220 480 0 1 {name=l40 lab=mx}
T {X to the comparator while chop is low, own n-well on mx, so no body effect at mid-rail} 140 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MSY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l41 lab=vdet}
C {lab_pin.sym} 500 480 0 0 {name=l42 lab=chop}
C {lab_pin.sym} 540 510 0 1 {name=l43 lab=my}
C {lab_pin.sym} 540 480 0 1 {name=l44 lab=vss}
T {Y to the comparator while chop is high, only a gate to charge} 460 530 0 0 0.15 0.15 {}
T {LADDER} 140 630 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=RT w=0.5u l=139.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 690 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 200 750 0 1 {name=l46 lab=vlad}
T {top, 96 units, puts the zero-skew trip near code 45} 140 770 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=R6 w=0.5u l=93.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 690 0 1 {name=l47 lab=vlad}
C {lab_pin.sym} 520 750 0 1 {name=l48 lab=s5}
T {64 units of 750 ohm} 460 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=MD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l49 lab=vlad}
C {lab_pin.sym} 820 720 0 0 {name=l50 lab=dac6}
C {lab_pin.sym} 860 750 0 1 {name=l51 lab=s5}
C {lab_pin.sym} 860 720 0 1 {name=l52 lab=vss}
T {strong, so the step at code 64 stays positive} 780 770 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 720 0 0 {name=R5 w=0.5u l=46.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 690 0 1 {name=l53 lab=s5}
C {lab_pin.sym} 1160 750 0 1 {name=l54 lab=s4}
T {32 units of 750 ohm} 1100 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 720 0 0 {name=MD5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 690 0 1 {name=l55 lab=s5}
C {lab_pin.sym} 1460 720 0 0 {name=l56 lab=dac5}
C {lab_pin.sym} 1500 750 0 1 {name=l57 lab=s4}
C {lab_pin.sym} 1500 720 0 1 {name=l58 lab=vss}
T {wider than its share, weak gate drive near vlad} 1420 770 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 720 0 0 {name=R4 w=0.5u l=23.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 690 0 1 {name=l59 lab=s4}
C {lab_pin.sym} 1800 750 0 1 {name=l60 lab=s3}
T {16 units of 750 ohm} 1740 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 720 0 0 {name=MD4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 690 0 1 {name=l61 lab=s4}
C {lab_pin.sym} 2100 720 0 0 {name=l62 lab=dac4}
C {lab_pin.sym} 2140 750 0 1 {name=l63 lab=s3}
C {lab_pin.sym} 2140 720 0 1 {name=l64 lab=vss}
T {on-resistance a twentieth of its segment or less} 2060 770 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2440 720 0 0 {name=R3 w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 690 0 1 {name=l65 lab=s3}
C {lab_pin.sym} 2440 750 0 1 {name=l66 lab=s2}
T {8 units of 750 ohm} 2380 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l67 lab=s3}
C {lab_pin.sym} 180 960 0 0 {name=l68 lab=dac3}
C {lab_pin.sym} 220 990 0 1 {name=l69 lab=s2}
C {lab_pin.sym} 220 960 0 1 {name=l70 lab=vss}
T {on-resistance a twentieth of its segment or less} 140 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 960 0 0 {name=R2 w=0.5u l=5.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 930 0 1 {name=l71 lab=s2}
C {lab_pin.sym} 520 990 0 1 {name=l72 lab=s1}
T {4 units of 750 ohm} 460 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 820 960 0 0 {name=l74 lab=dac2}
C {lab_pin.sym} 860 990 0 1 {name=l75 lab=s1}
C {lab_pin.sym} 860 960 0 1 {name=l76 lab=vss}
T {on-resistance a twentieth of its segment or less} 780 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 960 0 0 {name=R1 w=0.5u l=2.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 930 0 1 {name=l77 lab=s1}
C {lab_pin.sym} 1160 990 0 1 {name=l78 lab=s0}
T {2 units of 750 ohm} 1100 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 960 0 0 {name=MD1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 930 0 1 {name=l79 lab=s1}
C {lab_pin.sym} 1460 960 0 0 {name=l80 lab=dac1}
C {lab_pin.sym} 1500 990 0 1 {name=l81 lab=s0}
C {lab_pin.sym} 1500 960 0 1 {name=l82 lab=vss}
T {on-resistance a twentieth of its segment or less} 1420 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 960 0 0 {name=R0 w=0.5u l=1.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 930 0 1 {name=l83 lab=s0}
C {lab_pin.sym} 1800 990 0 1 {name=l84 lab=kfoot}
T {1 units of 750 ohm} 1740 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 960 0 0 {name=MD0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 930 0 1 {name=l85 lab=s0}
C {lab_pin.sym} 2100 960 0 0 {name=l86 lab=dac0}
C {lab_pin.sym} 2140 990 0 1 {name=l87 lab=kfoot}
C {lab_pin.sym} 2140 960 0 1 {name=l88 lab=vss}
T {on-resistance a twentieth of its segment or less} 2060 1010 0 0 0.15 0.15 {}
T {STRONGARM} 140 1110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MKT l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 220 1230 0 1 {name=l91 lab=ktail}
C {lab_pin.sym} 220 1200 0 1 {name=l92 lab=vdd}
T {tail, evaluates while clk is low} 140 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MKIA l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l93 lab=ktail}
C {lab_pin.sym} 500 1200 0 0 {name=l94 lab=vlad}
C {lab_pin.sym} 540 1230 0 1 {name=l95 lab=xa}
C {lab_pin.sym} 540 1200 0 1 {name=l96 lab=vdd}
T {p input for the mid-rail inputs, small for low kickback} 460 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MKIB l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l97 lab=ktail}
C {lab_pin.sym} 820 1200 0 0 {name=l98 lab=vdet}
C {lab_pin.sym} 860 1230 0 1 {name=l99 lab=xb}
C {lab_pin.sym} 860 1200 0 1 {name=l100 lab=vdd}
T {p input for the mid-rail inputs, small for low kickback} 780 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=MKPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 1 {name=l101 lab=xa}
C {lab_pin.sym} 1140 1200 0 0 {name=l102 lab=ob}
C {lab_pin.sym} 1180 1230 0 1 {name=l103 lab=oa}
C {lab_pin.sym} 1180 1200 0 1 {name=l104 lab=vdd}
T {regeneration} 1100 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1200 0 0 {name=MKPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l105 lab=xb}
C {lab_pin.sym} 1460 1200 0 0 {name=l106 lab=oa}
C {lab_pin.sym} 1500 1230 0 1 {name=l107 lab=ob}
C {lab_pin.sym} 1500 1200 0 1 {name=l108 lab=vdd}
T {regeneration} 1420 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MKNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l109 lab=oa}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 lab=ob}
C {lab_pin.sym} 1820 1230 0 1 {name=l111 lab=kfoot}
C {lab_pin.sym} 1820 1200 0 1 {name=l112 lab=vss}
T {regeneration, sets the decision time} 1740 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1200 0 0 {name=MKNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1170 0 1 {name=l113 lab=ob}
C {lab_pin.sym} 2100 1200 0 0 {name=l114 lab=oa}
C {lab_pin.sym} 2140 1230 0 1 {name=l115 lab=kfoot}
C {lab_pin.sym} 2140 1200 0 1 {name=l116 lab=vss}
T {regeneration, sets the decision time} 2060 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1200 0 0 {name=MKRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1170 0 1 {name=l117 lab=oa}
C {lab_pin.sym} 2420 1200 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 2460 1230 0 1 {name=l119 lab=kfoot}
C {lab_pin.sym} 2460 1200 0 1 {name=l120 lab=vss}
T {reset while clk is high} 2380 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1440 0 0 {name=MKRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1410 0 1 {name=l121 lab=ob}
C {lab_pin.sym} 180 1440 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 220 1470 0 1 {name=l123 lab=kfoot}
C {lab_pin.sym} 220 1440 0 1 {name=l124 lab=vss}
T {reset while clk is high} 140 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MKF l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l125 lab=kfoot}
C {lab_pin.sym} 500 1440 0 0 {name=l126 lab=en}
C {lab_pin.sym} 540 1470 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=l128 lab=vss}
T {footer shared with the ladder, wide so the decision current moves kfoot by a few mV} 460 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1440 0 0 {name=MKU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 820 1440 0 0 {name=l130 lab=en}
C {lab_pin.sym} 860 1470 0 1 {name=l131 lab=kfoot}
C {lab_pin.sym} 860 1440 0 1 {name=l132 lab=vdd}
T {holds kfoot, oa, ob and the ladder at vdd while en is low} 780 1490 0 0 0.15 0.15 {}
T {NOR LATCH} 140 1590 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1680 0 0 {name=ML1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 180 1680 0 0 {name=l134 lab=ob}
C {lab_pin.sym} 220 1710 0 1 {name=l135 lab=l1}
C {lab_pin.sym} 220 1680 0 1 {name=l136 lab=vdd}
T {NOR latch, holds the decision for a clk cycle} 140 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1680 0 0 {name=ML1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l137 lab=l1}
C {lab_pin.sym} 500 1680 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 540 1710 0 1 {name=l139 lab=cmp_out}
C {lab_pin.sym} 540 1680 0 1 {name=l140 lab=vdd}
T {NOR latch, drives the output} 460 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1680 0 0 {name=ML1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1650 0 1 {name=l141 lab=cmp_out}
C {lab_pin.sym} 820 1680 0 0 {name=l142 lab=ob}
C {lab_pin.sym} 860 1710 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 860 1680 0 1 {name=l144 lab=vss}
T {NOR latch} 780 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1680 0 0 {name=ML1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1650 0 1 {name=l145 lab=cmp_out}
C {lab_pin.sym} 1140 1680 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 1180 1710 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1180 1680 0 1 {name=l148 lab=vss}
T {NOR latch} 1100 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1680 0 0 {name=ML2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1650 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1460 1680 0 0 {name=l150 lab=oa}
C {lab_pin.sym} 1500 1710 0 1 {name=l151 lab=l2}
C {lab_pin.sym} 1500 1680 0 1 {name=l152 lab=vdd}
T {NOR latch} 1420 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1680 0 0 {name=ML2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1650 0 1 {name=l153 lab=l2}
C {lab_pin.sym} 1780 1680 0 0 {name=l154 lab=cmp_out}
C {lab_pin.sym} 1820 1710 0 1 {name=l155 lab=qb}
C {lab_pin.sym} 1820 1680 0 1 {name=l156 lab=vdd}
T {NOR latch} 1740 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1680 0 0 {name=ML2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1650 0 1 {name=l157 lab=qb}
C {lab_pin.sym} 2100 1680 0 0 {name=l158 lab=oa}
C {lab_pin.sym} 2140 1710 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2140 1680 0 1 {name=l160 lab=vss}
T {NOR latch} 2060 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1680 0 0 {name=ML2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1650 0 1 {name=l161 lab=qb}
C {lab_pin.sym} 2420 1680 0 0 {name=l162 lab=cmp_out}
C {lab_pin.sym} 2460 1710 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2460 1680 0 1 {name=l164 lab=vss}
T {NOR latch} 2380 1730 0 0 0.15 0.15 {}
T {WIRE LOADS} 140 1830 0 0 0.4 0.4 {}
C {parax_cap.sym} 200 1920 0 0 {name=CWIP gnd=vss value=3f m=1}
C {lab_pin.sym} 200 1910 0 1 {name=l165 lab=i_p}
T {20 um from the cell edge, same on all four} 140 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 520 1920 0 0 {name=CWQP gnd=vss value=3f m=1}
C {lab_pin.sym} 520 1910 0 1 {name=l166 lab=q_p}
T {20 um from the cell edge, same on all four} 460 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 1920 0 0 {name=CWIN gnd=vss value=3f m=1}
C {lab_pin.sym} 840 1910 0 1 {name=l167 lab=i_n}
T {20 um from the cell edge, same on all four} 780 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 1160 1920 0 0 {name=CWQN gnd=vss value=3f m=1}
C {lab_pin.sym} 1160 1910 0 1 {name=l168 lab=q_n}
T {20 um from the cell edge, same on all four} 1100 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 1480 1920 0 0 {name=CWMX gnd=vss value=1.5f m=1}
C {lab_pin.sym} 1480 1910 0 1 {name=l169 lab=mx}
T {10 um} 1420 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 1800 1920 0 0 {name=CWMY gnd=vss value=1.5f m=1}
C {lab_pin.sym} 1800 1910 0 1 {name=l170 lab=my}
T {10 um} 1740 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 2120 1920 0 0 {name=CWDET gnd=vss value=1.5f m=1}
C {lab_pin.sym} 2120 1910 0 1 {name=l171 lab=vdet}
T {10 um} 2060 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 2440 1920 0 0 {name=CWLAD gnd=vss value=1.5f m=1}
C {lab_pin.sym} 2440 1910 0 1 {name=l172 lab=vlad}
T {10 um} 2380 1970 0 0 0.15 0.15 {}
C {parax_cap.sym} 200 2160 0 0 {name=CWCLK gnd=vss value=4f m=1}
C {lab_pin.sym} 200 2150 0 1 {name=l173 lab=clk}
T {25 um to the comparator} 140 2210 0 0 0.15 0.15 {}
C {parax_cap.sym} 520 2160 0 0 {name=CWOA gnd=vss value=1f m=1}
C {lab_pin.sym} 520 2150 0 1 {name=l174 lab=oa}
T {7 um} 460 2210 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 2160 0 0 {name=CWOB gnd=vss value=1f m=1}
C {lab_pin.sym} 840 2150 0 1 {name=l175 lab=ob}
T {7 um} 780 2210 0 0 0.15 0.15 {}
C {parax_cap.sym} 1160 2160 0 0 {name=CWCMP gnd=vss value=3f m=1}
C {lab_pin.sym} 1160 2150 0 1 {name=l176 lab=cmp_out}
T {20 um to the cell edge} 1100 2210 0 0 0.15 0.15 {}
