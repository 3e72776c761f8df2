model rnet: string conductances at DC and their response at the harmonics
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VP1 p1 0 dc {vreg} ac 0
VP2 p2 0 dc {vreg} ac 0
VP3 p3 0 dc {vreg} ac 0
VP4 p4 0 dc {vreg} ac 0
VP5 p5 0 dc {vreg} ac 0
VX x 0 dc {vx} ac 0
Xnet 0 p1 p2 p3 p4 p5 x rnet

* VREG of the ldo run, and X at the lowpass's DC level from the amp run
.param vreg = $LEVEL_VREG
.param vx = $LEVEL_VX

.control
* high state, every string from VREG into X
op
print i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) v(p1) v(x) > high.txt

* short-circuit current at X from each port, then X's own admittance
alter vp1 acmag = 1
ac dec 40 1e3 1e8
wrdata transfer1.txt i(vx)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 40 1e3 1e8
wrdata transfer2.txt i(vx)
alter vp2 acmag = 0
alter vp3 acmag = 1
ac dec 40 1e3 1e8
wrdata transfer3.txt i(vx)
alter vp3 acmag = 0
alter vp4 acmag = 1
ac dec 40 1e3 1e8
wrdata transfer4.txt i(vx)
alter vp4 acmag = 0
alter vp5 acmag = 1
ac dec 40 1e3 1e8
wrdata transfer5.txt i(vx)
alter vp5 acmag = 0
alter vx acmag = 1
ac dec 40 1e3 1e8
wrdata node.txt i(vx)
alter vx acmag = 0

* low state, every string from VSS
foreach k 1 2 3 4 5
  alter vp$k dc = 0
end
op
print i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) v(p1) v(x) > low.txt
.endc
.end
