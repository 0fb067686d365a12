Kisqua div6_tspc: return to the Johnson cycle from every start state
.param fin=1.5e9 vclk=1.0
.param s1=0 s2=0 s3=0
.param vb1=0.58 va1=0.38 vb2=0 vb3=1 vck=0 vip0=0.95 vin0=1.2
.csparam fin={fin}

* SUPPLIES
vlog vlog 0 {vdd}
vclk vclk 0 {vclk}

* 1.5 GHZ CML INPUT, 0.25 V square waves with 50 ps edges through the 1 k load of the second divider
* inn starts high, so the counter clock starts low and first rises half a period later
vip sip 0 pulse({vdd-0.25} {vdd} {0.5/fin-25p} 50p 50p {0.5/fin-50p} {1/fin})
vin sin 0 pulse({vdd} {vdd-0.25} {0.5/fin-25p} 50p 50p {0.5/fin-50p} {1/fin})
rip sip inp 1k
rin sin inn 1k
cwp inp 0 8f
cwn inn 0 8f

xd6 inp inn fb rst_n vclk 0 div6_tspc
xpfd pq pqn fb vclk vclk vclk 0 sg13g2_dfrbp_1
cfbw fb 0 30f

* rst_n high from the start, through a kit buffer on vdd
xrs rst_n vlog vlog 0 sg13g2_buf_1

* START STATE: the ring outputs (the second bit is held as its complement q2b), the input stage of each
* flop as it is with clk low, the precharged nodes, and the input path with clk low
.ic v(xd6.q1)={s1*vclk} v(xd6.q2b)={(1-s2)*vclk} v(fb)={s3*vclk}
+ v(xd6.f1_n1)={(1-s3)*vclk} v(xd6.f2_n1)={(1-s1)*vclk} v(xd6.f3_n1)={s2*vclk}
+ v(xd6.f1_n2)={vclk} v(xd6.f2_n2)={vclk} v(xd6.f3_n2)={vclk}
+ v(xd6.b1)={vb1} v(xd6.a1)={va1} v(xd6.b2)={vb2} v(xd6.b3)={vb3} v(xd6.clk)={vck}
+ v(inp)={vip0} v(inn)={vin0}

.control
set num_threads=1
option method=trap
let tstep = 1/fin/200
let mid = 0.5

* RUNNING POINT of the input path, taken just before an input edge after 8 cycles, so each start state
* begins with the coupling capacitors at their running charge
let tsample = 8.5 / fin - 30p
let tlead = tsample + 50p
tran $&tstep $&tlead 0 $&tstep
meas tran vx1 find v(xd6.b1) at=$&tsample > /dev/null
meas tran vx2 find v(xd6.a1) at=$&tsample > /dev/null
meas tran vx3 find v(xd6.b2) at=$&tsample > /dev/null
meas tran vx4 find v(xd6.b3) at=$&tsample > /dev/null
meas tran vx5 find v(xd6.clk) at=$&tsample > /dev/null
meas tran vx6 find v(inp) at=$&tsample > /dev/null
meas tran vx7 find v(inn) at=$&tsample > /dev/null
alterparam vb1 = $&vx1
alterparam va1 = $&vx2
alterparam vb2 = $&vx3
alterparam vb3 = $&vx4
alterparam vck = $&vx5
alterparam vip0 = $&vx6
alterparam vin0 = $&vx7

* Johnson order 000 100 110 111 011 001, states read as the three bits; 010 and 101 are illegal
set worst = 0
foreach s 0 1 2 3 4 5 6 7
  let b1 = floor($s / 4)
  let b2 = floor($s / 2) - 2 * b1
  let b3 = $s - 4 * b1 - 2 * b2
  alterparam s1 = $&b1
  alterparam s2 = $&b2
  alterparam s3 = $&b3
  set name = "$&b1$&b2$&b3"
  reset
  let tcor = 12 / fin
  tran $&tstep $&tcor 0 $&tstep

* state just before each of the first nine rising clock edges
  let seen = vector(9) * 0 + 9
  let n = length(time)
  let ckup = ((v(xd6.clk)[1,n-1] gt mid) - (v(xd6.clk)[0,n-2] gt mid)) gt 0.5
  if mean(ckup) * length(ckup) > 8.5
    let k = 1
    while k < 10
      meas tran tck when v(xd6.clk)=$&mid rise=$&k > /dev/null
      let tpre = tck - 20p
      meas tran v1 find v(xd6.q1) at=$&tpre > /dev/null
      meas tran v2 find v(xd6.q2b) at=$&tpre > /dev/null
      meas tran v3 find v(fb) at=$&tpre > /dev/null
      let seen[k-1] = 4 * (v1 gt mid) + 2 * (v2 lt mid) + (v3 gt mid)
      let k = k + 1
    end
  end

* cycles to the first legal state, which must then step through six states in Johnson order
  let first_legal = -1
  let k = 0
  while k < 9
    if first_legal < 0
      if (seen[k] ne 2) * (seen[k] ne 5) * (seen[k] ne 9)
        let first_legal = k
      end
    end
    let k = k + 1
  end
  let good = (seen[0] eq $s) * (first_legal ge 0) * (first_legal le 2)
  if good
    let k = first_legal
    while k < first_legal + 6
      let a = seen[k]
      let nxt = floor(a / 2) + 4 * (1 - (a - 2 * floor(a / 2)))
      if seen[k+1] ne nxt
        let good = 0
      end
      let k = k + 1
    end
  end
  let cycles = first_legal
  if good eq 0
    let cycles = 99
  end
  if cycles > $worst
    set worst = "$&cycles"
  end
  echo "correction_cycles_from_$name = $&cycles"
end
echo "correction_cycles_worst = $worst"
.endc
.end
