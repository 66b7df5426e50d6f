mirror compliance at low supply and cold

* The mirror, fed by the V-to-I converter and the string at code 28, with
* both capacitors and both comparators, and ramp A swept over its range.
* A second copy, rebuilt from the mirror's cells with output A opened at its
* cascode gate, gives the loop's dc gain.
vsupply vdd 0 {vdd}

* filtered reference, as on the IP
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u b=0
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u

* enable held high through the kit cells
ven en_source 0 {vdd}
ren en_source en 1k
xeni eni en vdd 0 sg13g2_buf_1
xenib enib en vdd 0 sg13g2_inv_1

* ramp A charging and swept, ramp B in reset; switch lines through 1 kOhm
vhigh high 0 {vdd}
vlow low 0 0
rchg high chg 1k
rrst low rst 1k
rselect high select 1k
rdeselect low deselect 1k
vramp rampa 0 0

* V-to-I converter and string at code 28 (C3 and F4)
xamp vdd 0 vrefa sense force iin fg pb enib vtoi_amp
xstring force sense 0 deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
rw_iin iin pb 5

xmir vdd 0 pb outa outb eni enib mirror
xcapa vdd 0 outa rampa chg rst tcap
xcapb vdd 0 outb rampb rst chg tcap
xcompa vdd 0 rampa vrefc pb enib set comp
xcompb vdd 0 rampb vrefc pb enib rstout comp
xsetload set_load set vdd 0 sg13g2_inv_1
xrstload rst_load rstout vdd 0 sg13g2_inv_1

* copy rebuilt from the mirror's cells with output A opened at its cascode
* gate, ramp A held at 0.2 V
xamp2 vdd 0 vrefa sense2 force2 iin2 fg2 pb2 enib vtoi_amp
xstring2 force2 sense2 0 deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
rw_iin2 iin2 pb2 5
xbias2 vdd 0 pb2 vbg2 eni enib mirror_bias
xref2 vdd 0 pb2 vbg2 eni pb2 gref2 gref2 mirror_side
xouta2 vdd 0 pb2 vbg2 eni outa2 gout gin mirror_side
xoutb2 vdd 0 pb2 vbg2 eni outb2 gb2 gb2 mirror_side
xpbup2 pb2 eni vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_pb2 pb2 0 20f
vinj gin gout dc 0 ac 1
iinj 0 gin dc 0 ac 0
xcapa2 vdd 0 outa2 rampa2 chg rst tcap
xcapb2 vdd 0 outb2 rampb2 rst chg tcap
vhold rampa2 0 0.2

.nodeset v(fg)=0.7 v(pb)=0.7 v(fg2)=0.7 v(pb2)=0.7

* the sweep's first point is the operating point, which at the deck's reltol
* left the ramp current 0.19 % off at tt, -40 C
.options reltol=1e-5

.control
save i(vramp) v(vdd) v(xmir.xref.x) v(xmir.xouta.x) v(xmir.ga) v(xmir.gb) v(xmir.gref)
+ v(xmir.xouta.tail) v(xmir.xoutb.tail) v(xmir.xref.tail) @n.xmir.xref.xcasc.nsg13_lv_pmos[ids]
+ v(gout) v(gin) i(vinj)
dc vramp 0 0.4 0.01

* the reference cascode carries exactly the string's current
let ratio_error = (i(vramp) / @n.xmir.xref.xcasc.nsg13_lv_pmos[ids] - 1) * 100
let vsd_diff = (v(xmir.xref.x) - v(xmir.xouta.x)) * 1e3
let gate_low = min(v(xmir.ga), min(v(xmir.gb), v(xmir.gref)))
let sink_low = min(v(xmir.ga) - v(xmir.xouta.tail), min(v(xmir.gb) - v(xmir.xoutb.tail), v(xmir.gref) - v(xmir.xref.tail)))
meas dc err_max max ratio_error
meas dc err_min min ratio_error
meas dc diff_max max vsd_diff
meas dc diff_min min vsd_diff
meas dc gate_min min gate_low
meas dc sink_min min sink_low
meas dc vx_ref find v(xmir.xref.x) at=0.2
let ratio_err_pct = max(abs(err_max), abs(err_min))
let ratio_span_pct = err_max - err_min
let vsd_diff_mv = diff_max
if abs(diff_min) > abs(diff_max)
  let vsd_diff_mv = diff_min
end
let vsd_m1_v = v(vdd)[0] - vx_ref
let cascode_gate_v = gate_min
let sink_vds_v = sink_min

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
