v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=fb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vclk}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {INPUT} -40 -200 0 0 0.3 0.3 {}
T {clk is taken from inn through three inversions, so it rises with inp.} -40 -120 0 0 0.2 0.2 {}
T {The inp side has the same coupling capacitor into an RC that matches the input admittance of MB1 at 1.5 GHz.} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=b1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inn}
T {100 fF, about 5x the inverter gate, so little of the CML swing is lost} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=b1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=b2}
T {20 k self-bias, high-pass corner well under 1.5 GHz} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=vclk}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=b1}
C {lab_pin.sym} 20 430 0 1 {name=l7 lab=b2}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=vclk}
T {self-biased at the trip point, P/N 2:1} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MB1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=b2}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=vss}
T {self-biased at the trip point, wide for gain at 1.5 GHz} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MB2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l13 lab=vclk}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=b2}
C {lab_pin.sym} 20 830 0 1 {name=l15 lab=b3}
C {lab_pin.sym} 20 800 0 1 {name=l16 lab=vclk}
T {light load on the first stage} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MB2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l17 lab=b3}
C {lab_pin.sym} -20 1000 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 20 1030 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l20 lab=vss}
T {light load on the first stage} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MB3P l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l21 lab=vclk}
C {lab_pin.sym} -20 1200 0 0 {name=l22 lab=b3}
C {lab_pin.sym} 20 1230 0 1 {name=l23 lab=clk}
C {lab_pin.sym} 20 1200 0 1 {name=l24 lab=vclk}
T {drives the 12 clock gates of the counter} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MB3N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l25 lab=clk}
C {lab_pin.sym} -20 1400 0 0 {name=l26 lab=b3}
C {lab_pin.sym} 20 1430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l28 lab=vss}
T {drives the 12 clock gates of the counter} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 0 1630 0 0 {name=l30 lab=inp}
T {same coupling capacitor as CB} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CA2 model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l31 lab=a1}
C {lab_pin.sym} 0 1830 0 0 {name=l32 lab=vss}
T {gate capacitance of MB1P and MB1N} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RA w=0.5e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 0 2030 0 0 {name=l34 lab=vss}
T {in-phase part of the MB1 input admittance} 60 1980 0 0 0.2 0.2 {}
T {FLOP 1} 1260 -200 0 0 0.3 0.3 {}
T {rst_n low keeps n2 from discharging, so q1 stays low and the ring parks with q1 q2b fb = 010.} 1260 -120 0 0 0.2 0.2 {}
T {The input stage also reads n1 of flops 2 and 3 (the complements of q1 and q2b), so the illegal 111 goes to 100.} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M1AP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l35 lab=vclk}
C {lab_pin.sym} 1280 0 0 0 {name=l36 lab=fb}
C {lab_pin.sym} 1320 30 0 1 {name=l37 lab=f1_xa}
C {lab_pin.sym} 1320 0 0 1 {name=l38 lab=vclk}
T {input stage, open while clk is low} 1360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M1KP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l39 lab=vclk}
C {lab_pin.sym} 1280 200 0 0 {name=l40 lab=f2_n1}
C {lab_pin.sym} 1320 230 0 1 {name=l41 lab=f1_xk}
C {lab_pin.sym} 1320 200 0 1 {name=l42 lab=vclk}
T {correction pull-up, both on only in 111} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M1LP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l43 lab=f1_xk}
C {lab_pin.sym} 1280 400 0 0 {name=l44 lab=f3_n1}
C {lab_pin.sym} 1320 430 0 1 {name=l45 lab=f1_xa}
C {lab_pin.sym} 1320 400 0 1 {name=l46 lab=vclk}
T {correction pull-up, both on only in 111} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M1AC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l47 lab=f1_xa}
C {lab_pin.sym} 1280 600 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 1320 630 0 1 {name=l49 lab=f1_n1}
C {lab_pin.sym} 1320 600 0 1 {name=l50 lab=vclk}
T {input stage clock} 1360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M1AN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l51 lab=f1_n1}
C {lab_pin.sym} 1280 800 0 0 {name=l52 lab=fb}
C {lab_pin.sym} 1320 830 0 1 {name=l53 lab=f1_xn}
C {lab_pin.sym} 1320 800 0 1 {name=l54 lab=vss}
T {input stage, two in series} 1360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M1KN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l55 lab=f1_xn}
C {lab_pin.sym} 1280 1000 0 0 {name=l56 lab=f2_n1}
C {lab_pin.sym} 1320 1030 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l58 lab=vss}
T {correction, parallel pair} 1360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=M1LN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l59 lab=f1_xn}
C {lab_pin.sym} 1280 1200 0 0 {name=l60 lab=f3_n1}
C {lab_pin.sym} 1320 1230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l62 lab=vss}
T {correction, parallel pair} 1360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=M1BP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l63 lab=vclk}
C {lab_pin.sym} 1280 1400 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 1320 1430 0 1 {name=l65 lab=f1_n2}
C {lab_pin.sym} 1320 1400 0 1 {name=l66 lab=vclk}
T {precharge while clk is low} 1360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=M1BN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l67 lab=f1_n2}
C {lab_pin.sym} 1280 1600 0 0 {name=l68 lab=f1_n1}
C {lab_pin.sym} 1320 1630 0 1 {name=l69 lab=f1_xr}
C {lab_pin.sym} 1320 1600 0 1 {name=l70 lab=vss}
T {evaluate, three in series with the foot} 1360 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=M1R l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l71 lab=f1_xr}
C {lab_pin.sym} 1280 1800 0 0 {name=l72 lab=rst_n}
C {lab_pin.sym} 1320 1830 0 1 {name=l73 lab=foot}
C {lab_pin.sym} 1320 1800 0 1 {name=l74 lab=vss}
T {reset, wide because it is in the evaluate path} 1360 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=M1CP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l75 lab=vclk}
C {lab_pin.sym} 1280 2000 0 0 {name=l76 lab=f1_n2}
C {lab_pin.sym} 1320 2030 0 1 {name=l77 lab=q1}
C {lab_pin.sym} 1320 2000 0 1 {name=l78 lab=vclk}
T {output stage} 1360 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=M1CC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l79 lab=q1}
C {lab_pin.sym} 1280 2200 0 0 {name=l80 lab=clk}
C {lab_pin.sym} 1320 2230 0 1 {name=l81 lab=f1_xd}
C {lab_pin.sym} 1320 2200 0 1 {name=l82 lab=vss}
T {output stage clock} 1360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=M1CN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 1 {name=l83 lab=f1_xd}
C {lab_pin.sym} 1280 2400 0 0 {name=l84 lab=f1_n2}
C {lab_pin.sym} 1320 2430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1320 2400 0 1 {name=l86 lab=vss}
T {output stage} 1360 2340 0 0 0.2 0.2 {}
T {FLOP 2} 2560 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M2AP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l87 lab=vclk}
C {lab_pin.sym} 2580 0 0 0 {name=l88 lab=q1}
C {lab_pin.sym} 2620 30 0 1 {name=l89 lab=f2_xa}
C {lab_pin.sym} 2620 0 0 1 {name=l90 lab=vclk}
T {input stage, open while clk is low} 2660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=M2AC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l91 lab=f2_xa}
C {lab_pin.sym} 2580 200 0 0 {name=l92 lab=clk}
C {lab_pin.sym} 2620 230 0 1 {name=l93 lab=f2_n1}
C {lab_pin.sym} 2620 200 0 1 {name=l94 lab=vclk}
T {input stage clock} 2660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=M2AN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l95 lab=f2_n1}
C {lab_pin.sym} 2580 400 0 0 {name=l96 lab=q1}
C {lab_pin.sym} 2620 430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2620 400 0 1 {name=l98 lab=vss}
T {input stage} 2660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=M2BP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l99 lab=vclk}
C {lab_pin.sym} 2580 600 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 2620 630 0 1 {name=l101 lab=f2_n2}
C {lab_pin.sym} 2620 600 0 1 {name=l102 lab=vclk}
T {precharge while clk is low} 2660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=M2BN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l103 lab=f2_n2}
C {lab_pin.sym} 2580 800 0 0 {name=l104 lab=f2_n1}
C {lab_pin.sym} 2620 830 0 1 {name=l105 lab=foot}
C {lab_pin.sym} 2620 800 0 1 {name=l106 lab=vss}
T {evaluate, into the shared foot} 2660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=M2CP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l107 lab=vclk}
C {lab_pin.sym} 2580 1000 0 0 {name=l108 lab=f2_n2}
C {lab_pin.sym} 2620 1030 0 1 {name=l109 lab=q2b}
C {lab_pin.sym} 2620 1000 0 1 {name=l110 lab=vclk}
T {output stage} 2660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=M2CC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l111 lab=q2b}
C {lab_pin.sym} 2580 1200 0 0 {name=l112 lab=clk}
C {lab_pin.sym} 2620 1230 0 1 {name=l113 lab=f2_xd}
C {lab_pin.sym} 2620 1200 0 1 {name=l114 lab=vss}
T {output stage clock} 2660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=M2CN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l115 lab=f2_xd}
C {lab_pin.sym} 2580 1400 0 0 {name=l116 lab=f2_n2}
C {lab_pin.sym} 2620 1430 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2620 1400 0 1 {name=l118 lab=vss}
T {output stage} 2660 1340 0 0 0.2 0.2 {}
T {FLOP 3} 3860 -200 0 0 0.3 0.3 {}
T {The third output is fb, so its output stage is wide.} 3860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=M3AP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l119 lab=vclk}
C {lab_pin.sym} 3880 0 0 0 {name=l120 lab=q2b}
C {lab_pin.sym} 3920 30 0 1 {name=l121 lab=f3_xa}
C {lab_pin.sym} 3920 0 0 1 {name=l122 lab=vclk}
T {input stage, open while clk is low} 3960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 200 0 0 {name=M3AC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 1 {name=l123 lab=f3_xa}
C {lab_pin.sym} 3880 200 0 0 {name=l124 lab=clk}
C {lab_pin.sym} 3920 230 0 1 {name=l125 lab=f3_n1}
C {lab_pin.sym} 3920 200 0 1 {name=l126 lab=vclk}
T {input stage clock} 3960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 400 0 0 {name=M3AN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 370 0 1 {name=l127 lab=f3_n1}
C {lab_pin.sym} 3880 400 0 0 {name=l128 lab=q2b}
C {lab_pin.sym} 3920 430 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 3920 400 0 1 {name=l130 lab=vss}
T {input stage} 3960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 600 0 0 {name=M3BP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 570 0 1 {name=l131 lab=vclk}
C {lab_pin.sym} 3880 600 0 0 {name=l132 lab=clk}
C {lab_pin.sym} 3920 630 0 1 {name=l133 lab=f3_n2}
C {lab_pin.sym} 3920 600 0 1 {name=l134 lab=vclk}
T {precharge while clk is low} 3960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 800 0 0 {name=M3BN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 770 0 1 {name=l135 lab=f3_n2}
C {lab_pin.sym} 3880 800 0 0 {name=l136 lab=f3_n1}
C {lab_pin.sym} 3920 830 0 1 {name=l137 lab=foot}
C {lab_pin.sym} 3920 800 0 1 {name=l138 lab=vss}
T {wide, so n2 falls before fb dips far} 3960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1000 0 0 {name=M3CP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 970 0 1 {name=l139 lab=f3_xp}
C {lab_pin.sym} 3880 1000 0 0 {name=l140 lab=f3_n2}
C {lab_pin.sym} 3920 1030 0 1 {name=l141 lab=fb}
C {lab_pin.sym} 3920 1000 0 1 {name=l142 lab=vclk}
T {output stage, drives fb} 3960 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1200 0 0 {name=M3CC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1170 0 1 {name=l143 lab=fb}
C {lab_pin.sym} 3880 1200 0 0 {name=l144 lab=clk}
C {lab_pin.sym} 3920 1230 0 1 {name=l145 lab=f3_xd}
C {lab_pin.sym} 3920 1200 0 1 {name=l146 lab=vss}
T {narrow, so fb dips little at a held-high edge} 3960 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1400 0 0 {name=M3CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1370 0 1 {name=l147 lab=f3_xd}
C {lab_pin.sym} 3880 1400 0 0 {name=l148 lab=f3_n2}
C {lab_pin.sym} 3920 1430 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3920 1400 0 1 {name=l150 lab=vss}
T {narrow, so fb dips little at a held-high edge} 3960 1340 0 0 0.2 0.2 {}
T {SHARED FOOT} 5160 -200 0 0 0.3 0.3 {}
T {One clocked foot serves the three evaluate stages. Only a stage whose n1 is high connects to it.} 5160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MFOOT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=l151 lab=foot}
C {lab_pin.sym} 5180 0 0 0 {name=l152 lab=clk}
C {lab_pin.sym} 5220 30 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 5220 0 0 1 {name=l154 lab=vss}
T {two stages discharge at once in the Johnson cycle} 5260 -60 0 0 0.2 0.2 {}
T {RESET HOLD} 5160 300 0 0 0.3 0.3 {}
T {While rst_n is low fb is pinned low and its pull-up is open, so the detector sees no edge from the counter's settling. The counter's own state is still set by M1R.} 5160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 600 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 570 0 1 {name=l162 lab=vclk}
C {lab_pin.sym} 5180 600 0 0 {name=l163 lab=rst_n}
C {lab_pin.sym} 5220 630 0 1 {name=l164 lab=rst}
C {lab_pin.sym} 5220 600 0 1 {name=l165 lab=vclk}
T {static inverter, drives two gates only} 5260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 800 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 770 0 1 {name=l166 lab=rst}
C {lab_pin.sym} 5180 800 0 0 {name=l167 lab=rst_n}
C {lab_pin.sym} 5220 830 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 5220 800 0 1 {name=l169 lab=vss}
T {rst_n swings to vdd, so this side is driven hard} 5260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1000 0 0 {name=M3RP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 970 0 1 {name=l170 lab=vclk}
C {lab_pin.sym} 5180 1000 0 0 {name=l171 lab=rst}
C {lab_pin.sym} 5220 1030 0 1 {name=l172 lab=f3_xp}
C {lab_pin.sym} 5220 1000 0 1 {name=l173 lab=vclk}
T {in series with M3CP, four times its width so that fb rises nearly as fast as without it} 5260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1200 0 0 {name=M3RN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1170 0 1 {name=l174 lab=fb}
C {lab_pin.sym} 5180 1200 0 0 {name=l175 lab=rst}
C {lab_pin.sym} 5220 1230 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 5220 1200 0 1 {name=l177 lab=vss}
T {holds fb low in reset, small to keep fb's load} 5260 1140 0 0 0.2 0.2 {}
T {WIRE LOAD} 6460 -200 0 0 0.3 0.3 {}
C {parax_cap.sym} 6500 0 0 0 {name=Cwin gnd=vss value=4f m=1}
C {lab_pin.sym} 6500 -10 0 0 {name=l155 lab=inp}
T {25 um from the cell edge, with the MIM bottom plate} 6560 -20 0 0 0.2 0.2 {}
C {parax_cap.sym} 6500 200 0 0 {name=Cwim gnd=vss value=4f m=1}
C {lab_pin.sym} 6500 190 0 0 {name=l156 lab=inn}
T {25 um from the cell edge, with the MIM bottom plate} 6560 180 0 0 0.2 0.2 {}
C {parax_cap.sym} 6500 400 0 0 {name=Cwck gnd=vss value=5f m=1}
C {lab_pin.sym} 6500 390 0 0 {name=l157 lab=clk}
T {30 um clock spine across three flops} 6560 380 0 0 0.2 0.2 {}
C {parax_cap.sym} 6500 600 0 0 {name=Cwft gnd=vss value=3f m=1}
C {lab_pin.sym} 6500 590 0 0 {name=l158 lab=foot}
T {20 um shared foot across three flops} 6560 580 0 0 0.2 0.2 {}
C {parax_cap.sym} 6500 800 0 0 {name=Cwq1 gnd=vss value=2f m=1}
C {lab_pin.sym} 6500 790 0 0 {name=l159 lab=q1}
T {15 um} 6560 780 0 0 0.2 0.2 {}
C {parax_cap.sym} 6500 1000 0 0 {name=Cwq2 gnd=vss value=2f m=1}
C {lab_pin.sym} 6500 990 0 0 {name=l160 lab=q2b}
T {15 um} 6560 980 0 0 0.2 0.2 {}
C {parax_cap.sym} 6500 1200 0 0 {name=Cwfb gnd=vss value=4f m=1}
C {lab_pin.sym} 6500 1190 0 0 {name=l161 lab=fb}
T {25 um, to flop 1 and the cell edge} 6560 1180 0 0 0.2 0.2 {}
C {parax_cap.sym} 6500 1400 0 0 {name=Cwrst gnd=vss value=3f m=1}
C {lab_pin.sym} 6500 1390 0 0 {name=l178 lab=rst}
T {20 um, from the inverter to the output stage} 6560 1380 0 0 0.2 0.2 {}
