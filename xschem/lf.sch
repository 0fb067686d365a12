v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p_in lab=in}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
T {FILTER} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=zero}
T {R1 12 kohm sets the stabilising zero with
C1. 1 um wide, so its own substrate
capacitance is about 6 fF, half of it on
vtune} -40 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 -200 0 0 {name=C1 model=cap_cmim w=36.45e-6 l=36.45e-6 m=25 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 420 -170 0 0 {name=l4 lab=vss}
T {C1 50 pF in 25 plates of 36.45 um (33,200
um2). Bottom plates on vss} 380 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 -200 0 0 {name=C2 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 0 {name=l5 lab=in}
C {lab_pin.sym} 840 -170 0 0 {name=l6 lab=vss}
T {C2 0.3 pF = 0.7 pF total on vtune less the
varactors seen from vtune, taken as 0.4 pF
as planned. The tank core now reports 0.35
pF while running, and the pump output, R1
and the wires add about 90 fF, which would
make C2 about 0.26 pF} 800 -155 0 0 0.15 0.15 {}
T {WIRING} 0 220 0 0 0.25 0.25 {}
C {parax_cap.sym} 0 280 0 0 {name=Cw1 gnd=vss value=8f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l7 lab=in}
T {in-cell route to R1 and C2, about 50 um at
0.15 fF/um; the route to the pump and the
tank core is counted in the macro} -40 325 0 0 0.15 0.15 {}
C {parax_cap.sym} 420 280 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 420 270 0 0 {name=l8 lab=zero}
T {R1 to C1, about 20 um} 380 325 0 0 0.15 0.15 {}
