* MARIS clock generation: bias, iref, ldo, ring_dac, ring and lshift from a supply ramp
.include spice/wires.spice

* supply with its source resistance and bypass, and the reference
vdd vdds 0 pwl 0 0 200n {vdd}
rvdd vdds vdd 1
cbypass vdd 0 200p
vref vrefs 0 0.55
rref vrefs vref 1k

* references and the regulated rail, as in the macro
xbias vdd 0 ib_amp ib_ldo ib_iref bias
xampdiode ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xldo vdd 0 vref ib_ldo vreg ldo

* clock path, the ring's current sensed apart from the level shifter's
xiref vdd 0 vref ib_iref pref iref
xdac vdd 0 pref t0 t1 t2 t3 t4 idac ring_dac
vsense vreg vreg_ring 0
xring vreg_ring 0 idac en osc ring
xshift vdd vreg 0 osc clk12 lshift
xload clk12 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
xwires 0 ib_iref pref idac osc clock_wires

* code 0 until 5.1 us, then codes 1, 2, 15, 16, 29 and 30 for 1.1 us each and 31 to the end
* Code 0 is held for 4 us more than the others because bias and iref settle slowest
* at ss_cold. The ring is enabled only at 3.8 us, because its edges set the cost and
* bias and iref settle the same with it stopped (code 0 at ss_cold moves by 13 ppm).
* From then on the enable follows VREG, to which the macro ties it.
vgate gate 0 pwl 0 0 3.8u 0 3.802u 1
ben en 0 v = v(vreg) * v(gate)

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
save v(clk12) v(vreg) i(vsense)

* Steps may grow to 2 ns, past the 1 ns that ngspice takes from the print step. The
* frequencies are not converged in the step (code 0 at tt reads 0.1% higher at 1 ns and
* 0.29% higher at 0.25 ns), so any other limit moves every frequency figure.
* We stop once code 31 has given its six cycles after 12.0 us.
tran 1n 12.6u 0 2n
rusage all

* frequencies, step, duty and ring current: maris.blocks ring
wrdata clk12.txt v(clk12) i(vsense)
meas tran vreg_v avg v(vreg) from=5.1u to=12.6u
.endc
.end
