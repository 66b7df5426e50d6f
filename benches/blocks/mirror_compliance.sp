mirror compliance at low supply and cold

vsupply vdd 0 {vdd}
veni eni 0 {vdd}
venib enib 0 0

* the V-to-I follower is replaced by an ideal 20 uA sink, its value at code 28
iref iin 0 20u
xmir vdd 0 iin outa outb eni enib mirror

* ramp A charging and swept over its range, ramp B in reset
xcapa vdd 0 outa rampa vdd 0 tcap
xcapb vdd 0 outb rampb 0 vdd tcap
vramp rampa 0 0

* copy rebuilt from the mirror's cells with output A opened at its cascode
* gate, for the loop's dc gain
iref2 pb2 0 20u
xbias2 vdd 0 pb2 nb2 enib mirror_bias
xref2 vdd 0 pb2 nb2 eni pb2 gref2 gref2 mirror_side
xouta2 vdd 0 pb2 nb2 eni outa2 gout gin mirror_side
xoutb2 vdd 0 pb2 nb2 eni outb2 gb2 gb2 mirror_side
xpbup2 pb2 eni vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_pb2 pb2 0 10f
cw_outa2 outa2 0 5f
cw_outb2 outb2 0 5f
vinj gin gout dc 0 ac 1
iinj 0 gin dc 0 ac 0
xcapa2 vdd 0 outa2 rampa2 vdd 0 tcap
xcapb2 vdd 0 outb2 rampb2 0 vdd tcap
vhold rampa2 0 0.2

.control
save i(vramp) v(vdd) v(xmir.xref.x) v(xmir.xouta.x) v(xmir.ga) v(xmir.gb) v(xmir.gref)
+ v(xmir.xouta.tail) v(xmir.xref.tail) v(gout) v(gin) i(vinj)
dc vramp 0 0.4 0.01
let ratio_error = (i(vramp) / 20u - 1) * 100
let vsd_diff = (v(xmir.xref.x) - v(xmir.xouta.x)) * 1e3
let gate_low = v(xmir.ga)
let sink_low = v(xmir.ga) - v(xmir.xouta.tail)
meas dc err_max max ratio_error
meas dc err_min min ratio_error
meas dc diff_max max vsd_diff
meas dc diff_min min vsd_diff
meas dc gate_min min gate_low
meas dc sink_min min sink_low
meas dc tail_ref find v(xmir.xref.tail) at=0.2
meas dc vx_ref find v(xmir.xref.x) at=0.2
meas dc gref_v find v(xmir.gref) at=0.2
meas dc gb_v find v(xmir.gb) at=0.2
let ratio_err_pct = max(abs(err_max), abs(err_min))
let ratio_span_pct = err_max - err_min
let vsd_diff_mv = diff_max
if abs(diff_min) > abs(diff_max)
  let vsd_diff_mv = diff_min
end
let vsd_m1_v = v(vdd)[0] - vx_ref
let cascode_gate_v = min(gate_min, min(gref_v, gb_v))
let sink_vds_v = min(sink_min, gref_v - tail_ref)

echo "cascode_gate_v = $&cascode_gate_v"
echo "sink_vds_v = $&sink_vds_v"
echo "vsd_m1_v = $&vsd_m1_v"
echo "vsd_diff_mv = $&vsd_diff_mv"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_span_pct = $&ratio_span_pct"

* loop gain at 1 Hz by double injection
ac lin 1 1 1
let tv = -v(gout) / v(gin)
set voltplot = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac lin 1 1 1
let ti = i(vinj) / (1 - i(vinj))
let tv = {$voltplot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let dc_gain_db = mean(loop_db)

echo "dc_gain_db = $&dc_gain_db"
.endc
.end
