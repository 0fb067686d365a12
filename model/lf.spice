.subckt lf_model in vss params: r=12k c1=50p c2=0.3p

* c2 is the filter's own share. The oscillator's varactors add about 0.4 pF, for 0.7 pF in total.

R1 in mid {r}
C1 mid vss {c1}
C2 in vss {c2}
.ends
