V-to-I loop gain, op-amp, follower and string at code 28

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

* the timing core as the load, both sides held in reset so that the mirror
* outputs run into the dump resistors and the operating point is static
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u
vchg chg_source 0 0
rchga chg_source chga 1k
rchgb chg_source chgb 1k
vrst rst_source 0 {vdd}
rrsta rst_source rsta 1k
rrstb rst_source rstb 1k
xcore vdd 0 pb vrefc eni enib chga rsta chgb rstb set rst core
xsetload set_load set vdd 0 sg13g2_inv_1
xrstload rst_load rst vdd 0 sg13g2_inv_1
rw_iin iin pb 5
cw_pb pb 0 20f

* loop broken at the op-amp's sense input by a series source. The input is
* a gate, so voltage injection alone gives the loop gain and keeps the load.
xamp vdd 0 vrefa sense_amp force iin fg pb enib vtoi_amp
vinject sense_amp sense dc 0 ac 1
xstart vdd 0 pb fg eni enib eni nocur startup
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
