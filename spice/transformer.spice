* Centre-tapped coupled-resonator transformer, lumped pi model

.subckt transformer p1 n1 ct1 p2 n2 ct2 coupling=0.15 mismatch=0

* WINDINGS
* Each winding is 2.5 nH differential: two 0.893 nH halves with k = 0.4 between them.
* The series resistance gives Q = 10 at 6 GHz and 27 C, and follows copper with temperature.
.param lhalf=0.893n khalf=0.4
.param rhalf={2*3.14159265*6e9*2*lhalf*(1+khalf)/(2*10)}
.param lsec={lhalf*(1+mismatch)}
.param rsec={rhalf*(1+mismatch)}

L1a p1 x1a {lhalf}
R1a x1a ct1 rcopper r={rhalf}
L1b ct1 x1b {lhalf}
R1b x1b n1 rcopper r={rhalf}

L2a p2 x2a {lsec}
R2a x2a ct2 rcopper r={rsec}
L2b ct2 x2b {lsec}
R2b x2b n2 rcopper r={rsec}

.model rcopper R tc1=3.9e-3 tnom=27

* COUPLING
* Facing halves take the full coupling and crossed halves coupling times khalf, so the
* differential and the common-mode coupling are both equal to the coupling parameter.
K1ab L1a L1b {khalf}
K2ab L2a L2b {khalf}
K12aa L1a L2a {coupling}
K12bb L1b L2b {coupling}
K12ab L1a L2b {coupling*khalf}
K12ba L1b L2a {coupling*khalf}

* PARASITICS
* Oxide capacitance to substrate at the ends and the tap, and the overlap between the windings.
C1p p1 0 16f
C1n n1 0 16f
C1t ct1 0 8f
C2p p2 0 16f
C2n n2 0 16f
C2t ct2 0 8f
C12p p1 p2 5f
C12n n1 n2 5f

.ends transformer
