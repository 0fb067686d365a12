Kisqua logic bench: kisqua_ctrl in d_cosim around the phase-domain oscillator and the loop models

* The case parameters (tstop, vtune0, f_shift, qerr_raw, centre, gain, t_open, v_hold, ref_start,
* ref_pulses) and the register writes in registers.txt are placed in the run folder by kisqua.logic_bench.
.include case.inc
.include $ROOT/model/pfd.spice
.include $ROOT/model/cp.spice
.include $ROOT/model/lf.spice
.include $ROOT/model/qmon.spice
.include $ROOT/model/qvco_typ.spice

* SUPPLY AND RESET
* rst_n starts high and falls at 2 ns. Icarus applies an asynchronous reset only on an edge, and the
* fb domain has no clock edge until the divider is released, long after the reset.
Vsup vdd 0 {vdd}
Vrst rst_n 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})

* REFERENCE
* The logic and qmon take a 250 MHz sine squared to edges of about 300 ps, which sets no breakpoints.
* The detector needs the edges resolved to a fraction of a ps, so it takes a pulse source with 30 ps
* edges, whose breakpoints cost a dozen time points each. That source runs only from ref_start for
* ref_pulses cycles, which the bench sets to cover the release of cal_hold up to the cut. All edges
* rise at 2 ns + k x 4 ns through 100 ohm.
Vphase phase 0 SIN(0 1 250meg 2n)
Bref refsrc 0 V = {vdd}*0.5*(1 + tanh(5*v(phase)))
Rref refsrc ref 100
Vref_pulse refpulse 0 PULSE(0 {vdd} {ref_start} 30p 30p {2n - 30p} 4n {ref_pulses})

* DETECTOR GATE
* The detector's inputs are held low while the divider is in reset, while cal_hold parks the pump
* and once the bench has opened the loop, because its edges cost most of the run time and its
* output reaches vtune in none of these.
Bgate gate 0 V = (0.5 - 0.5*tanh((v(cal_hold) - {vdd/2})/0.05))
+ *(0.5 + 0.5*tanh((v(div_rst_n) - {vdd/2})/0.05))*(1 - v(cut))
Bref_det refdet 0 V = v(refpulse)*v(gate)
Rref_det refdet ref_det 100

* LOGIC
* Icarus takes the ports in declaration order, inputs first, and every bus MSB first.
aint [ref rst_n cmp_out] [d_ref d_rst d_cmp] logic_in
afb [fb] [d_fb] logic_fb
aregs [d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wr] logic_regs
actrl [d_ref d_rst d_fb d_cmp d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wr]
+ [d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_en d_b4 d_b3 d_b2 d_b1 d_b0
+ d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_hold d_divrst d_monen d_chop d_cal
+ d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_lock d_fail] logic
aout [d_b4 d_b3 d_b2 d_b1 d_b0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_hold d_divrst d_monen d_chop d_cal
+ d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 cal_hold div_rst_n mon_en chop cal
+ dac6 dac5 dac4 dac3 dac2 dac1 dac0] logic_out
.model logic d_cosim simulation="ivlng" sim_args=["kisqua_ctrl"]
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_fb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model logic_regs d_source(input_file="registers.txt")
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* ANALOG BLOCKS
* vref, the pump's bias current and vclk come from sources, since the logic never switches them.
Vvref vrefsrc 0 0.6
Rvref vrefsrc vref 100
Ibias 0 ib_cp 50u
Vclk vclk 0 1.0
Nqvco vtune band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 div_rst_n fbo qerr
+ vclk vdd 0 qvco_typ f_shift={f_shift} qerr_raw={qerr_raw}
Rfb fbo fb 100
Bfb_det fbdet 0 V = v(fbo)*v(gate)
Rfb_det fbdet fb_det 100
Xpfd ref_det fb_det up upb dn dnb vclk 0 pfd_model
Xcp dn dnb up upb pump cal_hold vref ib_cp vdd 0 cp_model
Xlf vtune 0 lf_model c2=0.55p
Xqmon qerr dac6 dac5 dac4 dac3 dac2 dac1 dac0 chop cal mon_en ref cmp_out vdd 0 qmon_model
+ centre={centre} gain={gain} supply={vdd}

* PUMP CUT
* At t_open the bench opens the loop and holds vtune at v_hold through 1 kohm.
Vcut cut 0 PWL(0 0 {t_open} 0 {t_open + 1n} 1)
Vhold hold 0 {v_hold}
Spump pump vtune cut 0 bench_opens
Cpump pump 0 10f
Shold hold vtune cut 0 bench_closes
.model bench_opens sw(vt=0.5 vh=0.1 ron=1e12 roff=1)
.model bench_closes sw(vt=0.5 vh=0.1 ron=1k roff=1e12)

.ic v(vtune)={vtune0} v(xlf.mid)={vtune0}
.options method=trap
.save v(vtune)
.csparam tstop={tstop}

.control
pre_osdi $ROOT/build/qvco.osdi
set num_threads=1
tran 10p $&tstop 0 1n
let last = time[length(time) - 1]
echo end_time $&last
rusage totcputime
eprvcd d_ref d_fb d_rst d_lock d_fail d_hold d_divrst d_monen d_chop d_cal d_en
+ d_b4 d_b3 d_b2 d_b1 d_b0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_cmp
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 xpfd.dref xpfd.dfb > logic.vcd
.endc

.end
