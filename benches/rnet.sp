rnet: string weights against 13:15:26

* Every string is driven from the regulated high level into X held at mid
* rail, as a driver sees it half the time, so the unit voltage coefficient
* acts as in operation.
VP1 p1 0 dc 0.88
VP2 p2 0 dc 0.88
VP3 p3 0 dc 0.88
VP4 p4 0 dc 0.88
VP5 p5 0 dc 0.88
VX x 0 dc 0.44

XDUT 0 p1 p2 p3 p4 p5 x rnet

.control
op

* string conductances
let g1 = -i(vp1)/(v(p1) - v(x))
let g2 = -i(vp2)/(v(p2) - v(x))
let g3 = -i(vp3)/(v(p3) - v(x))
let g4 = -i(vp4)/(v(p4) - v(x))
let g5 = -i(vp5)/(v(p5) - v(x))

* ratio to the 13-unit string against 13/26 and 13/15, in percent
let errors = vector(4)
let errors[0] = 100*abs(g1/g3*26/13 - 1)
let errors[1] = 100*abs(g2/g3*15/13 - 1)
let errors[2] = 100*abs(g4/g3*15/13 - 1)
let errors[3] = 100*abs(g5/g3*26/13 - 1)
let worst = vecmax(errors)

* a dead network must not pass as a perfect one
if g3 > 1e-6
  echo "weight_error_pct = $&worst"
end
rusage all
.endc
.end
