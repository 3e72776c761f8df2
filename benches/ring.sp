* MARIS clock generation: bias, iref, ring_dac, ring and lshift from a supply ramp

* supplies and reference
vdd vdds 0 pwl 0 0 200n {vdd}
rvdd vdds vdd 1
* bypass at the supply pin, as in the other benches
cbypass vdd 0 200p
vregring vregrs 0 pwl 0 0 200n 0.88
rregring vregrs vreg_ring 1
vregls vregls 0 pwl 0 0 200n 0.88
rregls vregls vreg_ls 1
vref vrefs 0 0.55
rref vrefs vref 1k

* bias and the other consumers of its mirrors
xbias vdd 0 ib_amp ib_ldo ib_iref bias
xampdiode ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xldodiode ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* clock path
xiref vdd 0 vref ib_iref pref iref
xdac vdd 0 pref t0 t1 t2 t3 t4 idac ring_dac
xring vreg_ring 0 idac en osc ring
xshift vdd vreg_ls 0 osc clk12 lshift
xload clk12 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1

* enable at 1 us, code 0 until 5.1 us, then codes 1, 2, 15, 16, 29, 30 and 31 for 1.1 us each
* Code 0 is held for 4 us more than the others because bias and iref settle slowest at ss_cold.
ven ens 0 pwl 0 0 1u 0 1.002u 0.88
ren ens en 1k
.param hold=1.1u
.param settle=4u
.param vt={vdd}
vt0 t0s 0 pwl 0 0 {settle+1*hold} 0 {settle+1*hold+1n} {vt} {settle+2*hold} {vt} {settle+2*hold+1n} 0 {settle+3*hold} 0 {settle+3*hold+1n} {vt} {settle+4*hold} {vt} {settle+4*hold+1n} 0 {settle+5*hold} 0 {settle+5*hold+1n} {vt} {settle+6*hold} {vt} {settle+6*hold+1n} 0 {settle+7*hold} 0 {settle+7*hold+1n} {vt}
vt1 t1s 0 pwl 0 0 {settle+2*hold} 0 {settle+2*hold+1n} {vt} {settle+4*hold} {vt} {settle+4*hold+1n} 0 {settle+6*hold} 0 {settle+6*hold+1n} {vt}
vt2 t2s 0 pwl 0 0 {settle+3*hold} 0 {settle+3*hold+1n} {vt} {settle+4*hold} {vt} {settle+4*hold+1n} 0 {settle+5*hold} 0 {settle+5*hold+1n} {vt}
vt3 t3s 0 pwl 0 0 {settle+3*hold} 0 {settle+3*hold+1n} {vt} {settle+4*hold} {vt} {settle+4*hold+1n} 0 {settle+5*hold} 0 {settle+5*hold+1n} {vt}
vt4 t4s 0 pwl 0 0 {settle+4*hold} 0 {settle+4*hold+1n} {vt}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

.control
save v(clk12) i(vregring)

* Cap the step at 2 ns, which carries the tt run past a timestep failure on vdd near 2.2 us.
tran 1n 12.8u 0 2n
rusage all

let level = 0.5 * vecmax(v(clk12))
let hold = 1.1u
let settle = 4u
let codes = vector(8)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 15
let codes[4] = 16
let codes[5] = 29
let codes[6] = 30
let codes[7] = 31
let freq = 0 * vector(8)
let good = 0 * vector(8)

* frequency over the last 0.8 us of each code
* Six cycles from the first rising edge can reach past the next code change
* below about 8.7 MHz, so the count drops to the most cycles (at least four)
* that end before it.
let index = 0
while index < 8
  let start = settle + (index + 1) * hold - 0.8u
  let stop = start + 0.8u
  let first = -1
  meas tran first when v(clk12)=$&level rise=1 td=$&start
  let cycles = 6
  while cycles > 3
    let last = -1
    let edge = cycles + 1
    meas tran last when v(clk12)=$&level rise=$&edge td=$&start
    if first > 0 and last > first and last < stop
      let freq[index] = cycles / (last - first)
      let good[index] = 1
      let cycles = 0
    end
    let cycles = cycles - 1
  end
  let index = index + 1
end

* frequencies at both ends and the middle of the range
if good[0] > 0
  let f_code0_mhz = freq[0] / 1e6
  echo f_code0_mhz = $&f_code0_mhz
end
if good[1] > 0
  let f_code1_mhz = freq[1] / 1e6
  echo f_code1_mhz = $&f_code1_mhz
end
if good[2] > 0
  let f_code2_mhz = freq[2] / 1e6
  echo f_code2_mhz = $&f_code2_mhz
end
if good[3] > 0
  let f_code15_mhz = freq[3] / 1e6
  echo f_code15_mhz = $&f_code15_mhz
end
if good[4] > 0
  let f_code16_mhz = freq[4] / 1e6
  echo f_code16_mhz = $&f_code16_mhz
end
if good[5] > 0
  let f_code29_mhz = freq[5] / 1e6
  echo f_code29_mhz = $&f_code29_mhz
end
if good[6] > 0
  let f_code30_mhz = freq[6] / 1e6
  echo f_code30_mhz = $&f_code30_mhz
end
if good[7] > 0
  let f_code31_mhz = freq[7] / 1e6
  echo f_code31_mhz = $&f_code31_mhz
end

* largest step of the adjacent pairs 0-1, 1-2, 15-16, 29-30 and 30-31
let complete = good[0] * good[1] * good[2] * good[3] * good[4] * good[5] * good[6] * good[7]
if complete > 0
  let largest = 0
  let index = 0
  while index < 7
    if codes[index + 1] - codes[index] eq 1
      let step = abs(freq[index + 1] - freq[index]) / freq[index]
      if step > largest
        let largest = step
      end
    end
    let index = index + 1
  end
  let lsb_max_pct = 100 * largest
  echo lsb_max_pct = $&lsb_max_pct
end

* duty cycle and ring supply current at code 16
let start = settle + 5 * hold - 0.8u
let first = -1
let last = -1
let falls = -1
meas tran first when v(clk12)=$&level rise=1 td=$&start
meas tran last when v(clk12)=$&level rise=7 td=$&start
if first > 0 and last > first
  meas tran falls when v(clk12)=$&level fall=6 td=$&first
  if falls > first
    let period = (last - first) / 6
    let duty_pct = 100 * (falls - first - 5 * period) / period
    echo duty_pct = $&duty_pct
  end
  let iring = 0
  meas tran iring avg i(vregring) from=$&first to=$&last
  if iring < 0
    let ireg_ua = -iring * 1e6
    echo ireg_ua = $&ireg_ua
  end
end
.endc
.end
