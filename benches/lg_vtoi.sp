V-to-I loop gain, op-amp, follower and string at code 28
.include ip/mirror.spice

vsupply vdd 0 {vdd}

* filtered reference, as on the IP
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvref vref vrefa 0 rhigh w=0.5u l=7.3u
xcvref vrefa 0 cap_cmim w=36.5u l=36.5u

* enable held high through the kit cells
ven en_source 0 {vdd}
ren en_source en 1k
xeni eni en vdd 0 sg13g2_buf_1
xenib enib en vdd 0 sg13g2_inv_1

* mirror with its outputs into resistors near the mean ramp level
xmirror vdd 0 pb outa outb eni enib mirror
rw_iin iin pb 5
xrouta outa 0 0 rppd w=1u l=38u b=0
xroutb outb 0 0 rppd w=1u l=38u b=0

* comparator tail and source gates on PB
xpbload1 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload2 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload3 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload4 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
cw_pb pb 0 20f

* loop broken at the op-amp's sense input by a series source. The input is
* a gate, so voltage injection alone gives the loop gain and keeps the load.
xamp vdd 0 vrefa sense_amp force iin fg pb enib vtoi_amp
vinject sense_amp sense dc 0 ac 1
xstart vdd 0 pb fg eni enib nocur startup
xnocur nocur_load nocur vdd 0 sg13g2_inv_1

* string at code 28 (C3 and F4), selects through 1 kOhm
rselect vdd select 1k
rdeselect 0 deselect 1k
xstring force sense 0 deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring

.nodeset v(fg)=0.6 v(force)=0.31 v(sense)=0.3 v(pb)=0.75 v(iin)=0.75

.control
save sense sense_amp
ac dec 20 1 1g
let loop = -v(sense) / v(sense_amp)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac gain_1hz find loop_db at=1
let dc_gain_db = gain_1hz
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
