model counter: phase edges of johnson6 and the drivers into the network
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/johnson6.spice
.include $ROOT/spice/wires.spice

* Supply, reference, bench clock, reset, bias, ldo, counter and drivers are
* the lines of the hc bench, copied by the command, so both see the same edges.
* The command adds a breakpoint marker of its own for the ends of the clock's
* edges.
.include hc_source.spice

* hc feeds IB_AMP to the lowpass's amplifier, here a diode of the same unit
Xampload ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* The network hangs from the drivers through ammeters into X, which is held
* at the lowpass's DC level from the amp run so that the strings draw their
* operating current.
VM1 p1 n1 0
VM2 p2 n2 0
VM3 p3 n3 0
VM4 p4 n4 0
VM5 p5 n5 0
Xnet 0 n1 n2 n3 n4 n5 x rnet
VX x 0 dc $LEVEL_VX

.save v(q1) v(q2) v(q3) v(q4) v(q5) v(p1) v(p2) v(p3) v(p4) v(p5) v(vreg) v(vdd)
+ i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
.option klu

.control
* The marker and the clock hold the step fine through every edge, so the cap
* only sets it between edges. With 10 ns there and the command's marker, the
* timing errors move by up to 0.6 ps and the model's THD and SFDR by less
* than a reltol of 1e-5 moves them.
tran 1n 4.1u 0 10n
rusage all
wrdata edges.txt v(q1) v(q2) v(q3) v(q4) v(q5) v(p1) v(p2) v(p3) v(p4) v(p5)
+ v(vreg) v(vdd) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
.endc
.end
