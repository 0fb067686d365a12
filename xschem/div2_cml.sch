v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {BIAS AND CLOCK COUPLING} -40 -200 0 0 0.3 0.3 {}
T {The tails are the clock pair. Their gates are AC-coupled from ckp and ckn and biased from MB (7:1).} -40 -120 0 0 0.2 0.2 {}
T {A tail stacked under a DC-coupled clock pair did not hold state at 1.2 V.} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {mirror unit, same L as the clocked tails so the ratio holds} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=ckp}
T {150 fF against about 50 fF of tail gates, so 3/4 of the clock reaches them} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CCN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=ckn}
T {150 fF against about 50 fF of tail gates, so 3/4 of the clock reaches them} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RBP w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 0 630 0 0 {name=l10 lab=ibias}
T {10 k, coupling corner near 80 MHz} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RBN w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 0 830 0 0 {name=l12 lab=ibias}
T {10 k, coupling corner near 80 MHz} 60 780 0 0 0.2 0.2 {}
T {MASTER LATCH} 1260 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RMP w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l14 lab=mp}
T {1 k, about 0.35 V swing at 6 GHz} 1360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RMN w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1300 230 0 0 {name=l16 lab=mn}
T {1 k, about 0.35 V swing at 6 GHz} 1360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MMD1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l17 lab=mn}
C {lab_pin.sym} 1280 400 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1320 430 0 1 {name=l19 lab=cm_t}
C {lab_pin.sym} 1320 400 0 1 {name=l20 lab=vss}
T {track pair, steers fully with a 0.3 V input} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MMD2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l21 lab=mp}
C {lab_pin.sym} 1280 600 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1320 630 0 1 {name=l23 lab=cm_t}
C {lab_pin.sym} 1320 600 0 1 {name=l24 lab=vss}
T {track pair, steers fully with a 0.3 V input} 1360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MMH1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l25 lab=mn}
C {lab_pin.sym} 1280 800 0 0 {name=l26 lab=mp}
C {lab_pin.sym} 1320 830 0 1 {name=l27 lab=cm_h}
C {lab_pin.sym} 1320 800 0 1 {name=l28 lab=vss}
T {hold pair, wide for gm/Id so it still latches at 25 uA} 1360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MMH2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l29 lab=mp}
C {lab_pin.sym} 1280 1000 0 0 {name=l30 lab=mn}
C {lab_pin.sym} 1320 1030 0 1 {name=l31 lab=cm_h}
C {lab_pin.sym} 1320 1000 0 1 {name=l32 lab=vss}
T {hold pair, wide for gm/Id so it still latches at 25 uA} 1360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MMT l=0.13u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l33 lab=cm_t}
C {lab_pin.sym} 1280 1200 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 1320 1230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l36 lab=vss}
T {clocked tail, 7 units of MB (350 uA at rest)} 1360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MMH l=0.13u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l37 lab=cm_h}
C {lab_pin.sym} 1280 1400 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 1320 1430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l40 lab=vss}
T {clocked tail, 7 units of MB (350 uA at rest)} 1360 1340 0 0 0.2 0.2 {}
T {SLAVE LATCH} 2560 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RSP w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2600 30 0 0 {name=l42 lab=outp}
T {1 k, about 0.35 V swing at 6 GHz} 2660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=RSN w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2600 230 0 0 {name=l44 lab=outn}
T {1 k, about 0.35 V swing at 6 GHz} 2660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MSD1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 2580 400 0 0 {name=l46 lab=mp}
C {lab_pin.sym} 2620 430 0 1 {name=l47 lab=cs_t}
C {lab_pin.sym} 2620 400 0 1 {name=l48 lab=vss}
T {track pair, steers fully with a 0.3 V input} 2660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MSD2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 2580 600 0 0 {name=l50 lab=mn}
C {lab_pin.sym} 2620 630 0 1 {name=l51 lab=cs_t}
C {lab_pin.sym} 2620 600 0 1 {name=l52 lab=vss}
T {track pair, steers fully with a 0.3 V input} 2660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MSH1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 2580 800 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 2620 830 0 1 {name=l55 lab=cs_h}
C {lab_pin.sym} 2620 800 0 1 {name=l56 lab=vss}
T {hold pair, wide for gm/Id so it still latches at 25 uA} 2660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=MSH2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 2580 1000 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 2620 1030 0 1 {name=l59 lab=cs_h}
C {lab_pin.sym} 2620 1000 0 1 {name=l60 lab=vss}
T {hold pair, wide for gm/Id so it still latches at 25 uA} 2660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=MST l=0.13u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l61 lab=cs_t}
C {lab_pin.sym} 2580 1200 0 0 {name=l62 lab=gn}
C {lab_pin.sym} 2620 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=l64 lab=vss}
T {clocked tail, 7 units of MB (350 uA at rest)} 2660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=MSH l=0.13u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l65 lab=cs_h}
C {lab_pin.sym} 2580 1400 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 2620 1430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2620 1400 0 1 {name=l68 lab=vss}
T {clocked tail, 7 units of MB (350 uA at rest)} 2660 1340 0 0 0.2 0.2 {}
T {WIRE LOAD} 3860 -200 0 0 0.3 0.3 {}
C {parax_cap.sym} 3900 0 0 0 {name=Cwmp gnd=vss value=3f m=1}
C {lab_pin.sym} 3900 -10 0 0 {name=l69 lab=mp}
T {20 um between latches} 3960 -20 0 0 0.2 0.2 {}
C {parax_cap.sym} 3900 200 0 0 {name=Cwmn gnd=vss value=3f m=1}
C {lab_pin.sym} 3900 190 0 0 {name=l70 lab=mn}
T {20 um between latches} 3960 180 0 0 0.2 0.2 {}
C {parax_cap.sym} 3900 400 0 0 {name=Cwop gnd=vss value=3f m=1}
C {lab_pin.sym} 3900 390 0 0 {name=l71 lab=outp}
T {20 um to the cell edge} 3960 380 0 0 0.2 0.2 {}
C {parax_cap.sym} 3900 600 0 0 {name=Cwon gnd=vss value=3f m=1}
C {lab_pin.sym} 3900 590 0 0 {name=l72 lab=outn}
T {20 um to the cell edge} 3960 580 0 0 0.2 0.2 {}
C {parax_cap.sym} 3900 800 0 0 {name=Cwcp gnd=vss value=4f m=1}
C {lab_pin.sym} 3900 790 0 0 {name=l73 lab=ckp}
T {25 um from the cell edge, with the MIM bottom plate} 3960 780 0 0 0.2 0.2 {}
C {parax_cap.sym} 3900 1000 0 0 {name=Cwcn gnd=vss value=4f m=1}
C {lab_pin.sym} 3900 990 0 0 {name=l74 lab=ckn}
T {25 um from the cell edge, with the MIM bottom plate} 3960 980 0 0 0.2 0.2 {}
C {parax_cap.sym} 3900 1200 0 0 {name=Cwgp gnd=vss value=4f m=1}
C {lab_pin.sym} 3900 1190 0 0 {name=l75 lab=gp}
T {25 um to a tail in each latch} 3960 1180 0 0 0.2 0.2 {}
C {parax_cap.sym} 3900 1400 0 0 {name=Cwgn gnd=vss value=4f m=1}
C {lab_pin.sym} 3900 1390 0 0 {name=l76 lab=gn}
T {25 um to a tail in each latch} 3960 1380 0 0 0.2 0.2 {}
