v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_en lab=en}
C {opin.sym} -400 -160 0 0 {name=p_ib_feed lab=ib_feed}
C {opin.sym} -400 -120 0 0 {name=p_ib_bufi lab=ib_bufi}
C {opin.sym} -400 -80 0 0 {name=p_ib_bufq lab=ib_bufq}
C {opin.sym} -400 -40 0 0 {name=p_ib_div1 lab=ib_div1}
C {opin.sym} -400 0 0 0 {name=p_ib_div2 lab=ib_div2}
C {opin.sym} -400 40 0 0 {name=p_ib_dummy lab=ib_dummy}
C {opin.sym} -400 80 0 0 {name=p_ib_cp lab=ib_cp}
C {opin.sym} -400 120 0 0 {name=p_ib_mon lab=ib_mon}
C {opin.sym} -400 160 0 0 {name=p_vbvar lab=vbvar}
C {opin.sym} -400 200 0 0 {name=p_vbcm lab=vbcm}
C {opin.sym} -400 240 0 0 {name=p_vref lab=vref}
C {iopin.sym} -400 280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p_vss lab=vss}
T {ENABLE} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MEn l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {minimum, en is static} -40 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MEp l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -170 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 400 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 -200 0 1 {name=l8 lab=vdd}
T {minimum, en is static} 380 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MEd l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l9 lab=pd}
C {lab_pin.sym} 820 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 860 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 -200 0 1 {name=l12 lab=vdd}
T {minimum; en low holds pd at vdd, so every
current is zero} 800 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -200 0 0 {name=MEg l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 1240 -200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1280 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 -200 0 1 {name=l16 lab=vss}
T {minimum; en low grounds nb} 1220 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MEs l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=st}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=vss}
T {minimum; en low holds st low, so the
start-up stays off} -40 125 0 0 0.15 0.15 {}
T {REFERENCE} 0 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MN1 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=nb}
C {lab_pin.sym} -20 560 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l24 lab=vss}
T {25 uA at 2.5 uA/um, moderate inversion} -40 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=MN2 l=1e-6 w=10e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l25 lab=n2d}
C {lab_pin.sym} 400 560 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 440 590 0 1 {name=l27 lab=rs}
C {lab_pin.sym} 440 560 0 1 {name=l28 lab=vss}
T {eight units of MN1; the resistors take the
difference of the two Vgs, about 90 mV} 380 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 560 0 0 {name=MN2c l=1e-6 w=10e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l29 lab=pd}
C {lab_pin.sym} 820 560 0 0 {name=l30 lab=nbc}
C {lab_pin.sym} 860 590 0 1 {name=l31 lab=n2d}
C {lab_pin.sym} 860 560 0 1 {name=l32 lab=vss}
T {cascode, same size as MN2: holds MN2's
drain, so the core current does not follow
vdd through pd} 800 605 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 560 0 0 {name=R1 w=1e-6 l=6.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 530 0 0 {name=l33 lab=rs}
C {lab_pin.sym} 1260 590 0 0 {name=l34 lab=rs2}
T {rppd part, 1.8 kohm} 1220 605 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 840 0 0 {name=R2 w=0.5e-6 l=145e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=l35 lab=rs2}
C {lab_pin.sym} 0 870 0 0 {name=l36 lab=vss}
T {rsil part, 2.0 kohm. Its +3100 ppm/K
balances the rppd part, so the current
holds within 4 % over the three corners} -40 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 840 0 0 {name=MP1 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l37 lab=c_1}
C {lab_pin.sym} 400 840 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 440 810 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 840 0 1 {name=l40 lab=vdd}
T {mirror unit, 25 uA at 2.5 uA/um} 380 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 840 0 0 {name=MC1 l=0.5e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 820 840 0 0 {name=l42 lab=pcas}
C {lab_pin.sym} 860 810 0 1 {name=l43 lab=c_1}
C {lab_pin.sym} 860 840 0 1 {name=l44 lab=vdd}
T {cascode, gives MP1 the same Vds as every
output} 800 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=MP2 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l45 lab=c_2}
C {lab_pin.sym} 1240 840 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1280 810 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1280 840 0 1 {name=l48 lab=vdd}
T {mirror unit, diode-connected through its
cascode} 1220 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MC2 l=0.5e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l49 lab=pd}
C {lab_pin.sym} -20 1120 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 20 1090 0 1 {name=l51 lab=c_2}
C {lab_pin.sym} 20 1120 0 1 {name=l52 lab=vdd}
T {same as MC1} -40 1165 0 0 0.15 0.15 {}
T {CASCODE BIAS} 0 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPn l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l53 lab=c_n}
C {lab_pin.sym} -20 1600 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 20 1570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l56 lab=vdd}
T {fifth of a unit, 5 uA load of MNn} -40 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MCn l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l57 lab=nbc}
C {lab_pin.sym} 400 1600 0 0 {name=l58 lab=pcas}
C {lab_pin.sym} 440 1570 0 1 {name=l59 lab=c_n}
C {lab_pin.sym} 440 1600 0 1 {name=l60 lab=vdd}
T {cascode; a load that followed vdd would
move n2d} 380 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MNn l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l61 lab=nbc}
C {lab_pin.sym} 820 1600 0 0 {name=l62 lab=n2d}
C {lab_pin.sym} 860 1630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 860 1600 0 1 {name=l64 lab=vss}
T {regulates MN2c's gate: holds n2d at its own
Vgs, about 0.3 V, whatever pd does. A plain
cascode let pd move n2d by 20 to 40 mV/V,
and MN2 in weak inversion turned that into
2 %/V of core current} 800 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=MNc l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l65 lab=pcas}
C {lab_pin.sym} 1240 1600 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 1280 1630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l68 lab=vss}
T {fifth of MN1, 5 uA for pcas} 1220 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=MPc l=3e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l69 lab=pcas}
C {lab_pin.sym} -20 1880 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 20 1850 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1880 0 1 {name=l72 lab=vdd}
T {1/3 um at 5 uA leaves the mirror devices
0.24 to 0.29 V of Vds, clear of the edge
where their current follows vdd} -40 1925 0 0 0.15 0.15 {}
T {START-UP} 0 2300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2360 0 0 {name=MS1 l=8e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l73 lab=st}
C {lab_pin.sym} -20 2360 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 20 2330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 2360 0 1 {name=l76 lab=vdd}
T {0.5/8 um, about 1 uA into st} -40 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2360 0 0 {name=MS2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2330 0 1 {name=l77 lab=pd}
C {lab_pin.sym} 400 2360 0 0 {name=l78 lab=st}
C {lab_pin.sym} 440 2390 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 2360 0 1 {name=l80 lab=vss}
T {1 um pulls pd down until the core conducts} 380 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2360 0 0 {name=MS4 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2330 0 1 {name=l81 lab=pcas}
C {lab_pin.sym} 820 2360 0 0 {name=l82 lab=st}
C {lab_pin.sym} 860 2390 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 2360 0 1 {name=l84 lab=vss}
T {1 um pulls pcas down too, because pcas
needs core current of its own} 800 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2360 0 0 {name=MS3 l=0.5e-6 w=5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2330 0 1 {name=l85 lab=st}
C {lab_pin.sym} 1240 2360 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 1280 2390 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1280 2360 0 1 {name=l88 lab=vss}
T {5/0.5 um: once nb rises it sinks far more
than MS1 gives, so st falls and MS2 and
MS4 turn off} 1220 2405 0 0 0.15 0.15 {}
T {OUTPUTS} 0 2780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2840 0 0 {name=MPfeed l=1e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l89 lab=c_feed}
C {lab_pin.sym} -20 2840 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 20 2810 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 2840 0 1 {name=l92 lab=vdd}
T {ib_feed: two units, 50 uA} -40 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2840 0 0 {name=MCfeed l=0.5e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2870 0 1 {name=l93 lab=ib_feed}
C {lab_pin.sym} 400 2840 0 0 {name=l94 lab=pcas}
C {lab_pin.sym} 440 2810 0 1 {name=l95 lab=c_feed}
C {lab_pin.sym} 440 2840 0 1 {name=l96 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 380 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2840 0 0 {name=MPbufi l=1e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2870 0 1 {name=l97 lab=c_bufi}
C {lab_pin.sym} 820 2840 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 860 2810 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 860 2840 0 1 {name=l100 lab=vdd}
T {ib_bufi: two units, 50 uA} 800 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2840 0 0 {name=MCbufi l=0.5e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2870 0 1 {name=l101 lab=ib_bufi}
C {lab_pin.sym} 1240 2840 0 0 {name=l102 lab=pcas}
C {lab_pin.sym} 1280 2810 0 1 {name=l103 lab=c_bufi}
C {lab_pin.sym} 1280 2840 0 1 {name=l104 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 1220 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MPbufq l=1e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l105 lab=c_bufq}
C {lab_pin.sym} -20 3120 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 20 3090 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 3120 0 1 {name=l108 lab=vdd}
T {ib_bufq: two units, 50 uA} -40 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3120 0 0 {name=MCbufq l=0.5e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3150 0 1 {name=l109 lab=ib_bufq}
C {lab_pin.sym} 400 3120 0 0 {name=l110 lab=pcas}
C {lab_pin.sym} 440 3090 0 1 {name=l111 lab=c_bufq}
C {lab_pin.sym} 440 3120 0 1 {name=l112 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 380 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3120 0 0 {name=MPdiv1 l=1e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3150 0 1 {name=l113 lab=c_div1}
C {lab_pin.sym} 820 3120 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 860 3090 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 860 3120 0 1 {name=l116 lab=vdd}
T {ib_div1: two units, 50 uA} 800 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3120 0 0 {name=MCdiv1 l=0.5e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3150 0 1 {name=l117 lab=ib_div1}
C {lab_pin.sym} 1240 3120 0 0 {name=l118 lab=pcas}
C {lab_pin.sym} 1280 3090 0 1 {name=l119 lab=c_div1}
C {lab_pin.sym} 1280 3120 0 1 {name=l120 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 1220 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPdummy l=1e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l121 lab=c_dummy}
C {lab_pin.sym} -20 3400 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 20 3370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 3400 0 1 {name=l124 lab=vdd}
T {ib_dummy: two units, 50 uA} -40 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3400 0 0 {name=MCdummy l=0.5e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3430 0 1 {name=l125 lab=ib_dummy}
C {lab_pin.sym} 400 3400 0 0 {name=l126 lab=pcas}
C {lab_pin.sym} 440 3370 0 1 {name=l127 lab=c_dummy}
C {lab_pin.sym} 440 3400 0 1 {name=l128 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 380 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3400 0 0 {name=MPcp l=1e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3430 0 1 {name=l129 lab=c_cp}
C {lab_pin.sym} 820 3400 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 860 3370 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 860 3400 0 1 {name=l132 lab=vdd}
T {ib_cp: two units, 50 uA} 800 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3400 0 0 {name=MCcp l=0.5e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3430 0 1 {name=l133 lab=ib_cp}
C {lab_pin.sym} 1240 3400 0 0 {name=l134 lab=pcas}
C {lab_pin.sym} 1280 3370 0 1 {name=l135 lab=c_cp}
C {lab_pin.sym} 1280 3400 0 1 {name=l136 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 1220 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3680 0 0 {name=MPmon l=1e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3710 0 1 {name=l137 lab=c_mon}
C {lab_pin.sym} -20 3680 0 0 {name=l138 lab=pd}
C {lab_pin.sym} 20 3650 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 3680 0 1 {name=l140 lab=vdd}
T {ib_mon: two units, 50 uA} -40 3725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3680 0 0 {name=MCmon l=0.5e-6 w=10e-6 ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3710 0 1 {name=l141 lab=ib_mon}
C {lab_pin.sym} 400 3680 0 0 {name=l142 lab=pcas}
C {lab_pin.sym} 440 3650 0 1 {name=l143 lab=c_mon}
C {lab_pin.sym} 440 3680 0 1 {name=l144 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 380 3725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3680 0 0 {name=MPdiv2 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3710 0 1 {name=l145 lab=c_div2}
C {lab_pin.sym} 820 3680 0 0 {name=l146 lab=pd}
C {lab_pin.sym} 860 3650 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 860 3680 0 1 {name=l148 lab=vdd}
T {ib_div2: one unit, 25 uA} 800 3725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3680 0 0 {name=MCdiv2 l=0.5e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3710 0 1 {name=l149 lab=ib_div2}
C {lab_pin.sym} 1240 3680 0 0 {name=l150 lab=pcas}
C {lab_pin.sym} 1280 3650 0 1 {name=l151 lab=c_div2}
C {lab_pin.sym} 1280 3680 0 1 {name=l152 lab=vdd}
T {cascode at 1.25 uA per square; the output
holds its current up to vdd - 0.35 V} 1220 3725 0 0 0.15 0.15 {}
T {VOLTAGES} 0 4100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=MPv l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l153 lab=c_v}
C {lab_pin.sym} -20 4160 0 0 {name=l154 lab=pd}
C {lab_pin.sym} 20 4130 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 4160 0 1 {name=l156 lab=vdd}
T {fifth of a unit, 5 uA into the string} -40 4205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4160 0 0 {name=MCv l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4190 0 1 {name=l157 lab=vref}
C {lab_pin.sym} 400 4160 0 0 {name=l158 lab=pcas}
C {lab_pin.sym} 440 4130 0 1 {name=l159 lab=c_v}
C {lab_pin.sym} 440 4160 0 1 {name=l160 lab=vdd}
T {cascode, keeps vdd out of the string} 380 4205 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 4160 0 0 {name=Ra w=0.5e-6 l=173e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4130 0 0 {name=l163 lab=vref}
C {lab_pin.sym} 1260 4190 0 0 {name=l164 lab=vd}
T {89 kohm; its drop rises with temperature
and cancels the fall of MD} 1220 4205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4440 0 0 {name=MD l=1e-6 w=20e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4410 0 1 {name=l165 lab=vd}
C {lab_pin.sym} -20 4440 0 0 {name=l166 lab=vd}
C {lab_pin.sym} 20 4470 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 4440 0 1 {name=l168 lab=vss}
T {eight of 20/1 um at 5 uA, 0.03 uA/um: its
Vgs moves against the resistor drop at
every corner} -40 4485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 4440 0 0 {name=Cr model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 4410 0 0 {name=l169 lab=vref}
C {lab_pin.sym} 420 4470 0 0 {name=l170 lab=vss}
T {2 pF with 89 kohm filters above 1 MHz} 380 4485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 4440 0 0 {name=Cb model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 4410 0 0 {name=l171 lab=vbcm}
C {lab_pin.sym} 840 4470 0 0 {name=l172 lab=vss}
T {2 pF: dominant pole of the vbcm
amplifier, and it takes the 6 GHz
kickback from both clkbufs} 800 4485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4440 0 0 {name=MPvb l=1e-6 w=14e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4470 0 1 {name=l228 lab=c_vb}
C {lab_pin.sym} 1240 4440 0 0 {name=l229 lab=pd}
C {lab_pin.sym} 1280 4410 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1280 4440 0 1 {name=l231 lab=vdd}
T {1.4 units, 35 uA: the replicas' 30 uA
and the share of MFd} 1220 4485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4720 0 0 {name=MCvb l=0.5e-6 w=14e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4750 0 1 {name=l232 lab=mvd}
C {lab_pin.sym} -20 4720 0 0 {name=l233 lab=pcas}
C {lab_pin.sym} 20 4690 0 1 {name=l234 lab=c_vb}
C {lab_pin.sym} 20 4720 0 1 {name=l235 lab=vdd}
T {cascode, so the replica current does
not follow vdd} -40 4765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4720 0 0 {name=MV l=0.25e-6 w=1.65e-6 ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4690 0 1 {name=l177 lab=mvd}
C {lab_pin.sym} 400 4720 0 0 {name=l178 lab=vref}
C {lab_pin.sym} 440 4750 0 1 {name=l179 lab=vbvar}
C {lab_pin.sym} 440 4720 0 1 {name=l180 lab=vss}
T {replica of the tank varactor, 0.25 um
long like it, body on vss: ten of 1.65 um at
about 3 uA each put vbvar one Vgs below
vref, at the middle of the C-V step} 380 4765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4720 0 0 {name=MF l=0.2e-6 w=12e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4690 0 1 {name=l181 lab=vbvar}
C {lab_pin.sym} 820 4720 0 0 {name=l182 lab=mvd}
C {lab_pin.sym} 860 4750 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 860 4720 0 1 {name=l184 lab=vss}
T {shunt of the flipped follower: takes
the replica current and whatever the load
returns. Its Vgs at 32 uA holds the
replica's drain near 0.37 V} 800 4765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4720 0 0 {name=MFd l=0.2e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4690 0 1 {name=l236 lab=mvd}
C {lab_pin.sym} 1240 4720 0 0 {name=l237 lab=mvd}
C {lab_pin.sym} 1280 4750 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1280 4720 0 1 {name=l239 lab=vss}
T {a sixth of the width of MF, as a diode: sets the
impedance at mvd, so the loop gain is
about nine and vbvar stays the dominant
pole even with no load} 1220 4765 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 5000 0 0 {name=Cv model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l185 lab=vbvar}
C {lab_pin.sym} 0 5030 0 0 {name=l186 lab=vss}
T {3 pF: keeps the loop damped when vbvar
drives nothing but its wire} -40 5045 0 0 0.15 0.15 {}
T {DECOUPLING} 0 5140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 5200 0 0 {name=Cpd model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 5170 0 0 {name=l187 lab=pd}
C {lab_pin.sym} 0 5230 0 0 {name=l188 lab=vdd}
T {1 pF to vdd, so the mirror gates follow
vdd ripple} -40 5245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 5200 0 0 {name=Cpc model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 5170 0 0 {name=l189 lab=pcas}
C {lab_pin.sym} 420 5230 0 0 {name=l190 lab=vdd}
T {1 pF to vdd, same reason} 380 5245 0 0 0.15 0.15 {}
T {WIRING} 0 5620 0 0 0.25 0.25 {}
C {parax_cap.sym} 0 5680 0 0 {name=Cw1 gnd=vss value=45f m=1}
C {lab_pin.sym} 0 5670 0 0 {name=l191 lab=ib_feed}
T {to qvco_feed, about 300 um} -40 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 5680 0 0 {name=Cw2 gnd=vss value=45f m=1}
C {lab_pin.sym} 420 5670 0 0 {name=l192 lab=ib_bufi}
T {about 300 um} 380 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 5680 0 0 {name=Cw3 gnd=vss value=45f m=1}
C {lab_pin.sym} 840 5670 0 0 {name=l193 lab=ib_bufq}
T {about 300 um} 800 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 5680 0 0 {name=Cw4 gnd=vss value=45f m=1}
C {lab_pin.sym} 1260 5670 0 0 {name=l194 lab=ib_div1}
T {about 300 um} 1220 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 5960 0 0 {name=Cw5 gnd=vss value=45f m=1}
C {lab_pin.sym} 0 5950 0 0 {name=l195 lab=ib_div2}
T {about 300 um} -40 6005 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 5960 0 0 {name=Cw6 gnd=vss value=45f m=1}
C {lab_pin.sym} 420 5950 0 0 {name=l196 lab=ib_dummy}
T {about 300 um} 380 6005 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 5960 0 0 {name=Cw7 gnd=vss value=45f m=1}
C {lab_pin.sym} 840 5950 0 0 {name=l197 lab=ib_cp}
T {about 300 um} 800 6005 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 5960 0 0 {name=Cw8 gnd=vss value=45f m=1}
C {lab_pin.sym} 1260 5950 0 0 {name=l198 lab=ib_mon}
T {about 300 um} 1220 6005 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 6240 0 0 {name=Cw9 gnd=vss value=45f m=1}
C {lab_pin.sym} 0 6230 0 0 {name=l199 lab=vref}
T {to vreg and the pump, about 300 um} -40 6285 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 6240 0 0 {name=Cw10 gnd=vss value=45f m=1}
C {lab_pin.sym} 420 6230 0 0 {name=l200 lab=vbcm}
T {to both clkbuf inputs, about 300 um} 380 6285 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 6240 0 0 {name=Cw11 gnd=vss value=45f m=1}
C {lab_pin.sym} 840 6230 0 0 {name=l201 lab=vbvar}
T {to the tank core, about 300 um} 800 6285 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 6240 0 0 {name=Cw12 gnd=vss value=10f m=1}
C {lab_pin.sym} 1260 6230 0 0 {name=l202 lab=pd}
T {gate line along the mirror row, about 60
um} 1220 6285 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 6520 0 0 {name=Cw13 gnd=vss value=10f m=1}
C {lab_pin.sym} 0 6510 0 0 {name=l203 lab=pcas}
T {about 60 um} -40 6565 0 0 0.15 0.15 {}
T {VBCM} 0 6900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6960 0 0 {name=MBtail l=1e-6 w=10e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6930 0 1 {name=l204 lab=btail}
C {lab_pin.sym} -20 6960 0 0 {name=l205 lab=nb}
C {lab_pin.sym} 20 6990 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 20 6960 0 1 {name=l207 lab=vss}
T {tail, copy of MN1, 25 uA} -40 7005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 6960 0 0 {name=MBref l=1e-6 w=20e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 6930 0 1 {name=l208 lab=bload}
C {lab_pin.sym} 400 6960 0 0 {name=l209 lab=vref}
C {lab_pin.sym} 440 6990 0 1 {name=l210 lab=btail}
C {lab_pin.sym} 440 6960 0 1 {name=l211 lab=vss}
T {20/1 um at 12.5 uA, weak inversion for
gm; the tail keeps about 0.3 V of Vds} 380 7005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 6960 0 0 {name=MBfb l=1e-6 w=20e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6930 0 1 {name=l212 lab=vbcm}
C {lab_pin.sym} 820 6960 0 0 {name=l213 lab=bfb}
C {lab_pin.sym} 860 6990 0 1 {name=l214 lab=btail}
C {lab_pin.sym} 860 6960 0 1 {name=l215 lab=vss}
T {same as MBref} 800 7005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 6960 0 0 {name=MBload l=1e-6 w=40e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6990 0 1 {name=l216 lab=bload}
C {lab_pin.sym} 1240 6960 0 0 {name=l217 lab=bload}
C {lab_pin.sym} 1280 6930 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1280 6960 0 1 {name=l219 lab=vdd}
T {40/1 um, weak inversion, so MBout stays
saturated with 0.14 V of Vds at the slow
corner} 1220 7005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7240 0 0 {name=MBout l=1e-6 w=40e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7270 0 1 {name=l220 lab=vbcm}
C {lab_pin.sym} -20 7240 0 0 {name=l221 lab=bload}
C {lab_pin.sym} 20 7210 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 20 7240 0 1 {name=l223 lab=vdd}
T {same as MBload; sources the 5 uA of
the divider} -40 7285 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 7240 0 0 {name=Rtop w=0.5e-6 l=169.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 7210 0 0 {name=l224 lab=vbcm}
C {lab_pin.sym} 420 7270 0 0 {name=l225 lab=bfb}
T {87 kohm} 380 7285 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 7240 0 0 {name=Rbot w=0.5e-6 l=215.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 7210 0 0 {name=l226 lab=bfb}
C {lab_pin.sym} 840 7270 0 0 {name=l227 lab=vss}
T {111 kohm. The divider asks for 1.78 times
vref because bfb settles 36 mV below vref
while MBout also feeds the 5 uA divider} 800 7285 0 0 0.15 0.15 {}
