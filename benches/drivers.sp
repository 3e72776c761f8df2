MARIS drivers: rise and fall delay match into the rppd strings

* supplies; VREG through about the regulator's output impedance and capacitor
VSUP vsup 0 pwl(0 0 0.2u {vdd})
RSUP vsup vdd 1
CBYP vdd 0 200p
VREGS vregs 0 pwl(0 0 0.2u 0.88)
RREG vregs vreg 100
CREG vreg 0 400p

* Q1..Q5 30 degrees apart at 1 MHz. The edges are the counter's fastest
* (ff_hot, 67 ps rise and 89 ps fall from 10 to 90% into this load), taken
* through about its output resistance.
.param trq = 84p
.param tfq = 111p
.param high = {500n - (trq + tfq) / 2}
VQ1 qs1 0 pulse(0 {vdd} 500n {trq} {tfq} {high} 1u)
VQ2 qs2 0 pulse(0 {vdd} 583.333n {trq} {tfq} {high} 1u)
VQ3 qs3 0 pulse(0 {vdd} 666.667n {trq} {tfq} {high} 1u)
VQ4 qs4 0 pulse(0 {vdd} 750n {trq} {tfq} {high} 1u)
VQ5 qs5 0 pulse(0 {vdd} 833.333n {trq} {tfq} {high} 1u)
RQ1 qs1 q1 1k
RQ2 qs2 q2 1k
RQ3 qs3 q3 1k
RQ4 qs4 q4 1k
RQ5 qs5 q5 1k

Xdut vdd vreg 0 q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 drivers

* strings of 4 kOhm rppd units to a mid-rail node, sensed at the far end
.subckt string13 a b vss
XR1 a n1 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR2 n1 n2 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR3 n2 n3 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR4 n3 n4 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR5 n4 n5 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR6 n5 n6 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR7 n6 n7 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR8 n7 n8 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR9 n8 n9 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR10 n9 n10 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR11 n10 n11 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR12 n11 n12 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR13 n12 b vss rppd w=1e-6 l=15.3e-6 m=1 b=0
.ends
.subckt string15 a b vss
X1 a n vss string13
XR14 n m vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR15 m b vss rppd w=1e-6 l=15.3e-6 m=1 b=0
.ends
.subckt string26 a b vss
X1 a n vss string13
X2 n b vss string13
.ends
XS1 p1 e1 0 string26
XS2 p2 e2 0 string15
XS3 p3 e3 0 string13
XS4 p4 e4 0 string15
XS5 p5 e5 0 string26
VM1 e1 x 0
VM2 e2 x 0
VM3 e3 x 0
VM4 e4 x 0
VM5 e5 x 0
VX x 0 pwl(0 0 0.2u 0.44)

.save v(vdd) v(vreg) v(x) v(q1) v(q2) v(q3) v(q4) v(q5) v(p1) v(p2) v(p3) v(p4) v(p5)
+ i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
.control
tran 10p 2.5u 0 1n
rusage all

meas tran vdd_mean avg v(vdd) from=1.4u to=2.5u
meas tran vreg_mean avg v(vreg) from=1.4u to=2.5u
let qhalf = vdd_mean / 2
let phalf = vreg_mean / 2

* second period; a failed measurement leaves -1 behind and voids the figures
let failed = 0
let mismatch_worst = 0
let ron_worst = 0
let balance_worst = 0
foreach k 1 2 3 4 5
  let shift = ($k - 1) * 83.3333e-9
  let start = 1.4e-6 + shift
  let qr = -1
  let qf = -1
  let pr = -1
  let pf = -1
  meas tran qr when v(q$k)=$&qhalf rise=1 from=$&start
  meas tran pf when v(p$k)=$&phalf fall=1 from=$&start
  meas tran qf when v(q$k)=$&qhalf fall=1 from=$&start
  meas tran pr when v(p$k)=$&phalf rise=1 from=$&start
  if qr < 0 | qf < 0 | pr < 0 | pf < 0
    let failed = 1
  end
  let mismatch = 1e12 * ((pr - qf) - (pf - qr))
  echo "delay_mismatch_ps_p$k = $&mismatch"
  if abs(mismatch) > mismatch_worst
    let mismatch_worst = abs(mismatch)
  end

  * on-resistance from the steady levels before each edge
  let drop = v(vreg) - v(p$k)
  let across = v(p$k) - v(x)
  let current = i(vm$k)
  let high_from = 1.3e-6 + shift
  let high_to = 1.48e-6 + shift
  let low_from = 1.8e-6 + shift
  let low_to = 1.98e-6 + shift
  let drop_high = -1
  let across_high = -1
  let current_high = -1
  let level_low = -1
  let current_low = 1
  meas tran drop_high avg drop from=$&high_from to=$&high_to
  meas tran across_high avg across from=$&high_from to=$&high_to
  meas tran current_high avg current from=$&high_from to=$&high_to
  meas tran level_low avg v(p$k) from=$&low_from to=$&low_to
  meas tran current_low avg current from=$&low_from to=$&low_to
  if drop_high < 0 | across_high <= 0 | current_high <= 0 | level_low < 0 | current_low >= 0
    let failed = 1
  else
    let string = across_high / current_high
    let ron_high = drop_high / current_high
    let ron_low = -level_low / current_low
    let ron = 100 * ron_high / string
    if ron_low > ron_high
      let ron = 100 * ron_low / string
    end
    let balance = 100 * abs(ron_high / ron_low - 1)
    echo "ron_high_ohm_p$k = $&ron_high"
    echo "ron_low_ohm_p$k = $&ron_low"
    if ron > ron_worst
      let ron_worst = ron
    end
    if balance > balance_worst
      let balance_worst = balance
    end
  end
end

if failed = 0
  echo "delay_mismatch_ps = $&mismatch_worst"
  echo "ron_pct = $&ron_worst"
  echo "ron_balance_pct = $&balance_worst"
end
.endc
.end
