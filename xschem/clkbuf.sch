v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT NETWORK} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=inp}
T {100 fF, bottom plate on the tank node} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CINN model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l3 lab=gn}
C {lab_pin.sym} 560 30 0 1 {name=l4 lab=inn}
T {100 fF, bottom plate on the tank node} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RBP w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 1120 30 0 1 {name=l6 lab=vbcm}
T {14 kohm to vbcm, most of the parallel resistance the tank sees} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RBN w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 1680 30 0 1 {name=l8 lab=vbcm}
T {14 kohm to vbcm, most of the parallel resistance the tank sees} 1620 45 0 0 0.2 0.2 {}
T {CML ISOLATION STAGE} 0 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l9 lab=dn}
C {lab_pin.sym} -20 540 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 20 570 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 540 0 1 {name=l12 lab=vss}
T {12 um keeps the tail out of triode at vbcm 1.0 V, slow corner} -60 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 540 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 510 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 540 540 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 580 570 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 580 540 0 1 {name=l16 lab=vss}
T {12 um keeps the tail out of triode at vbcm 1.0 V, slow corner} 500 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 540 0 0 {name=RLP w=2u l=5.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 510 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1120 570 0 1 {name=l18 lab=dp}
T {690 ohm, the drain swing for stage A} 1060 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 540 0 0 {name=RLN w=2u l=5.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 510 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1680 570 0 1 {name=l20 lab=dn}
T {690 ohm, the drain swing for stage A} 1620 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MT l=0.3u w=8u ng=2 m=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {22 units of 50 uA, wide for a low Vdsat} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MD l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 540 800 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 580 830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l28 lab=vss}
T {one unit takes the 50 uA from the bias block} 500 845 0 0 0.2 0.2 {}
T {CONVERTER BIAS} 0 1220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MB1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} -20 1340 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 20 1370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1340 0 1 {name=l32 lab=vss}
T {one more unit, 50 uA} -60 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1340 0 0 {name=MB2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 540 1340 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 580 1310 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 1340 0 1 {name=l36 lab=vdd}
T {one 1.6 um finger, the unit of MAP and MCP} 500 1385 0 0 0.2 0.2 {}
T {CML TO CMOS, OUTP} 0 1760 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1880 0 0 {name=CAN_P model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1850 0 1 {name=l37 lab=g1np}
C {lab_pin.sym} 0 1910 0 1 {name=l38 lab=dn}
T {62 fF into the NMOS gate} -60 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1880 0 0 {name=CAP_P model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1850 0 1 {name=l39 lab=g1pp}
C {lab_pin.sym} 560 1910 0 1 {name=l40 lab=dn}
T {100 fF into the PMOS gate} 500 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1880 0 0 {name=RFA_P w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1850 0 1 {name=l41 lab=g1np}
C {lab_pin.sym} 1120 1910 0 1 {name=l42 lab=x1p}
T {15 kohm, the NMOS gate follows the output} 1060 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1880 0 0 {name=RAP_P w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1850 0 1 {name=l43 lab=g1pp}
C {lab_pin.sym} 1680 1910 0 1 {name=l44 lab=vbp}
T {15 kohm, the PMOS gate sits at vbp} 1620 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MAN_P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l45 lab=x1p}
C {lab_pin.sym} -20 2140 0 0 {name=l46 lab=g1np}
C {lab_pin.sym} 20 2170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 2140 0 1 {name=l48 lab=vss}
T {self-biased, sinks what MAP sources} -60 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2140 0 0 {name=MAP_P l=0.13u w=12.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2170 0 1 {name=l49 lab=x1p}
C {lab_pin.sym} 540 2140 0 0 {name=l50 lab=g1pp}
C {lab_pin.sym} 580 2110 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 580 2140 0 1 {name=l52 lab=vdd}
T {8 fingers of MB2, 400 uA} 500 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2140 0 0 {name=MBN_P l=0.13u w=11u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2110 0 1 {name=l53 lab=x2p}
C {lab_pin.sym} 1100 2140 0 0 {name=l54 lab=x1p}
C {lab_pin.sym} 1140 2170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1140 2140 0 1 {name=l56 lab=vss}
T {gate DC-coupled to x1, so it copies MAN} 1060 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2140 0 0 {name=MBP_P l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 1 {name=l57 lab=x2p}
C {lab_pin.sym} 1660 2140 0 0 {name=l58 lab=g2pp}
C {lab_pin.sym} 1700 2110 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1700 2140 0 1 {name=l60 lab=vdd}
T {self-biased, the NMOS width times 1.6} 1620 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CBP_P model=cap_cmim w=8.4u l=8.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l61 lab=g2pp}
C {lab_pin.sym} 0 2430 0 1 {name=l62 lab=x1p}
T {107 fF into the PMOS gate only} -60 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2400 0 0 {name=RFB_P w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2370 0 1 {name=l63 lab=g2pp}
C {lab_pin.sym} 560 2430 0 1 {name=l64 lab=x2p}
T {10 kohm, self-bias of the PMOS gate} 500 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2400 0 0 {name=CCN_P model=cap_cmim w=8.3u l=8.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 1 {name=l65 lab=g3np}
C {lab_pin.sym} 1120 2430 0 1 {name=l66 lab=x2p}
T {105 fF into the NMOS gate} 1060 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2400 0 0 {name=CCP_P model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 1 {name=l67 lab=g3pp}
C {lab_pin.sym} 1680 2430 0 1 {name=l68 lab=x2p}
T {200 fF into the PMOS gate} 1620 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2660 0 0 {name=RFC_P w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2630 0 1 {name=l69 lab=g3np}
C {lab_pin.sym} 0 2690 0 1 {name=l70 lab=x3p}
T {15 kohm, the NMOS gate follows the output} -60 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2660 0 0 {name=RCP_P w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2630 0 1 {name=l71 lab=g3pp}
C {lab_pin.sym} 560 2690 0 1 {name=l72 lab=vbp}
T {15 kohm, the PMOS gate sits at vbp} 500 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2660 0 0 {name=MCN_P l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2630 0 1 {name=l73 lab=x3p}
C {lab_pin.sym} 1100 2660 0 0 {name=l74 lab=g3np}
C {lab_pin.sym} 1140 2690 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1140 2660 0 1 {name=l76 lab=vss}
T {predriver, self-biased like stage A} 1060 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2660 0 0 {name=MCP_P l=0.13u w=25.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2690 0 1 {name=l77 lab=x3p}
C {lab_pin.sym} 1660 2660 0 0 {name=l78 lab=g3pp}
C {lab_pin.sym} 1700 2630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1700 2660 0 1 {name=l80 lab=vdd}
T {16 fingers of MB2, 800 uA} 1620 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2920 0 0 {name=CD_P model=cap_cmim w=30.6u l=30.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2890 0 1 {name=l81 lab=g4p}
C {lab_pin.sym} 0 2950 0 1 {name=l82 lab=x3p}
T {1.43 pF, about fifteen times the driver gate} -60 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2920 0 0 {name=RFD_P w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2890 0 1 {name=l83 lab=g4p}
C {lab_pin.sym} 560 2950 0 1 {name=l84 lab=outp}
T {10 kohm, holds the driver at its own trip point} 500 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2920 0 0 {name=MDN_P l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2890 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 1100 2920 0 0 {name=l86 lab=g4p}
C {lab_pin.sym} 1140 2950 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1140 2920 0 1 {name=l88 lab=vss}
T {driver for 150 fF and the tap} 1060 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2920 0 0 {name=MDP_P l=0.13u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2950 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1660 2920 0 0 {name=l90 lab=g4p}
C {lab_pin.sym} 1700 2890 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 2920 0 1 {name=l92 lab=vdd}
T {twice the NMOS} 1620 2965 0 0 0.2 0.2 {}
T {CML TO CMOS, OUTN} 0 3340 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 3460 0 0 {name=CAN_N model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3430 0 1 {name=l93 lab=g1nn}
C {lab_pin.sym} 0 3490 0 1 {name=l94 lab=dp}
T {62 fF into the NMOS gate} -60 3505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 3460 0 0 {name=CAP_N model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 560 3430 0 1 {name=l95 lab=g1pn}
C {lab_pin.sym} 560 3490 0 1 {name=l96 lab=dp}
T {100 fF into the PMOS gate} 500 3505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3460 0 0 {name=RFA_N w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3430 0 1 {name=l97 lab=g1nn}
C {lab_pin.sym} 1120 3490 0 1 {name=l98 lab=x1n}
T {15 kohm, the NMOS gate follows the output} 1060 3505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3460 0 0 {name=RAP_N w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3430 0 1 {name=l99 lab=g1pn}
C {lab_pin.sym} 1680 3490 0 1 {name=l100 lab=vbp}
T {15 kohm, the PMOS gate sits at vbp} 1620 3505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3720 0 0 {name=MAN_N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 1 {name=l101 lab=x1n}
C {lab_pin.sym} -20 3720 0 0 {name=l102 lab=g1nn}
C {lab_pin.sym} 20 3750 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 3720 0 1 {name=l104 lab=vss}
T {self-biased, sinks what MAP sources} -60 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3720 0 0 {name=MAP_N l=0.13u w=12.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3750 0 1 {name=l105 lab=x1n}
C {lab_pin.sym} 540 3720 0 0 {name=l106 lab=g1pn}
C {lab_pin.sym} 580 3690 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 580 3720 0 1 {name=l108 lab=vdd}
T {8 fingers of MB2, 400 uA} 500 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3720 0 0 {name=MBN_N l=0.13u w=11u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3690 0 1 {name=l109 lab=x2n}
C {lab_pin.sym} 1100 3720 0 0 {name=l110 lab=x1n}
C {lab_pin.sym} 1140 3750 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1140 3720 0 1 {name=l112 lab=vss}
T {gate DC-coupled to x1, so it copies MAN} 1060 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3720 0 0 {name=MBP_N l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3750 0 1 {name=l113 lab=x2n}
C {lab_pin.sym} 1660 3720 0 0 {name=l114 lab=g2pn}
C {lab_pin.sym} 1700 3690 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1700 3720 0 1 {name=l116 lab=vdd}
T {self-biased, the NMOS width times 1.6} 1620 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3980 0 0 {name=CBP_N model=cap_cmim w=8.4u l=8.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3950 0 1 {name=l117 lab=g2pn}
C {lab_pin.sym} 0 4010 0 1 {name=l118 lab=x1n}
T {107 fF into the PMOS gate only} -60 4025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3980 0 0 {name=RFB_N w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3950 0 1 {name=l119 lab=g2pn}
C {lab_pin.sym} 560 4010 0 1 {name=l120 lab=x2n}
T {10 kohm, self-bias of the PMOS gate} 500 4025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 3980 0 0 {name=CCN_N model=cap_cmim w=8.3u l=8.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 3950 0 1 {name=l121 lab=g3nn}
C {lab_pin.sym} 1120 4010 0 1 {name=l122 lab=x2n}
T {105 fF into the NMOS gate} 1060 4025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3980 0 0 {name=CCP_N model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3950 0 1 {name=l123 lab=g3pn}
C {lab_pin.sym} 1680 4010 0 1 {name=l124 lab=x2n}
T {200 fF into the PMOS gate} 1620 4025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4240 0 0 {name=RFC_N w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4210 0 1 {name=l125 lab=g3nn}
C {lab_pin.sym} 0 4270 0 1 {name=l126 lab=x3n}
T {15 kohm, the NMOS gate follows the output} -60 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 4240 0 0 {name=RCP_N w=0.5u l=29.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 4210 0 1 {name=l127 lab=g3pn}
C {lab_pin.sym} 560 4270 0 1 {name=l128 lab=vbp}
T {15 kohm, the PMOS gate sits at vbp} 500 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4240 0 0 {name=MCN_N l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4210 0 1 {name=l129 lab=x3n}
C {lab_pin.sym} 1100 4240 0 0 {name=l130 lab=g3nn}
C {lab_pin.sym} 1140 4270 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1140 4240 0 1 {name=l132 lab=vss}
T {predriver, self-biased like stage A} 1060 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4240 0 0 {name=MCP_N l=0.13u w=25.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4270 0 1 {name=l133 lab=x3n}
C {lab_pin.sym} 1660 4240 0 0 {name=l134 lab=g3pn}
C {lab_pin.sym} 1700 4210 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1700 4240 0 1 {name=l136 lab=vdd}
T {16 fingers of MB2, 800 uA} 1620 4285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4500 0 0 {name=CD_N model=cap_cmim w=30.6u l=30.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 1 {name=l137 lab=g4n}
C {lab_pin.sym} 0 4530 0 1 {name=l138 lab=x3n}
T {1.43 pF, about fifteen times the driver gate} -60 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 4500 0 0 {name=RFD_N w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 4470 0 1 {name=l139 lab=g4n}
C {lab_pin.sym} 560 4530 0 1 {name=l140 lab=outn}
T {10 kohm, holds the driver at its own trip point} 500 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4500 0 0 {name=MDN_N l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4470 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 1100 4500 0 0 {name=l142 lab=g4n}
C {lab_pin.sym} 1140 4530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1140 4500 0 1 {name=l144 lab=vss}
T {driver for 150 fF and the tap} 1060 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4500 0 0 {name=MDP_N l=0.13u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4530 0 1 {name=l145 lab=outn}
C {lab_pin.sym} 1660 4500 0 0 {name=l146 lab=g4n}
C {lab_pin.sym} 1700 4470 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1700 4500 0 1 {name=l148 lab=vdd}
T {twice the NMOS} 1620 4545 0 0 0.2 0.2 {}
T {DIVIDER TAP} 0 4920 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 5040 0 0 {name=CTP model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5010 0 1 {name=l149 lab=tapp}
C {lab_pin.sym} 0 5070 0 1 {name=l150 lab=outp}
T {30 fF from the driver, about a third of its swing on the divider and its route} -60 5085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 5040 0 0 {name=CTN model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 560 5010 0 1 {name=l151 lab=tapn}
C {lab_pin.sym} 560 5070 0 1 {name=l152 lab=outn}
T {30 fF from the driver, about a third of its swing on the divider and its route} 500 5085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 5040 0 0 {name=RTP w=0.5u l=58.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 5010 0 1 {name=l153 lab=tapp}
C {lab_pin.sym} 1120 5070 0 1 {name=l154 lab=vss}
T {30 kohm, DC level of the tap} 1060 5085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 5040 0 0 {name=RTN w=0.5u l=58.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 5010 0 1 {name=l155 lab=tapn}
C {lab_pin.sym} 1680 5070 0 1 {name=l156 lab=vss}
T {30 kohm, DC level of the tap} 1620 5085 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 5460 0 0 0.4 0.4 {}
C {parax_cap.sym} 0 5580 0 0 {name=Cw1 gnd=vss value=4f m=1}
C {lab_pin.sym} 0 5570 0 1 {name=l157 lab=inp}
T {20 um of route and the MIM bottom plate} -60 5625 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 5580 0 0 {name=Cw2 gnd=vss value=4f m=1}
C {lab_pin.sym} 560 5570 0 1 {name=l158 lab=inn}
T {20 um of route and the MIM bottom plate} 500 5625 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 5580 0 0 {name=Cw3 gnd=vss value=1f m=1}
C {lab_pin.sym} 1120 5570 0 1 {name=l159 lab=gp}
T {5 um} 1060 5625 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 5580 0 0 {name=Cw4 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 5570 0 1 {name=l160 lab=gn}
T {5 um} 1620 5625 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 5840 0 0 {name=Cw5 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 5830 0 1 {name=l161 lab=tail}
T {5 um} -60 5885 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 5840 0 0 {name=Cw6 gnd=vss value=4f m=1}
C {lab_pin.sym} 560 5830 0 1 {name=l162 lab=dp}
T {15 um and the bottom plates of CAN and CAP} 500 5885 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 5840 0 0 {name=Cw7 gnd=vss value=4f m=1}
C {lab_pin.sym} 1120 5830 0 1 {name=l163 lab=dn}
T {15 um and the bottom plates of CAN and CAP} 1060 5885 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 5840 0 0 {name=Cw8 gnd=vss value=4f m=1}
C {lab_pin.sym} 1680 5830 0 1 {name=l164 lab=vbp}
T {30 um to both chains} 1620 5885 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 6100 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 6090 0 1 {name=l165 lab=tapp}
T {10 um in the cell} -60 6145 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 6100 0 0 {name=Cw10 gnd=vss value=2f m=1}
C {lab_pin.sym} 560 6090 0 1 {name=l166 lab=tapn}
T {10 um in the cell} 500 6145 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 6100 0 0 {name=Cw11 gnd=vss value=1f m=1}
C {lab_pin.sym} 1120 6090 0 1 {name=l167 lab=g1np}
T {5 um} 1060 6145 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 6100 0 0 {name=Cw12 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 6090 0 1 {name=l168 lab=g1pp}
T {5 um} 1620 6145 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 6360 0 0 {name=Cw13 gnd=vss value=3f m=1}
C {lab_pin.sym} 0 6350 0 1 {name=l169 lab=x1p}
T {15 um to stage B and the CBP bottom plate} -60 6405 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 6360 0 0 {name=Cw14 gnd=vss value=1f m=1}
C {lab_pin.sym} 560 6350 0 1 {name=l170 lab=g2pp}
T {5 um} 500 6405 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 6360 0 0 {name=Cw15 gnd=vss value=5f m=1}
C {lab_pin.sym} 1120 6350 0 1 {name=l171 lab=x2p}
T {15 um and the CCN and CCP bottom plates} 1060 6405 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 6360 0 0 {name=Cw16 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 6350 0 1 {name=l172 lab=g3np}
T {5 um} 1620 6405 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 6620 0 0 {name=Cw17 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 6610 0 1 {name=l173 lab=g3pp}
T {5 um} -60 6665 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 6620 0 0 {name=Cw18 gnd=vss value=8f m=1}
C {lab_pin.sym} 560 6610 0 1 {name=l174 lab=x3p}
T {20 um and the CD bottom plate} 500 6665 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 6620 0 0 {name=Cw19 gnd=vss value=3f m=1}
C {lab_pin.sym} 1120 6610 0 1 {name=l175 lab=g4p}
T {15 um along the driver} 1060 6665 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 6620 0 0 {name=Cw20 gnd=vss value=4f m=1}
C {lab_pin.sym} 1680 6610 0 1 {name=l176 lab=outp}
T {20 um in the cell and the CT bottom plate} 1620 6665 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 6880 0 0 {name=Cw21 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 6870 0 1 {name=l177 lab=g1nn}
T {5 um} -60 6925 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 6880 0 0 {name=Cw22 gnd=vss value=1f m=1}
C {lab_pin.sym} 560 6870 0 1 {name=l178 lab=g1pn}
T {5 um} 500 6925 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 6880 0 0 {name=Cw23 gnd=vss value=3f m=1}
C {lab_pin.sym} 1120 6870 0 1 {name=l179 lab=x1n}
T {15 um to stage B and the CBP bottom plate} 1060 6925 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 6880 0 0 {name=Cw24 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 6870 0 1 {name=l180 lab=g2pn}
T {5 um} 1620 6925 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 7140 0 0 {name=Cw25 gnd=vss value=5f m=1}
C {lab_pin.sym} 0 7130 0 1 {name=l181 lab=x2n}
T {15 um and the CCN and CCP bottom plates} -60 7185 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 7140 0 0 {name=Cw26 gnd=vss value=1f m=1}
C {lab_pin.sym} 560 7130 0 1 {name=l182 lab=g3nn}
T {5 um} 500 7185 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 7140 0 0 {name=Cw27 gnd=vss value=1f m=1}
C {lab_pin.sym} 1120 7130 0 1 {name=l183 lab=g3pn}
T {5 um} 1060 7185 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 7140 0 0 {name=Cw28 gnd=vss value=8f m=1}
C {lab_pin.sym} 1680 7130 0 1 {name=l184 lab=x3n}
T {20 um and the CD bottom plate} 1620 7185 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 7400 0 0 {name=Cw29 gnd=vss value=3f m=1}
C {lab_pin.sym} 0 7390 0 1 {name=l185 lab=g4n}
T {15 um along the driver} -60 7445 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 7400 0 0 {name=Cw30 gnd=vss value=4f m=1}
C {lab_pin.sym} 560 7390 0 1 {name=l186 lab=outn}
T {20 um in the cell and the CT bottom plate} 500 7445 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {opin.sym} -400 160 0 0 {name=p5 lab=tapp}
C {opin.sym} -400 200 0 0 {name=p6 lab=tapn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbcm}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
