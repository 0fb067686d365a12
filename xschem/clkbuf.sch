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
T {14 kohm to vbcm, sets the 7.5 kohm the tank sees} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RBN w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 1680 30 0 1 {name=l8 lab=vbcm}
T {14 kohm to vbcm, sets the 7.5 kohm the tank sees} 1620 45 0 0 0.2 0.2 {}
T {CML ISOLATION STAGE} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=dn}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vss}
T {12 um keeps the tail out of triode at vbcm 1.0 V, slow corner} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 540 500 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 580 530 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 580 500 0 1 {name=l16 lab=vss}
T {12 um keeps the tail out of triode at vbcm 1.0 V, slow corner} 500 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 500 0 0 {name=RLP w=2u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1120 530 0 1 {name=l18 lab=tapp}
T {384 ohm, the larger share of the load, for the divider tap} 1060 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 500 0 0 {name=RLN w=2u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 470 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1680 530 0 1 {name=l20 lab=tapn}
T {384 ohm, the larger share of the load, for the divider tap} 1620 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 760 0 0 {name=RDP w=2u l=1.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 730 0 1 {name=l21 lab=tapp}
C {lab_pin.sym} 0 790 0 1 {name=l22 lab=dp}
T {177 ohm more drain swing for the converter at 0.2 V drive} -60 805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 760 0 0 {name=RDN w=2u l=1.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 730 0 1 {name=l23 lab=tapn}
C {lab_pin.sym} 560 790 0 1 {name=l24 lab=dn}
T {177 ohm more drain swing for the converter at 0.2 V drive} 500 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 760 0 0 {name=MT l=0.3u w=8u ng=2 m=28 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 730 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1100 760 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1140 790 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1140 760 0 1 {name=l28 lab=vss}
T {28 units of 50 uA, wide for a low Vdsat} 1060 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 760 0 0 {name=MD l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 730 0 1 {name=l29 lab=ibias}
C {lab_pin.sym} 1660 760 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1700 790 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1700 760 0 1 {name=l32 lab=vss}
T {one unit takes the 50 uA from the bias block} 1620 805 0 0 0.2 0.2 {}
T {CONVERTER BIAS} 0 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MB1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} -20 1260 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 1290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l36 lab=vss}
T {one more unit, 50 uA} -60 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1260 0 0 {name=MB2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1290 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 540 1260 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 580 1230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 580 1260 0 1 {name=l40 lab=vdd}
T {one finger of the MAP size, so MAP copies it ten times} 500 1305 0 0 0.2 0.2 {}
T {CML TO CMOS, OUTP} 0 1640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CAN_P model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l41 lab=g1np}
C {lab_pin.sym} 0 1790 0 1 {name=l42 lab=dn}
T {75 fF into the NMOS gate} -60 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1760 0 0 {name=CAP_P model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1730 0 1 {name=l43 lab=g1pp}
C {lab_pin.sym} 560 1790 0 1 {name=l44 lab=dn}
T {75 fF into the PMOS gate} 500 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1760 0 0 {name=RFA_P w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1730 0 1 {name=l45 lab=g1np}
C {lab_pin.sym} 1120 1790 0 1 {name=l46 lab=x1p}
T {15 kohm, the NMOS gate follows the output} 1060 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1760 0 0 {name=RAP_P w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1730 0 1 {name=l47 lab=g1pp}
C {lab_pin.sym} 1680 1790 0 1 {name=l48 lab=vbp}
T {15 kohm, the PMOS gate sits at vbp} 1620 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MAN_P l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l49 lab=x1p}
C {lab_pin.sym} -20 2020 0 0 {name=l50 lab=g1np}
C {lab_pin.sym} 20 2050 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=l52 lab=vss}
T {self-biased, sinks what MAP sources, 10 um for gain at 0.2 V drive} -60 2065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2020 0 0 {name=MAP_P l=0.13u w=16u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2050 0 1 {name=l53 lab=x1p}
C {lab_pin.sym} 540 2020 0 0 {name=l54 lab=g1pp}
C {lab_pin.sym} 580 1990 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 580 2020 0 1 {name=l56 lab=vdd}
T {ten fingers of MB2, about 500 uA} 500 2065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2020 0 0 {name=MBN_P l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1990 0 1 {name=l57 lab=x2p}
C {lab_pin.sym} 1100 2020 0 0 {name=l58 lab=x1p}
C {lab_pin.sym} 1140 2050 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1140 2020 0 1 {name=l60 lab=vss}
T {gate DC-coupled to x1, so it copies the MAN current} 1060 2065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2020 0 0 {name=MBP_P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l61 lab=x2p}
C {lab_pin.sym} 1660 2020 0 0 {name=l62 lab=g2pp}
C {lab_pin.sym} 1700 1990 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1700 2020 0 1 {name=l64 lab=vdd}
T {self-biased, twice the NMOS} 1620 2065 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=CBP_P model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 1 {name=l65 lab=g2pp}
C {lab_pin.sym} 0 2310 0 1 {name=l66 lab=x1p}
T {95 fF into the PMOS gate only} -60 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2280 0 0 {name=RFB_P w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2250 0 1 {name=l67 lab=g2pp}
C {lab_pin.sym} 560 2310 0 1 {name=l68 lab=x2p}
T {10 kohm, self-bias of the PMOS gate} 500 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2280 0 0 {name=CC_P model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 2250 0 1 {name=l69 lab=g3p}
C {lab_pin.sym} 1120 2310 0 1 {name=l70 lab=x2p}
T {730 fF, about fifteen times the gate it drives} 1060 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2280 0 0 {name=RFC_P w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2250 0 1 {name=l71 lab=g3p}
C {lab_pin.sym} 1680 2310 0 1 {name=l72 lab=x3p}
T {10 kohm, holds the stage at its own trip point} 1620 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=MCN_P l=0.13u w=11u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2510 0 1 {name=l73 lab=x3p}
C {lab_pin.sym} -20 2540 0 0 {name=l74 lab=g3p}
C {lab_pin.sym} 20 2570 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 2540 0 1 {name=l76 lab=vss}
T {first plain inverter, fanout 1.4 from stage B} -60 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2540 0 0 {name=MCP_P l=0.13u w=22u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2570 0 1 {name=l77 lab=x3p}
C {lab_pin.sym} 540 2540 0 0 {name=l78 lab=g3p}
C {lab_pin.sym} 580 2510 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 580 2540 0 1 {name=l80 lab=vdd}
T {twice the NMOS} 500 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2540 0 0 {name=CD_P model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 2510 0 1 {name=l81 lab=g4p}
C {lab_pin.sym} 1120 2570 0 1 {name=l82 lab=x3p}
T {1.1 pF, about fifteen times the gate it drives} 1060 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2540 0 0 {name=RFD_P w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2510 0 1 {name=l83 lab=g4p}
C {lab_pin.sym} 1680 2570 0 1 {name=l84 lab=x4p}
T {10 kohm, recentres the predriver} 1620 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MDN_P l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l85 lab=x4p}
C {lab_pin.sym} -20 2800 0 0 {name=l86 lab=g4p}
C {lab_pin.sym} 20 2830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l88 lab=vss}
T {predriver, fanout 1.4 into the driver} -60 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2800 0 0 {name=MDP_P l=0.13u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2830 0 1 {name=l89 lab=x4p}
C {lab_pin.sym} 540 2800 0 0 {name=l90 lab=g4p}
C {lab_pin.sym} 580 2770 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 580 2800 0 1 {name=l92 lab=vdd}
T {twice the NMOS, 2 um fingers as in the driver} 500 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2800 0 0 {name=MEN_P l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2770 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 1100 2800 0 0 {name=l94 lab=x4p}
C {lab_pin.sym} 1140 2830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1140 2800 0 1 {name=l96 lab=vss}
T {driver for 150 fF, smallest that keeps slow-corner edges under 60 ps} 1060 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2800 0 0 {name=MEP_P l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 1660 2800 0 0 {name=l98 lab=x4p}
C {lab_pin.sym} 1700 2770 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1700 2800 0 1 {name=l100 lab=vdd}
T {twice the NMOS} 1620 2845 0 0 0.2 0.2 {}
T {CML TO CMOS, OUTN} 0 3180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CAN_N model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l101 lab=g1nn}
C {lab_pin.sym} 0 3330 0 1 {name=l102 lab=dp}
T {75 fF into the NMOS gate} -60 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 3300 0 0 {name=CAP_N model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 560 3270 0 1 {name=l103 lab=g1pn}
C {lab_pin.sym} 560 3330 0 1 {name=l104 lab=dp}
T {75 fF into the PMOS gate} 500 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3300 0 0 {name=RFA_N w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3270 0 1 {name=l105 lab=g1nn}
C {lab_pin.sym} 1120 3330 0 1 {name=l106 lab=x1n}
T {15 kohm, the NMOS gate follows the output} 1060 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3300 0 0 {name=RAP_N w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3270 0 1 {name=l107 lab=g1pn}
C {lab_pin.sym} 1680 3330 0 1 {name=l108 lab=vbp}
T {15 kohm, the PMOS gate sits at vbp} 1620 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3560 0 0 {name=MAN_N l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l109 lab=x1n}
C {lab_pin.sym} -20 3560 0 0 {name=l110 lab=g1nn}
C {lab_pin.sym} 20 3590 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 3560 0 1 {name=l112 lab=vss}
T {self-biased, sinks what MAP sources, 10 um for gain at 0.2 V drive} -60 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3560 0 0 {name=MAP_N l=0.13u w=16u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3590 0 1 {name=l113 lab=x1n}
C {lab_pin.sym} 540 3560 0 0 {name=l114 lab=g1pn}
C {lab_pin.sym} 580 3530 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 580 3560 0 1 {name=l116 lab=vdd}
T {ten fingers of MB2, about 500 uA} 500 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3560 0 0 {name=MBN_N l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3530 0 1 {name=l117 lab=x2n}
C {lab_pin.sym} 1100 3560 0 0 {name=l118 lab=x1n}
C {lab_pin.sym} 1140 3590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1140 3560 0 1 {name=l120 lab=vss}
T {gate DC-coupled to x1, so it copies the MAN current} 1060 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3560 0 0 {name=MBP_N l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3590 0 1 {name=l121 lab=x2n}
C {lab_pin.sym} 1660 3560 0 0 {name=l122 lab=g2pn}
C {lab_pin.sym} 1700 3530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1700 3560 0 1 {name=l124 lab=vdd}
T {self-biased, twice the NMOS} 1620 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3820 0 0 {name=CBP_N model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3790 0 1 {name=l125 lab=g2pn}
C {lab_pin.sym} 0 3850 0 1 {name=l126 lab=x1n}
T {95 fF into the PMOS gate only} -60 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3820 0 0 {name=RFB_N w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3790 0 1 {name=l127 lab=g2pn}
C {lab_pin.sym} 560 3850 0 1 {name=l128 lab=x2n}
T {10 kohm, self-bias of the PMOS gate} 500 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 3820 0 0 {name=CC_N model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 3790 0 1 {name=l129 lab=g3n}
C {lab_pin.sym} 1120 3850 0 1 {name=l130 lab=x2n}
T {730 fF, about fifteen times the gate it drives} 1060 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3820 0 0 {name=RFC_N w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3790 0 1 {name=l131 lab=g3n}
C {lab_pin.sym} 1680 3850 0 1 {name=l132 lab=x3n}
T {10 kohm, holds the stage at its own trip point} 1620 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4080 0 0 {name=MCN_N l=0.13u w=11u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4050 0 1 {name=l133 lab=x3n}
C {lab_pin.sym} -20 4080 0 0 {name=l134 lab=g3n}
C {lab_pin.sym} 20 4110 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 4080 0 1 {name=l136 lab=vss}
T {first plain inverter, fanout 1.4 from stage B} -60 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4080 0 0 {name=MCP_N l=0.13u w=22u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4110 0 1 {name=l137 lab=x3n}
C {lab_pin.sym} 540 4080 0 0 {name=l138 lab=g3n}
C {lab_pin.sym} 580 4050 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 580 4080 0 1 {name=l140 lab=vdd}
T {twice the NMOS} 500 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 4080 0 0 {name=CD_N model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 4050 0 1 {name=l141 lab=g4n}
C {lab_pin.sym} 1120 4110 0 1 {name=l142 lab=x3n}
T {1.1 pF, about fifteen times the gate it drives} 1060 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 4080 0 0 {name=RFD_N w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4050 0 1 {name=l143 lab=g4n}
C {lab_pin.sym} 1680 4110 0 1 {name=l144 lab=x4n}
T {10 kohm, recentres the predriver} 1620 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4340 0 0 {name=MDN_N l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4310 0 1 {name=l145 lab=x4n}
C {lab_pin.sym} -20 4340 0 0 {name=l146 lab=g4n}
C {lab_pin.sym} 20 4370 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 4340 0 1 {name=l148 lab=vss}
T {predriver, fanout 1.4 into the driver} -60 4385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4340 0 0 {name=MDP_N l=0.13u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4370 0 1 {name=l149 lab=x4n}
C {lab_pin.sym} 540 4340 0 0 {name=l150 lab=g4n}
C {lab_pin.sym} 580 4310 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 580 4340 0 1 {name=l152 lab=vdd}
T {twice the NMOS, 2 um fingers as in the driver} 500 4385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4340 0 0 {name=MEN_N l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4310 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 1100 4340 0 0 {name=l154 lab=x4n}
C {lab_pin.sym} 1140 4370 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1140 4340 0 1 {name=l156 lab=vss}
T {driver for 150 fF, smallest that keeps slow-corner edges under 60 ps} 1060 4385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4340 0 0 {name=MEP_N l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4370 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 1660 4340 0 0 {name=l158 lab=x4n}
C {lab_pin.sym} 1700 4310 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1700 4340 0 1 {name=l160 lab=vdd}
T {twice the NMOS} 1620 4385 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 4720 0 0 0.4 0.4 {}
C {parax_cap.sym} 0 4840 0 0 {name=Cw1 gnd=vss value=4f m=1}
C {lab_pin.sym} 0 4830 0 1 {name=l161 lab=inp}
T {20 um of route and the MIM bottom plate} -60 4885 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 4840 0 0 {name=Cw2 gnd=vss value=4f m=1}
C {lab_pin.sym} 560 4830 0 1 {name=l162 lab=inn}
T {20 um of route and the MIM bottom plate} 500 4885 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 4840 0 0 {name=Cw3 gnd=vss value=1f m=1}
C {lab_pin.sym} 1120 4830 0 1 {name=l163 lab=gp}
T {5 um} 1060 4885 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 4840 0 0 {name=Cw4 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 4830 0 1 {name=l164 lab=gn}
T {5 um} 1620 4885 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 5100 0 0 {name=Cw5 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 5090 0 1 {name=l165 lab=tail}
T {5 um} -60 5145 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 5100 0 0 {name=Cw6 gnd=vss value=8f m=1}
C {lab_pin.sym} 560 5090 0 1 {name=l166 lab=tapp}
T {50 um to the divider} 500 5145 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 5100 0 0 {name=Cw7 gnd=vss value=8f m=1}
C {lab_pin.sym} 1120 5090 0 1 {name=l167 lab=tapn}
T {50 um to the divider} 1060 5145 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 5100 0 0 {name=Cw8 gnd=vss value=3f m=1}
C {lab_pin.sym} 1680 5090 0 1 {name=l168 lab=dp}
T {10 um and the bottom plates of CAN and CAP} 1620 5145 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 5360 0 0 {name=Cw9 gnd=vss value=3f m=1}
C {lab_pin.sym} 0 5350 0 1 {name=l169 lab=dn}
T {10 um and the bottom plates of CAN and CAP} -60 5405 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 5360 0 0 {name=Cw10 gnd=vss value=3f m=1}
C {lab_pin.sym} 560 5350 0 1 {name=l170 lab=vbp}
T {20 um to both chains} 500 5405 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 5360 0 0 {name=Cw11 gnd=vss value=1f m=1}
C {lab_pin.sym} 1120 5350 0 1 {name=l171 lab=g1np}
T {5 um} 1060 5405 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 5360 0 0 {name=Cw12 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 5350 0 1 {name=l172 lab=g1pp}
T {5 um} 1620 5405 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 5620 0 0 {name=Cw13 gnd=vss value=3f m=1}
C {lab_pin.sym} 0 5610 0 1 {name=l173 lab=x1p}
T {15 um to stage B} -60 5665 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 5620 0 0 {name=Cw14 gnd=vss value=1f m=1}
C {lab_pin.sym} 560 5610 0 1 {name=l174 lab=g2pp}
T {5 um} 500 5665 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 5620 0 0 {name=Cw15 gnd=vss value=5f m=1}
C {lab_pin.sym} 1120 5610 0 1 {name=l175 lab=x2p}
T {15 um and the CC bottom plate} 1060 5665 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 5620 0 0 {name=Cw16 gnd=vss value=2f m=1}
C {lab_pin.sym} 1680 5610 0 1 {name=l176 lab=g3p}
T {10 um} 1620 5665 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 5880 0 0 {name=Cw17 gnd=vss value=8f m=1}
C {lab_pin.sym} 0 5870 0 1 {name=l177 lab=x3p}
T {20 um and the CD bottom plate} -60 5925 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 5880 0 0 {name=Cw18 gnd=vss value=2f m=1}
C {lab_pin.sym} 560 5870 0 1 {name=l178 lab=g4p}
T {10 um} 500 5925 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 5880 0 0 {name=Cw19 gnd=vss value=5f m=1}
C {lab_pin.sym} 1120 5870 0 1 {name=l179 lab=x4p}
T {25 um along the driver} 1060 5925 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 5880 0 0 {name=Cw20 gnd=vss value=3f m=1}
C {lab_pin.sym} 1680 5870 0 1 {name=l180 lab=outp}
T {20 um in the cell, the 150 fF load holds the rest} 1620 5925 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 6140 0 0 {name=Cw21 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 6130 0 1 {name=l181 lab=g1nn}
T {5 um} -60 6185 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 6140 0 0 {name=Cw22 gnd=vss value=1f m=1}
C {lab_pin.sym} 560 6130 0 1 {name=l182 lab=g1pn}
T {5 um} 500 6185 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 6140 0 0 {name=Cw23 gnd=vss value=3f m=1}
C {lab_pin.sym} 1120 6130 0 1 {name=l183 lab=x1n}
T {15 um to stage B} 1060 6185 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 6140 0 0 {name=Cw24 gnd=vss value=1f m=1}
C {lab_pin.sym} 1680 6130 0 1 {name=l184 lab=g2pn}
T {5 um} 1620 6185 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 6400 0 0 {name=Cw25 gnd=vss value=5f m=1}
C {lab_pin.sym} 0 6390 0 1 {name=l185 lab=x2n}
T {15 um and the CC bottom plate} -60 6445 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 6400 0 0 {name=Cw26 gnd=vss value=2f m=1}
C {lab_pin.sym} 560 6390 0 1 {name=l186 lab=g3n}
T {10 um} 500 6445 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 6400 0 0 {name=Cw27 gnd=vss value=8f m=1}
C {lab_pin.sym} 1120 6390 0 1 {name=l187 lab=x3n}
T {20 um and the CD bottom plate} 1060 6445 0 0 0.2 0.2 {}
C {parax_cap.sym} 1680 6400 0 0 {name=Cw28 gnd=vss value=2f m=1}
C {lab_pin.sym} 1680 6390 0 1 {name=l188 lab=g4n}
T {10 um} 1620 6445 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 6660 0 0 {name=Cw29 gnd=vss value=5f m=1}
C {lab_pin.sym} 0 6650 0 1 {name=l189 lab=x4n}
T {25 um along the driver} -60 6705 0 0 0.2 0.2 {}
C {parax_cap.sym} 560 6660 0 0 {name=Cw30 gnd=vss value=3f m=1}
C {lab_pin.sym} 560 6650 0 1 {name=l190 lab=outn}
T {20 um in the cell, the 150 fF load holds the rest} 500 6705 0 0 0.2 0.2 {}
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
