.subckt pfd_model ref fb up upb dn dnb vclk vss
+ params: tcq=60p treset=150p tedge=30p rout=100 cin=5f isup=0.1m

* Both inputs switch at half of vclk. tcq, treset and tedge replace the 1 ns that XSPICE assumes.

* LOADS AND SUPPLY
Cref ref vss {cin}
Cfb fb vss {cin}
Bsup vclk vss I = {isup}

* INPUT BRIDGES
* A bridge sees its input only at analog time points, so it can switch up to one step late. Each input
* is first squared up onto 1 pF with a 1 ps time constant, which makes the step control cut the time
* step at every edge and keeps the bridge within a fraction of a ps.
Bsref sref vss V = tanh((v(ref,vss)/max(v(vclk,vss), 0.1) - 0.5)/0.01)
Bsfb sfb vss V = tanh((v(fb,vss)/max(v(vclk,vss), 0.1) - 0.5)/0.01)
Rsref sref nref 1
Rsfb sfb nfb 1
Cnref nref vss 1p
Cnfb nfb vss 1p
aref [nref] [dref] pfd_in
afb [nfb] [dfb] pfd_in
.model pfd_in adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* FLIP-FLOPS AND RESET
ahigh high pfd_high
aup high dref NULL reset dup dupb pfd_flop
adn high dfb NULL reset ddn ddnb pfd_flop
aand [dup ddn] reset pfd_and
.model pfd_high d_pullup(load=0)
.model pfd_flop d_dff(clk_delay={tcq} reset_delay={tcq} rise_delay=1p fall_delay=1p ic=0)
.model pfd_and d_and(rise_delay={treset} fall_delay=1p)

* OUTPUTS ON VCLK
aout [dup dupb ddn ddnb] [nu nub nd ndb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})
Bup ou vss V = v(vclk,vss)*v(nu)
Bupb oub vss V = v(vclk,vss)*v(nub)
Bdn od vss V = v(vclk,vss)*v(nd)
Bdnb odb vss V = v(vclk,vss)*v(ndb)
Rup ou up {rout}
Rupb oub upb {rout}
Rdn od dn {rout}
Rdnb odb dnb {rout}
.ends
