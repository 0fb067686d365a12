.subckt qmon_model qerr dac6 dac5 dac4 dac3 dac2 dac1 dac0 chop cal en clk cmp_out vdd vss
+ params: centre=64 gain=4 cal_angle=5.625 fast=0.3n slow=1.2n supply=1.2 rout=100

* qerr is the quadrature error in degrees (1 V a degree), positive when Q lags. It takes the place of
* the four phases of the transistor cell. The trip code is centre + gain x (qerr + cal x cal_angle)
* with chop low and centre - gain x (qerr + cal x cal_angle) with chop high. centre stands for the
* comparator, ladder and load offsets, which chop does not reverse.

* OFFSET DAC
* The code settles through fast, so a change is within 0.1 % of a code step 2 ns later.
Bcode code vss V = (v(dac6,vss) > {supply/2} ? 64 : 0) + (v(dac5,vss) > {supply/2} ? 32 : 0)
+ + (v(dac4,vss) > {supply/2} ? 16 : 0) + (v(dac3,vss) > {supply/2} ? 8 : 0)
+ + (v(dac2,vss) > {supply/2} ? 4 : 0) + (v(dac1,vss) > {supply/2} ? 2 : 0)
+ + (v(dac0,vss) > {supply/2} ? 1 : 0)
Rcode code codef 1k
Ccode codef vss {fast/1k}

* DETECTOR, CAL CELL AND CHOP
* The detector, the cal current and en settle through slow (0.1 % of the signal 8 ns after a step),
* the chop through fast. Both are in codes at the comparator.
Bdet det vss V = (v(en,vss) > {supply/2} ? {gain} : 0)*(v(qerr,vss) + (v(cal,vss) > {supply/2} ? {cal_angle} : 0))
Rdet det detf 1k
Cdet detf vss {slow/1k}
Bsign sign vss V = v(chop,vss) > {supply/2} ? -1 : 1
Rsign sign signf 1k
Csign signf vss {fast/1k}
Bdiff diff vss V = v(codef,vss) - {centre} - v(signf,vss)*v(detf,vss)

* COMPARATOR
* The decision is taken on the falling clk edge and held until the next one. en low clears it.
adiff [diff] [decision] qmon_sign
aclk [clk en] [dclk den] qmon_level
ainv dclk dclkb qmon_inv
aclr den dclr qmon_inv
aflop decision dclkb NULL dclr dout NULL qmon_flop
.model qmon_sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model qmon_level adc_bridge(in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p)
.model qmon_inv d_inverter(rise_delay=1p fall_delay=1p)
.model qmon_flop d_dff(clk_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=0)

* OUTPUT
aout [dout] [out] qmon_out
.model qmon_out dac_bridge(out_low=0 out_high={supply} out_undef={supply/2} t_rise=50p t_fall=50p)
Rout out cmp_out {rout}
.ends
