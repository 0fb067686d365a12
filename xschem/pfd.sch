v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_ref lab=ref}
C {ipin.sym} -400 -160 0 0 {name=p_fb lab=fb}
C {opin.sym} -400 -120 0 0 {name=p_up lab=up}
C {opin.sym} -400 -80 0 0 {name=p_upb lab=upb}
C {opin.sym} -400 -40 0 0 {name=p_dn lab=dn}
C {opin.sym} -400 0 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} -400 40 0 0 {name=p_vclk lab=vclk}
C {iopin.sym} -400 80 0 0 {name=p_vss lab=vss}
T {INPUT STAGES} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mri1n l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=refm}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {ref switch, 3 um, a plain switch once
ref is past 0.5 V} -40 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=Mri1c l=0.13e-6 w=0.4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l5 lab=refb}
C {lab_pin.sym} 400 -200 0 0 {name=l6 lab=vclk}
C {lab_pin.sym} 440 -170 0 1 {name=l7 lab=refm}
C {lab_pin.sym} 440 -200 0 1 {name=l8 lab=vss}
T {0.4 um with its gate on vclk sets the
pull-down current, so the 1.2 V swing of
ref buys no lead over the 1.0 V of fb} 380 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=Mri1p l=0.13e-6 w=0.9e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l9 lab=refb}
C {lab_pin.sym} 820 -200 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 860 -230 0 1 {name=l11 lab=vclk}
C {lab_pin.sym} 860 -200 0 1 {name=l12 lab=vclk}
T {0.9 um pull-up; the falling edge is not
timed} 800 -155 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 -200 0 0 {name=xri2 VDD=vclk VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 -200 0 0 {name=l13 lab=refb}
C {lab_pin.sym} 1300 -200 0 1 {name=l14 lab=refc}
T {kit inv_1 drives the flop clock, about 5
fF} 1220 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=Mfi1n l=0.13e-6 w=0.75e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=fbb}
C {lab_pin.sym} -20 80 0 0 {name=l16 lab=fb}
C {lab_pin.sym} 20 110 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l18 lab=vss}
T {0.75 um with no limiter: the divider's
slower edge (about 90 ps) needs the drive
to reach the flop with the ref path's delay} -40 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 80 0 0 {name=Mfi1p l=0.13e-6 w=0.9e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l19 lab=fbb}
C {lab_pin.sym} 400 80 0 0 {name=l20 lab=fb}
C {lab_pin.sym} 440 50 0 1 {name=l21 lab=vclk}
C {lab_pin.sym} 440 80 0 1 {name=l22 lab=vclk}
T {same pull-up as the ref path} 380 125 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 80 0 0 {name=xfi2 VDD=vclk VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 80 0 0 {name=l23 lab=fbb}
C {lab_pin.sym} 880 80 0 1 {name=l24 lab=fbc}
T {same as xri2} 800 125 0 0 0.15 0.15 {}
T {FLOPS AND RESET} 0 500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 560 0 0 {name=xfu VDD=vclk VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 540 0 0 {name=l25 lab=refc}
C {lab_pin.sym} -90 560 0 0 {name=l26 lab=vclk}
C {lab_pin.sym} -90 580 0 0 {name=l27 lab=rstb}
C {lab_pin.sym} 90 540 0 1 {name=l28 lab=qu}
C {lab_pin.sym} 90 560 0 1 {name=l29 lab=qub}
T {kit flop for up, D tied high} -40 605 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 560 0 0 {name=xfd VDD=vclk VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 330 540 0 0 {name=l30 lab=fbc}
C {lab_pin.sym} 330 560 0 0 {name=l31 lab=vclk}
C {lab_pin.sym} 330 580 0 0 {name=l32 lab=rstb}
C {lab_pin.sym} 510 540 0 1 {name=l33 lab=qd}
C {lab_pin.sym} 510 560 0 1 {name=l34 lab=qdb}
T {kit flop for dn, D tied high} 380 605 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 840 560 0 0 {name=xrn VDD=vclk VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 540 0 0 {name=l35 lab=qu}
C {lab_pin.sym} 780 580 0 0 {name=l36 lab=qd}
C {lab_pin.sym} 900 560 0 1 {name=l37 lab=rn0}
T {RESET_B is active low, so a NAND of the
two Q outputs; smallest kit NAND} 800 605 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 560 0 0 {name=xrd1 VDD=vclk VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 560 0 0 {name=l38 lab=rn0}
C {lab_pin.sym} 1300 560 0 1 {name=l39 lab=rn1}
T {reset delay, smallest kit inverter} 1220 605 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 840 0 0 {name=xrd2 VDD=vclk VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 840 0 0 {name=l40 lab=rn1}
C {lab_pin.sym} 40 840 0 1 {name=l41 lab=rstb}
T {the NAND and two inverters hold RESET_B
low until the slower flop has reset, and
set the shortest pulse that the pump
follows linearly (about 280 ps overlap)} -40 885 0 0 0.15 0.15 {}
T {PULSE GATING} 0 1260 0 0 0.25 0.25 {}
T {up and dn end when RESET_B falls, not when the flops have reset (about 500 ps later).} 0 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Mgu1 l=0.13e-6 w=1.9e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l42 lab=ug}
C {lab_pin.sym} -20 1320 0 0 {name=l43 lab=qu}
C {lab_pin.sym} 20 1290 0 1 {name=l44 lab=vclk}
C {lab_pin.sym} 20 1320 0 1 {name=l45 lab=vclk}
T {pull-ups end the pulses; 1.9 um here
against 2.2 um on the dn side centres
the lock point over the window, about
6 ps per 0.1 um} -40 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=Mgu2 l=0.13e-6 w=1.9e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1350 0 1 {name=l46 lab=ug}
C {lab_pin.sym} 400 1320 0 0 {name=l47 lab=rstb}
C {lab_pin.sym} 440 1290 0 1 {name=l48 lab=vclk}
C {lab_pin.sym} 440 1320 0 1 {name=l49 lab=vclk}
T {same as Mgu1} 380 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1320 0 0 {name=Mgu3 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l50 lab=ug}
C {lab_pin.sym} 820 1320 0 0 {name=l51 lab=qu}
C {lab_pin.sym} 860 1350 0 1 {name=l52 lab=gux}
C {lab_pin.sym} 860 1320 0 1 {name=l53 lab=vss}
T {series pair, 2 um each, so ug falls
within one splitter stage delay} 800 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1320 0 0 {name=Mgu4 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l54 lab=gux}
C {lab_pin.sym} 1240 1320 0 0 {name=l55 lab=rstb}
C {lab_pin.sym} 1280 1350 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l57 lab=vss}
T {same as Mgu3} 1220 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mgd1 l=0.13e-6 w=2.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l58 lab=dg}
C {lab_pin.sym} -20 1600 0 0 {name=l59 lab=qd}
C {lab_pin.sym} 20 1570 0 1 {name=l60 lab=vclk}
C {lab_pin.sym} 20 1600 0 1 {name=l61 lab=vclk}
T {see Mgu1} -40 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=Mgd2 l=0.13e-6 w=2.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l62 lab=dg}
C {lab_pin.sym} 400 1600 0 0 {name=l63 lab=rstb}
C {lab_pin.sym} 440 1570 0 1 {name=l64 lab=vclk}
C {lab_pin.sym} 440 1600 0 1 {name=l65 lab=vclk}
T {same as Mgd1} 380 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=Mgd3 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l66 lab=dg}
C {lab_pin.sym} 820 1600 0 0 {name=l67 lab=qd}
C {lab_pin.sym} 860 1630 0 1 {name=l68 lab=gdx}
C {lab_pin.sym} 860 1600 0 1 {name=l69 lab=vss}
T {same as Mgu3} 800 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=Mgd4 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l70 lab=gdx}
C {lab_pin.sym} 1240 1600 0 0 {name=l71 lab=rstb}
C {lab_pin.sym} 1280 1630 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l73 lab=vss}
T {same as Mgu3} 1220 1645 0 0 0.15 0.15 {}
T {UP SPLITTER} 0 2020 0 0 0.25 0.25 {}
T {up drives the sink switch and upb its dummy; up comes through the pass gate, upb through two inverters.} 0 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=Mutn l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l74 lab=ub}
C {lab_pin.sym} -20 2080 0 0 {name=l75 lab=vclk}
C {lab_pin.sym} 20 2110 0 1 {name=l76 lab=ug}
C {lab_pin.sym} 20 2080 0 1 {name=l77 lab=vss}
T {pass gate, delay of one inverter, so the
true output comes from ug through one
inversion} -40 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=Mutp l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2110 0 1 {name=l78 lab=ub}
C {lab_pin.sym} 400 2080 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 2050 0 1 {name=l80 lab=ug}
C {lab_pin.sym} 440 2080 0 1 {name=l81 lab=vclk}
T {PMOS half of the pass gate} 380 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2080 0 0 {name=Mu2n l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l82 lab=up}
C {lab_pin.sym} 820 2080 0 0 {name=l83 lab=ub}
C {lab_pin.sym} 860 2110 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 860 2080 0 1 {name=l85 lab=vss}
T {drives the sink switch, about 20 fF} 800 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2080 0 0 {name=Mu2p l=0.13e-6 w=6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=l86 lab=up}
C {lab_pin.sym} 1240 2080 0 0 {name=l87 lab=ub}
C {lab_pin.sym} 1280 2050 0 1 {name=l88 lab=vclk}
C {lab_pin.sym} 1280 2080 0 1 {name=l89 lab=vclk}
T {three times the NMOS: a fast rising edge
turns the sink on before its dummy lets
go} 1220 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=Mu1n l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l90 lab=ua}
C {lab_pin.sym} -20 2360 0 0 {name=l91 lab=ug}
C {lab_pin.sym} 20 2390 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 20 2360 0 1 {name=l93 lab=vss}
T {first inverter of the dummy path} -40 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2360 0 0 {name=Mu1p l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2390 0 1 {name=l94 lab=ua}
C {lab_pin.sym} 400 2360 0 0 {name=l95 lab=ug}
C {lab_pin.sym} 440 2330 0 1 {name=l96 lab=vclk}
C {lab_pin.sym} 440 2360 0 1 {name=l97 lab=vclk}
T {twice the NMOS} 380 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2360 0 0 {name=Mu3n l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2330 0 1 {name=l98 lab=upb}
C {lab_pin.sym} 820 2360 0 0 {name=l99 lab=ua}
C {lab_pin.sym} 860 2390 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 860 2360 0 1 {name=l101 lab=vss}
T {drives the sink dummy, about 18 fF} 800 2405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2360 0 0 {name=Mu3p l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l102 lab=upb}
C {lab_pin.sym} 1240 2360 0 0 {name=l103 lab=ua}
C {lab_pin.sym} 1280 2330 0 1 {name=l104 lab=vclk}
C {lab_pin.sym} 1280 2360 0 1 {name=l105 lab=vclk}
T {1.5 times the NMOS} 1220 2405 0 0 0.15 0.15 {}
T {DN SPLITTER} 0 2780 0 0 0.25 0.25 {}
T {dnb drives the source switch and dn its dummy; dnb comes through two inverters, dn through the pass gate.} 0 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=Md1n l=0.13e-6 w=1.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=l106 lab=da}
C {lab_pin.sym} -20 2840 0 0 {name=l107 lab=dg}
C {lab_pin.sym} 20 2870 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 20 2840 0 1 {name=l109 lab=vss}
T {first inverter of the source path} -40 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2840 0 0 {name=Md1p l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2870 0 1 {name=l110 lab=da}
C {lab_pin.sym} 400 2840 0 0 {name=l111 lab=dg}
C {lab_pin.sym} 440 2810 0 1 {name=l112 lab=vclk}
C {lab_pin.sym} 440 2840 0 1 {name=l113 lab=vclk}
T {twice the NMOS} 380 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2840 0 0 {name=Md3n l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2810 0 1 {name=l114 lab=dnb}
C {lab_pin.sym} 820 2840 0 0 {name=l115 lab=da}
C {lab_pin.sym} 860 2870 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 860 2840 0 1 {name=l117 lab=vss}
T {drives the source switch, about 18 fF} 800 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2840 0 0 {name=Md3p l=0.13e-6 w=6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2870 0 1 {name=l118 lab=dnb}
C {lab_pin.sym} 1240 2840 0 0 {name=l119 lab=da}
C {lab_pin.sym} 1280 2810 0 1 {name=l120 lab=vclk}
C {lab_pin.sym} 1280 2840 0 1 {name=l121 lab=vclk}
T {6 um as in Mu2p, a fast edge at the end
of the source pulse} 1220 2885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=Mdtn l=0.13e-6 w=1.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l122 lab=db}
C {lab_pin.sym} -20 3120 0 0 {name=l123 lab=vclk}
C {lab_pin.sym} 20 3150 0 1 {name=l124 lab=dg}
C {lab_pin.sym} 20 3120 0 1 {name=l125 lab=vss}
T {pass gate of the dummy path} -40 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3120 0 0 {name=Mdtp l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3150 0 1 {name=l126 lab=db}
C {lab_pin.sym} 400 3120 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 440 3090 0 1 {name=l128 lab=dg}
C {lab_pin.sym} 440 3120 0 1 {name=l129 lab=vclk}
T {PMOS half of the pass gate} 380 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3120 0 0 {name=Md2n l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l130 lab=dn}
C {lab_pin.sym} 820 3120 0 0 {name=l131 lab=db}
C {lab_pin.sym} 860 3150 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 860 3120 0 1 {name=l133 lab=vss}
T {drives the source dummy, about 18 fF} 800 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3120 0 0 {name=Md2p l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3150 0 1 {name=l134 lab=dn}
C {lab_pin.sym} 1240 3120 0 0 {name=l135 lab=db}
C {lab_pin.sym} 1280 3090 0 1 {name=l136 lab=vclk}
C {lab_pin.sym} 1280 3120 0 1 {name=l137 lab=vclk}
T {1.5 times the NMOS} 1220 3165 0 0 0.15 0.15 {}
T {WIRING} 0 3540 0 0 0.25 0.25 {}
C {parax_cap.sym} 0 3600 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 0 3590 0 0 {name=l138 lab=ref}
T {in-cell, about 20 um; the route from the
pin is counted in the macro} -40 3645 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 3600 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 420 3590 0 0 {name=l139 lab=fb}
T {in-cell, about 20 um; the route from the
divider is counted in the macro} 380 3645 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 3600 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 840 3590 0 0 {name=l140 lab=up}
T {in-cell, about 10 um} 800 3645 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 3600 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {lab_pin.sym} 1260 3590 0 0 {name=l141 lab=upb}
T {in-cell, about 10 um} 1220 3645 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 3880 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l142 lab=dn}
T {in-cell, about 10 um} -40 3925 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 3880 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 420 3870 0 0 {name=l143 lab=dnb}
T {in-cell, about 10 um} 380 3925 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 3880 0 0 {name=Cw7 gnd=vss value=3f m=1}
C {lab_pin.sym} 840 3870 0 0 {name=l144 lab=rstb}
T {reset to both flops and both gates, about
20 um} 800 3925 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 3880 0 0 {name=Cw8 gnd=vss value=2f m=1}
C {lab_pin.sym} 1260 3870 0 0 {name=l145 lab=refc}
T {local, about 10 um} 1220 3925 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 4160 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 4150 0 0 {name=l146 lab=fbc}
T {local, about 10 um} -40 4205 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 4160 0 0 {name=Cw10 gnd=vss value=2f m=1}
C {lab_pin.sym} 420 4150 0 0 {name=l147 lab=qu}
T {local, about 10 um} 380 4205 0 0 0.15 0.15 {}
C {parax_cap.sym} 840 4160 0 0 {name=Cw11 gnd=vss value=2f m=1}
C {lab_pin.sym} 840 4150 0 0 {name=l148 lab=qd}
T {local, about 10 um} 800 4205 0 0 0.15 0.15 {}
C {parax_cap.sym} 1260 4160 0 0 {name=Cw12 gnd=vss value=2f m=1}
C {lab_pin.sym} 1260 4150 0 0 {name=l149 lab=ug}
T {local, about 10 um} 1220 4205 0 0 0.15 0.15 {}
C {parax_cap.sym} 0 4440 0 0 {name=Cw13 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 4430 0 0 {name=l150 lab=dg}
T {local, about 10 um} -40 4485 0 0 0.15 0.15 {}
