.subckt fb_delay in out vss params: td=0.5n z0=50

* The divider chain's delay from the tank to fb, for the phase-domain oscillator, whose fb has none.
* A lossless line driven through its own impedance, so the far end's reflection is absorbed at the
* source and out carries in after td. The load on out sees z0 behind the line.
rsrc in line {z0}
tline line vss out vss z0={z0} td={td}
.ends fb_delay
