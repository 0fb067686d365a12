* Kisqua macro

.subckt kisqua ref i_p i_n q_p q_n fb
+ band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ cal_hold div_rst_n en mon_en chop cal dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_out vdd vss

* BIAS AND CLOCK RAIL
xbias en ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy ib_cp ib_mon vbvar vbcm vref vdd vss bias
xvreg en vref vclk vdd vss vreg

* OSCILLATOR
xqvco p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 ib_feed vdd vss qvco

* BUFFERS
* Both buffers see the same load: the I tap feeds the divider, the Q tap a dummy of equal capacitance.
xbufi p1i n1i i_p i_n tapip tapin ib_bufi vbcm vdd vss clkbuf
xbufq p1q n1q q_p q_n tapqp tapqn ib_bufq vbcm vdd vss clkbuf

* FEEDBACK DIVIDER
xdiv1 tapip tapin d3p d3n ib_div1 vdd vss div2_cml
xdiv2 d3p d3n d15p d15n ib_div2 vdd vss div2_cml
* The Q tap's dummy is the divider's input capacitance in MIM. The taps hang off the drivers
* through 30 fF, so the pair moves the Q phases by under 0.06 ps against a running divider.
xcdummyp tapqp vss cap_cmim w=4.8u l=4.8u m=1
xcdummyn tapqn vss cap_cmim w=4.8u l=4.8u m=1
xdiv6 d15p d15n fb div_rst_n vclk vss div6_tspc

* DETECTOR, PUMP AND FILTER
* The oscillator's gain is negative, so a leading reference (up) must pull vtune down: the
* detector's up drives the pump's sink and its dn the source.
xpfd ref fb up upb dn dnb vclk vss pfd
xcp dn dnb up upb vtune cal_hold vref ib_cp vdd vss cp
xlf vtune vss lf

* MONITOR
xmon i_p q_p i_n q_n dac6 dac5 dac4 dac3 dac2 dac1 dac0 chop cal mon_en ref ib_mon cmp_out vdd vss qmon

* WIRE LOADS
* Estimates for the routes between blocks, at 0.15 fF/um.
cw_tapi_p tapip vss 15f
cw_tapi_n tapin vss 15f
cw_tapq_p tapqp vss 15f
cw_tapq_n tapqn vss 15f
cw_d3p d3p vss 5f
cw_d3n d3n vss 5f
cw_d15p d15p vss 8f
cw_d15n d15n vss 8f
cw_fb fb vss 15f
cw_ref ref vss 30f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vtune vtune vss 10f
cw_vclk vclk vss 100f
.ends kisqua
