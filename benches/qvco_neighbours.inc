* The QVCO's neighbours as built: bias, vreg, both clock buffers with their sampler loads, and
* the divider on each buffer's tap

.subckt qvco_neighbours p1i n1i p1q n1q ib_feed vbvar en vdd vss

* BIAS AND SUPPLY
* The currents of the second divider, the pump and the monitor are sunk straight into vss.
xbias en ib_feed ib_bufi ib_bufq ib_div1 vss ib_dummy vss vss vbvar vbcm vref vdd vss bias
xvreg en vref vclk vdd vss vreg

* CLOCK BUFFERS
xbufi p1i n1i i_p i_n tapip tapin ib_bufi vbcm vdd vss clkbuf
xbufq p1q n1q q_p q_n tapqp tapqn ib_bufq vbcm vdd vss clkbuf
xcip i_p vss cap_cmim w=10u l=10u m=1
xcin i_n vss cap_cmim w=10u l=10u m=1
xcqp q_p vss cap_cmim w=10u l=10u m=1
xcqn q_n vss cap_cmim w=10u l=10u m=1

* DIVIDER TAPS
* The 6 GHz divider on I, and its dummy on Q
xdivi tapip tapin divip divin ib_div1 vdd vss div2_cml
xdivq tapqp tapqn divqp divqn ib_dummy vdd vss div2_cml

.ends qvco_neighbours
