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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {50 uA reference diode, long L so the mirror tracks} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=pd}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {4 x MN1: 200 uA into the PMOS diode} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP0 l=0.5u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=pd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {PMOS diode, 2 units of 10u/0.5u against 42 in each source} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RG w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=pd}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=pg}
T {2 kohm: with CG and the source gates, 9 ns, so the sources are up 40 ns after power-up} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 330 0 1 {name=l16 lab=pg}
T {1.35 pF to vdd: the gate follows the supply above 20 MHz, so Vsg stays put under ripple} 1060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP1 l=0.5u w=10u ng=2 m=42 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l17 lab=ct1i}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vdd}
T {42 units: 4.2 mA into ct1i; L 0.5u for output resistance, Vds above Vdsat at 1.14 V} 1570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP2 l=0.5u w=10u ng=2 m=42 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l21 lab=ct1q}
C {lab_pin.sym} 1480 300 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1520 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 300 0 1 {name=l24 lab=vdd}
T {same as MP1, into ct1q} 1570 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RCI w=0.5u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l25 lab=ct2i}
C {lab_pin.sym} 2100 30 0 1 {name=l26 lab=ct1q}
T {centre-tap resistor, 0.9 kohm: damps the secondary common mode and carries no DC} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RCQ w=0.5u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 1 {name=l27 lab=ct2q}
C {lab_pin.sym} 2100 330 0 1 {name=l28 lab=ct1i}
T {same as RCI} 2160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=CDI model=cap_cmim w=30u l=30u m=3 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l29 lab=ct1i}
C {lab_pin.sym} 2700 30 0 1 {name=l30 lab=vss}
T {tap decoupling, about 4 pF} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 300 0 0 {name=CDQ model=cap_cmim w=30u l=30u m=3 spiceprefix=X}
C {lab_pin.sym} 2700 270 0 1 {name=l31 lab=ct1q}
C {lab_pin.sym} 2700 330 0 1 {name=l32 lab=vss}
T {same as CDI} 2760 280 0 0 0.2 0.2 {}
C {parax_cap.sym} 3300 0 0 0 {name=Cw1 gnd=vss value=5f m=1}
C {lab_pin.sym} 3300 -10 0 1 {name=l33 lab=ct1i}
T {30 um to the primary tap} 3350 -20 0 0 0.2 0.2 {}
C {parax_cap.sym} 3300 300 0 0 {name=Cw2 gnd=vss value=5f m=1}
C {lab_pin.sym} 3300 290 0 1 {name=l34 lab=ct1q}
T {30 um to the primary tap} 3350 280 0 0 0.2 0.2 {}
C {parax_cap.sym} 3600 0 0 0 {name=Cw3 gnd=vss value=15f m=1}
C {lab_pin.sym} 3600 -10 0 1 {name=l35 lab=ct2i}
T {100 um across to the secondary tap} 3650 -20 0 0 0.2 0.2 {}
C {parax_cap.sym} 3600 300 0 0 {name=Cw4 gnd=vss value=15f m=1}
C {lab_pin.sym} 3600 290 0 1 {name=l36 lab=ct2q}
T {100 um across to the secondary tap} 3650 280 0 0 0.2 0.2 {}
