rstring resistance against temperature, and the poly resistors' TC and thermal noise

vdd vdd 0 {vdd}
vlow low 0 0
rlow low lo 1k

* code 0
i0 0 force0 20u
xs0 force0 sense0 0 hi0 lo lo lo lo lo lo lo hi0 lo lo lo lo lo lo lo rstring
rc0 vdd hi0 1k

* code 28
i28 0 force28 20u
xs28 force28 sense28 0 lo lo lo hi28 lo lo lo lo lo lo lo lo hi28 lo lo lo rstring
rc28 vdd hi28 1k

* code 63
i63 0 force63 20u
xs63 force63 sense63 0 lo lo lo lo lo lo lo hi63 lo lo lo lo lo lo lo hi63 rstring
rc63 vdd hi63 1k

* lone resistors, 10 squares each, for their TC
ippd 0 nppd 10u
xppd nppd 0 0 rppd w=1u l=10u b=0
ihigh 0 nhigh 1u
xhigh nhigh 0 0 rhigh w=1u l=10u b=0

* the same two resistors without DC current, for their noise
inoiseppd 0 mppd dc 0 ac 1
xnoiseppd mppd 0 0 rppd w=1u l=10u b=0
inoisehigh 0 mhigh dc 0 ac 1
xnoisehigh mhigh 0 0 rhigh w=1u l=10u b=0

.control
save sense0 sense28 sense63 nppd nhigh

* resistance at three temperatures, kept in the const plot
set temp=-40
op
set temp=27
op
set temp=125
op
setplot const
let r0_cold = op1.sense0/20u
let r28_cold = op1.sense28/20u
let r63_cold = op1.sense63/20u
let rppd_cold = op1.nppd/10u
let rhigh_cold = op1.nhigh/1u
let r0_room = op2.sense0/20u
let r28_room = op2.sense28/20u
let r63_room = op2.sense63/20u
let rppd_room = op2.nppd/10u
let rhigh_room = op2.nhigh/1u
let r0_hot = op3.sense0/20u
let r28_hot = op3.sense28/20u
let r63_hot = op3.sense63/20u
let rppd_hot = op3.nppd/10u
let rhigh_hot = op3.nhigh/1u

* slope at 27 C from the parabola through the three points, and the end-to-end drift
let dc = -67
let dh = 98
foreach name r0 r28 r63 rppd rhigh
  let cold = {$name}_cold / {$name}_room - 1
  let hot = {$name}_hot / {$name}_room - 1
  let slope = (hot*dc*dc - cold*dh*dh) / (dc*dh*(dc - dh)) * 1e6
  let curve = (hot*dc - cold*dh) / (dc*dh*(dh - dc)) * 1e6
  let cold_pct = cold * 100
  let hot_pct = hot * 100
  let kohm = {$name}_room / 1e3
  echo "{$name}_kohm = $&kohm"
  echo "{$name}_tc_ppm = $&slope"
  echo "{$name}_tc2_ppm = $&curve"
  echo "{$name}_cold_pct = $&cold_pct"
  echo "{$name}_hot_pct = $&hot_pct"
end
let step_pct = (r63_room - r0_room) / 63 / (r0_room / 0.742) * 100
let rn_kohm = r0_room / 0.742 / 1e3
let span = r63_room / (r0_room / 0.742)
echo "rn_kohm = $&rn_kohm"
echo "step_pct = $&step_pct"
echo "r63_over_rn = $&span"

* thermal noise of each resistor against 4kTR at 27 C, no DC current
* the default sparse solver is kept because KLU breaks .noise
delete all
set temp=27
noise v(mppd) inoiseppd lin 1 1meg 1meg
let nppd_ratio = onoise_spectrum / sqrt(4 * 1.380649e-23 * 300.15 * rppd_room)
echo "rppd_noise_ratio = $&nppd_ratio"
noise v(mhigh) inoisehigh lin 1 1meg 1meg
let nhigh_ratio = onoise_spectrum / sqrt(4 * 1.380649e-23 * 300.15 * rhigh_room)
echo "rhigh_noise_ratio = $&nhigh_ratio"
.endc
.end
