.subckt div6_tspc_model inp inn fb rst_n vclk vss
+ params: tau=15p vw=0.03 td=60p rout=100 cin=5f q1=0 q2=0 q3=0 isup=0.3m

* q1 q2 q3 are the counter bits at the start. The Johnson sequence is 000 100 110 111 011 001 and fb
* follows q3. The second bit takes q1 and (q2 or not q3), which sends the lost states 010 and 101 back
* into the sequence within two cycles.

.param master1 = {1 - q3}
.param master2 = {q1*(q2 + (1 - q3) - q2*(1 - q3))}
.param master3 = {q2}

* LOADS AND SUPPLY
Cinp inp vss {cin}
Cinn inn vss {cin}
Bsup vclk vss I = {isup}

* CLOCK AND RESET
Bclk clk vss V = 0.5*(1 + tanh(v(inp,inn)/{vw}))
Brst rst vss V = 0.5*(1 - tanh((v(rst_n,vss) - 0.5*v(vclk,vss))/0.05))

* NEXT STATE
Bd1 d1 vss V = 2*(0.5*(1 - tanh(3*v(s3)))) - 1
Bd2 d2 vss V = 2*(0.5*(1 + tanh(3*v(s1))))*(1 - 0.5*(1 - tanh(3*v(s2)))*0.5*(1 + tanh(3*v(s3)))) - 1
Bd3 d3 vss V = tanh(3*v(s2))

* FLIP-FLOPS
Bm1 vss m1 I = (time <= 0) ? 1e3*({2*master1 - 1} - v(m1)) : (1p/{tau})*((1 - v(rst))*(1 - v(clk))*(v(d1) - v(m1)) + v(rst)*(-1 - v(m1)))
Bm2 vss m2 I = (time <= 0) ? 1e3*({2*master2 - 1} - v(m2)) : (1p/{tau})*((1 - v(rst))*(1 - v(clk))*(v(d2) - v(m2)) + v(rst)*(-1 - v(m2)))
Bm3 vss m3 I = (time <= 0) ? 1e3*({2*master3 - 1} - v(m3)) : (1p/{tau})*((1 - v(rst))*(1 - v(clk))*(v(d3) - v(m3)) + v(rst)*(-1 - v(m3)))
Bs1 vss s1 I = (time <= 0) ? 1e3*({2*q1 - 1} - v(s1)) : (1p/{tau})*((1 - v(rst))*v(clk)*(tanh(3*v(m1)) - v(s1)) + v(rst)*(-1 - v(s1)))
Bs2 vss s2 I = (time <= 0) ? 1e3*({2*q2 - 1} - v(s2)) : (1p/{tau})*((1 - v(rst))*v(clk)*(tanh(3*v(m2)) - v(s2)) + v(rst)*(-1 - v(s2)))
Bs3 vss s3 I = (time <= 0) ? 1e3*({2*q3 - 1} - v(s3)) : (1p/{tau})*((1 - v(rst))*v(clk)*(tanh(3*v(m3)) - v(s3)) + v(rst)*(-1 - v(s3)))
Cm1 m1 vss 1p
Cm2 m2 vss 1p
Cm3 m3 vss 1p
Cs1 s1 vss 1p
Cs2 s2 vss 1p
Cs3 s3 vss 1p

* OUTPUT
Bo o vss V = tanh(3*v(s3))
Rdly o dly 1k
Cdly dly vss {td/(1k*ln(2))}
Bfb f vss V = 0.5*v(vclk,vss)*(1 + tanh(4*v(dly)))
Rfb f fb {rout}
.ends
