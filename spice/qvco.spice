* Coupled-resonator quadrature VCO: tank core, feed and the two transformers

.subckt qvco p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd vss

xcore p1i n1i p1q n1q p2i n2i p2q n2q vtune vbvar band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd vss qvco_core

xfeed ct1i ct1q ct2i ct2q ibias vdd vss qvco_feed

* Only transformer I carries the coil mismatch of the mismatch run.
xti p1i n1i ct1i p2i n2i ct2i transformer coupling={0.15*coupling_scale} mismatch={coil_mismatch}
xtq p1q n1q ct1q p2q n2q ct2q transformer coupling={0.15*coupling_scale} mismatch=0

.ends qvco
