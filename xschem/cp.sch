v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_up lab=up}
C {ipin.sym} -400 -160 0 0 {name=p_upb lab=upb}
C {ipin.sym} -400 -120 0 0 {name=p_dn lab=dn}
C {ipin.sym} -400 -80 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} -400 -40 0 0 {name=p_out lab=out}
C {ipin.sym} -400 0 0 0 {name=p_cal_hold lab=cal_hold}
C {ipin.sym} -400 40 0 0 {name=p_vref lab=vref}
C {iopin.sym} -400 80 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p_vss lab=vss}
T {BIAS} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN0 l=1e-6 w=20e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {50 uA diode; each sink unit is 0.6 of it.
20/1 um for low Vdsat and high output resistance} -40 -155 0 0 0.15 0.15 {}
T {MAIN BRANCH} 0 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPs l=1e-6 w=6e-6 ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l5 lab=sp}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l8 lab=vdd}
T {120 uA source at 1.7 uA/um, low Vdsat
keeps it saturated at out = vdd - 0.3 V.
120 uA puts the loop near 3 MHz and cuts
what a 10 MHz supply ripple reaches the output} -40 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=MSu l=0.13e-6 w=1.5e-6 ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l9 lab=sw}
C {lab_pin.sym} 400 280 0 0 {name=l10 lab=upb}
C {lab_pin.sym} 440 250 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 440 280 0 1 {name=l12 lab=vdd}
T {up switch, 6 um, gate straight from the
detector. sp stays within a few mV of vclk
at the top of the window, so a vclk gate
holds it off} 380 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 280 0 0 {name=MSud l=0.13e-6 w=1.5e-6 ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l13 lab=dum}
C {lab_pin.sym} 820 280 0 0 {name=l14 lab=up}
C {lab_pin.sym} 860 250 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 860 280 0 1 {name=l16 lab=vdd}
T {up dummy, same as MSu} 800 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=MSd l=0.13e-6 w=1.5e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l17 lab=sw}
C {lab_pin.sym} 1240 280 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1280 310 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 1280 280 0 1 {name=l20 lab=vss}
T {dn switch, 6 um: its gate only reaches
vclk, so it is three times the width a vdd
drive would need} 1220 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MSdd l=0.13e-6 w=1.5e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=dum}
C {lab_pin.sym} -20 560 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 20 590 0 1 {name=l23 lab=sn}
C {lab_pin.sym} 20 560 0 1 {name=l24 lab=vss}
T {dn dummy, same as MSd} -40 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=MNs l=1e-6 w=12e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 400 560 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 440 590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 560 0 1 {name=l28 lab=vss}
T {120 uA sink, four 12/1 units at MN0's 2.5 uA/um,
stays saturated with out at 0.3 V} 380 605 0 0 0.15 0.15 {}
T {REPLICA} 0 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPr l=1e-6 w=6e-6 ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l29 lab=spr}
C {lab_pin.sym} -20 1040 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 20 1010 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l32 lab=vdd}
T {quarter of MPs, 30 uA} -40 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MSur l=0.13e-6 w=1.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l33 lab=x}
C {lab_pin.sym} 400 1040 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 440 1010 0 1 {name=l35 lab=spr}
C {lab_pin.sym} 440 1040 0 1 {name=l36 lab=vdd}
T {one unit of MSu, always on} 380 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MSdr l=0.13e-6 w=1.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l37 lab=x}
C {lab_pin.sym} 820 1040 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 860 1070 0 1 {name=l39 lab=snr}
C {lab_pin.sym} 860 1040 0 1 {name=l40 lab=vss}
T {one unit of MSd. It and MSdb take dn and
dnb, so one of them always has vclk on its
gate like the main switch; a vdd gate cost
7 % of match} 800 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MSdb l=0.13e-6 w=1.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l41 lab=x}
C {lab_pin.sym} 1240 1040 0 0 {name=l42 lab=dnb}
C {lab_pin.sym} 1280 1070 0 1 {name=l43 lab=snr}
C {lab_pin.sym} 1280 1040 0 1 {name=l44 lab=vss}
T {same as MSdr} 1220 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNr l=1e-6 w=12e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l45 lab=snr}
C {lab_pin.sym} -20 1320 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 20 1350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l48 lab=vss}
T {one unit of MNs} -40 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1320 0 0 {name=Cc model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l49 lab=x}
C {lab_pin.sym} 420 1350 0 0 {name=l50 lab=pg}
T {1 pF Miller capacitor across MPr, puts the
matching loop near 15 MHz} 380 1365 0 0 0.15 0.15 {}
T {SINK GATE} 0 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=Cg model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 0 1830 0 0 {name=l52 lab=vss}
T {2 pF on the sink gate (ibias) holds it
against the switch edges that reach it
through MNs} -40 1845 0 0 0.15 0.15 {}
T {MATCHING AMPLIFIER} 0 2220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MA2n1 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l53 lab=A2pa}
C {lab_pin.sym} -20 2280 0 0 {name=l54 lab=x}
C {lab_pin.sym} 20 2310 0 1 {name=l55 lab=A2tn}
C {lab_pin.sym} 20 2280 0 1 {name=l56 lab=vss}
T {matching amplifier, NMOS pair at 1.25
uA/um, carries the window from about 0.5 V
up} -40 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2280 0 0 {name=MA2n2 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2250 0 1 {name=l57 lab=pg}
C {lab_pin.sym} 400 2280 0 0 {name=l58 lab=out}
C {lab_pin.sym} 440 2310 0 1 {name=l59 lab=A2tn}
C {lab_pin.sym} 440 2280 0 1 {name=l60 lab=vss}
T {same as n1} 380 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2280 0 0 {name=MA2tn l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2250 0 1 {name=l61 lab=A2tn}
C {lab_pin.sym} 820 2280 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 860 2310 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 860 2280 0 1 {name=l64 lab=vss}
T {NMOS tail, 5 uA from ibias} 800 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2280 0 0 {name=MA2pa l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l65 lab=A2pa}
C {lab_pin.sym} 1240 2280 0 0 {name=l66 lab=A2pa}
C {lab_pin.sym} 1280 2250 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 2280 0 1 {name=l68 lab=vdd}
T {mirror diode; short so its pole stays well
above the loop} 1220 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=MA2pb l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l69 lab=pg}
C {lab_pin.sym} -20 2560 0 0 {name=l70 lab=A2pa}
C {lab_pin.sym} 20 2530 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 2560 0 1 {name=l72 lab=vdd}
T {mirror output, same as pa} -40 2605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2560 0 0 {name=MA2p1 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2590 0 1 {name=l73 lab=A2na}
C {lab_pin.sym} 400 2560 0 0 {name=l74 lab=x}
C {lab_pin.sym} 440 2530 0 1 {name=l75 lab=A2tp}
C {lab_pin.sym} 440 2560 0 1 {name=l76 lab=vdd}
T {PMOS pair, twice the NMOS width, carries
the window up to about vdd - 0.55 V} 380 2605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2560 0 0 {name=MA2p2 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2590 0 1 {name=l77 lab=pg}
C {lab_pin.sym} 820 2560 0 0 {name=l78 lab=out}
C {lab_pin.sym} 860 2530 0 1 {name=l79 lab=A2tp}
C {lab_pin.sym} 860 2560 0 1 {name=l80 lab=vdd}
T {same as p1} 800 2605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2560 0 0 {name=MA2tp l=1e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2590 0 1 {name=l81 lab=A2tp}
C {lab_pin.sym} 1240 2560 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 1280 2530 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1280 2560 0 1 {name=l84 lab=vdd}
T {PMOS tail on pg, 5 uA as a fixed share of
the source current; no bias branch needed} 1220 2605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=MA2na l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=l85 lab=A2na}
C {lab_pin.sym} -20 2840 0 0 {name=l86 lab=A2na}
C {lab_pin.sym} 20 2870 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 2840 0 1 {name=l88 lab=vss}
T {mirror diode} -40 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2840 0 0 {name=MA2nb l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2810 0 1 {name=l89 lab=pg}
C {lab_pin.sym} 400 2840 0 0 {name=l90 lab=A2na}
C {lab_pin.sym} 440 2870 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 440 2840 0 1 {name=l92 lab=vss}
T {mirror output, same as na} 380 2885 0 0 0.15 0.15 {}
T {DUMMY FOLLOWER} 0 3260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3320 0 0 {name=MA1n1 l=0.5e-6 w=12e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l93 lab=A1pa}
C {lab_pin.sym} -20 3320 0 0 {name=l94 lab=a1p}
C {lab_pin.sym} 20 3350 0 1 {name=l95 lab=A1tn}
C {lab_pin.sym} 20 3320 0 1 {name=l96 lab=vss}
T {dummy follower, NMOS pair at 1.25 uA/um,
carries the window from about 0.5 V up} -40 3365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3320 0 0 {name=MA1n2 l=0.5e-6 w=12e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3290 0 1 {name=l97 lab=dum}
C {lab_pin.sym} 400 3320 0 0 {name=l98 lab=dum}
C {lab_pin.sym} 440 3350 0 1 {name=l99 lab=A1tn}
C {lab_pin.sym} 440 3320 0 1 {name=l100 lab=vss}
T {same as n1} 380 3365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3320 0 0 {name=MA1tn l=1e-6 w=12e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3290 0 1 {name=l101 lab=A1tn}
C {lab_pin.sym} 820 3320 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 860 3350 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 860 3320 0 1 {name=l104 lab=vss}
T {NMOS tail, 30 uA from ibias} 800 3365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3320 0 0 {name=MA1pa l=0.5e-6 w=12e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3350 0 1 {name=l105 lab=A1pa}
C {lab_pin.sym} 1240 3320 0 0 {name=l106 lab=A1pa}
C {lab_pin.sym} 1280 3290 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1280 3320 0 1 {name=l108 lab=vdd}
T {mirror diode; short so its pole stays well
above the loop} 1220 3365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MA1pb l=0.5e-6 w=12e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l109 lab=dum}
C {lab_pin.sym} -20 3600 0 0 {name=l110 lab=A1pa}
C {lab_pin.sym} 20 3570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 3600 0 1 {name=l112 lab=vdd}
T {mirror output, same as pa} -40 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3600 0 0 {name=MA1p1 l=0.5e-6 w=24e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3630 0 1 {name=l113 lab=A1na}
C {lab_pin.sym} 400 3600 0 0 {name=l114 lab=a1p}
C {lab_pin.sym} 440 3570 0 1 {name=l115 lab=A1tp}
C {lab_pin.sym} 440 3600 0 1 {name=l116 lab=vdd}
T {PMOS pair, twice the NMOS width, carries
the window up to about vdd - 0.55 V} 380 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3600 0 0 {name=MA1p2 l=0.5e-6 w=24e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3630 0 1 {name=l117 lab=dum}
C {lab_pin.sym} 820 3600 0 0 {name=l118 lab=dum}
C {lab_pin.sym} 860 3570 0 1 {name=l119 lab=A1tp}
C {lab_pin.sym} 860 3600 0 1 {name=l120 lab=vdd}
T {same as p1} 800 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3600 0 0 {name=MA1tp l=1e-6 w=18e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3630 0 1 {name=l121 lab=A1tp}
C {lab_pin.sym} 1240 3600 0 0 {name=l122 lab=pg}
C {lab_pin.sym} 1280 3570 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1280 3600 0 1 {name=l124 lab=vdd}
T {PMOS tail on pg, 30 uA as a fixed share of
the source current; no bias branch needed} 1220 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3880 0 0 {name=MA1na l=0.5e-6 w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3850 0 1 {name=l125 lab=A1na}
C {lab_pin.sym} -20 3880 0 0 {name=l126 lab=A1na}
C {lab_pin.sym} 20 3910 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 3880 0 1 {name=l128 lab=vss}
T {mirror diode} -40 3925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3880 0 0 {name=MA1nb l=0.5e-6 w=6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3850 0 1 {name=l129 lab=dum}
C {lab_pin.sym} 400 3880 0 0 {name=l130 lab=A1na}
C {lab_pin.sym} 440 3910 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 440 3880 0 1 {name=l132 lab=vss}
T {mirror output, same as na} 380 3925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 3880 0 0 {name=Cd model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 3850 0 0 {name=l133 lab=dum}
C {lab_pin.sym} 840 3910 0 0 {name=l134 lab=vss}
T {6 pF holds dum through the switching and
keeps the follower margin with the 30 uA
tails} 800 3925 0 0 0.15 0.15 {}
T {PARKING} 0 4300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4360 0 0 {name=MXn l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 1 {name=l135 lab=a1p}
C {lab_pin.sym} -20 4360 0 0 {name=l136 lab=calb}
C {lab_pin.sym} 20 4390 0 1 {name=l137 lab=out}
C {lab_pin.sym} 20 4360 0 1 {name=l138 lab=vss}
T {passes out to the follower input in normal
operation} -40 4405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4360 0 0 {name=MXp l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4390 0 1 {name=l139 lab=a1p}
C {lab_pin.sym} 400 4360 0 0 {name=l140 lab=cal_hold}
C {lab_pin.sym} 440 4330 0 1 {name=l141 lab=out}
C {lab_pin.sym} 440 4360 0 1 {name=l142 lab=vdd}
T {same, for the top of the window} 380 4405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4360 0 0 {name=MXr l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4390 0 1 {name=l143 lab=a1p}
C {lab_pin.sym} 820 4360 0 0 {name=l144 lab=calb}
C {lab_pin.sym} 860 4330 0 1 {name=l145 lab=vref}
C {lab_pin.sym} 860 4360 0 1 {name=l146 lab=vdd}
T {passes vref while parked; vref is 0.6 V,
so a PMOS alone is enough} 800 4405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4360 0 0 {name=MKd l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4390 0 1 {name=l147 lab=out}
C {lab_pin.sym} 1240 4360 0 0 {name=l148 lab=calb}
C {lab_pin.sym} 1280 4330 0 1 {name=l149 lab=dum}
C {lab_pin.sym} 1280 4360 0 1 {name=l150 lab=vdd}
T {ties out to dum while parked, so the
follower drives the filter; 8 um settles C1
within 2.3 us at the slow corner, and a
wider one puts more charge into out at
release. dum equals out otherwise, so it
leaks nothing} 1220 4405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4640 0 0 {name=MTn l=0.13e-6 w=10e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4610 0 1 {name=l151 lab=sw}
C {lab_pin.sym} -20 4640 0 0 {name=l152 lab=calb}
C {lab_pin.sym} 20 4670 0 1 {name=l153 lab=out}
C {lab_pin.sym} 20 4640 0 1 {name=l154 lab=vss}
T {output pass gate, NMOS half, carries the
bottom of the window; opens only while
parked, so the mirrors keep running} -40 4685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4640 0 0 {name=MTp l=0.13e-6 w=20e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4670 0 1 {name=l155 lab=sw}
C {lab_pin.sym} 400 4640 0 0 {name=l156 lab=cal_hold}
C {lab_pin.sym} 440 4610 0 1 {name=l157 lab=out}
C {lab_pin.sym} 440 4640 0 1 {name=l158 lab=vdd}
T {PMOS half, twice the NMOS, carries the top
of the window. The pair is 550 ohm at
mid-window (750 ohm slow), which only a
one-sided pulse sees; in lock it carries the
difference of the two currents} 380 4685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4640 0 0 {name=MIcn l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4610 0 1 {name=l159 lab=calb}
C {lab_pin.sym} 820 4640 0 0 {name=l160 lab=cal_hold}
C {lab_pin.sym} 860 4670 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 860 4640 0 1 {name=l162 lab=vss}
T {minimum, cal_hold is static} 800 4685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4640 0 0 {name=MIcp l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4670 0 1 {name=l163 lab=calb}
C {lab_pin.sym} 1240 4640 0 0 {name=l164 lab=cal_hold}
C {lab_pin.sym} 1280 4610 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1280 4640 0 1 {name=l166 lab=vdd}
T {minimum, cal_hold is static} 1220 4685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4920 0 0 {name=MKs l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4950 0 1 {name=l185 lab=sw}
C {lab_pin.sym} -20 4920 0 0 {name=l186 lab=calb}
C {lab_pin.sym} 20 4890 0 1 {name=l187 lab=dum}
C {lab_pin.sym} 20 4920 0 1 {name=l188 lab=vdd}
T {ties the switch node to dum while parked,
so the pulses that still arrive only move
charge between sw and dum, and sw meets
out at dum's voltage on release. 8 um
carries a source pulse, when sw is above
dum} -40 4965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4920 0 0 {name=MKsn l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4890 0 1 {name=l190 lab=sw}
C {lab_pin.sym} 400 4920 0 0 {name=l191 lab=cal_hold}
C {lab_pin.sym} 440 4950 0 1 {name=l192 lab=dum}
C {lab_pin.sym} 440 4920 0 1 {name=l193 lab=vss}
T {NMOS half of the tie, for a sink pulse:
with MKs alone a 1 ns sink pulse pulled sw
to 10 mV and moved out by 30 mV in five
cycles} 380 4965 0 0 0.15 0.15 {}
T {WIRING} 0 5060 0 0 0.25 0.25 {}
C {parax_cap.sym} 0 5120 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 0 5110 0 0 {name=l167 lab=out}
T {pump side of out, about 20 um} -40 5165 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 5120 0 0 {name=Cw2 gnd=vss value=45f m=1}
C {lab_pin.sym} 420 5110 0 0 {name=l168 lab=ibias}
T {ibias from the bias cell, about 300 um} 380 5165 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 5120 0 0 {name=Cw3 gnd=vss value=5f m=1}
C {lab_pin.sym} 840 5110 0 0 {name=l169 lab=pg}
T {gate line along the sources, about 30 um} 800 5165 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 5120 0 0 {name=Cw4 gnd=vss value=5f m=1}
C {lab_pin.sym} 1260 5110 0 0 {name=l170 lab=ibias}
T {gate line along the sinks, about 30 um} 1220 5165 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 5400 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 5390 0 0 {name=l171 lab=up}
T {about 10 um to the switch} -40 5445 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 5400 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 420 5390 0 0 {name=l172 lab=upb}
T {about 10 um to the switch} 380 5445 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 5400 0 0 {name=Cw7 gnd=vss value=2f m=1}
C {lab_pin.sym} 840 5390 0 0 {name=l173 lab=dn}
T {about 10 um to the switch} 800 5445 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 5400 0 0 {name=Cw8 gnd=vss value=2f m=1}
C {lab_pin.sym} 1260 5390 0 0 {name=l174 lab=dnb}
T {about 10 um to the switch} 1220 5445 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 5680 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 5670 0 0 {name=l175 lab=sp}
T {about 10 um} -40 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 5680 0 0 {name=Cw10 gnd=vss value=2f m=1}
C {lab_pin.sym} 420 5670 0 0 {name=l176 lab=sn}
T {about 10 um} 380 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 5680 0 0 {name=Cw11 gnd=vss value=3f m=1}
C {lab_pin.sym} 840 5670 0 0 {name=l177 lab=dum}
T {about 20 um} 800 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 5680 0 0 {name=Cw12 gnd=vss value=30f m=1}
C {lab_pin.sym} 1260 5670 0 0 {name=l178 lab=vref}
T {vref from the bias cell, about 200 um} 1220 5725 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 5960 0 0 {name=Cw13 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 5950 0 0 {name=l179 lab=a1p}
T {about 10 um} -40 6005 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 5960 0 0 {name=Cw14 gnd=vss value=3f m=1}
C {lab_pin.sym} 420 5950 0 0 {name=l189 lab=sw}
T {switch drains to the pass gate, about 20
um} 380 6005 0 0 0.15 0.15 {}
