V-to-I operating point at code 28

vsupply vdd 0 {vdd}
* the op-amp's own supply pin, for its current
vamp vdd_amp vdd 0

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

xamp vdd_amp 0 vrefa sense force iin fg pb enib vtoi_amp
xstart vdd 0 pb fg eni enib eni nocur startup
xnocur nocur_load nocur vdd 0 sg13g2_inv_1

* string at code 28 (C3 and F4), selects through 1 kOhm; its ground pin is metered
rselect vdd select 1k
rdeselect 0 deselect 1k
xstring force sense string_vss deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
vstring string_vss 0 0

* a second string at code 28 with a forced 20 uA, to read R at this corner
iohm 0 force_ohm 20u
xohm force_ohm sense_ohm 0 deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring

.nodeset v(fg)=0.6 v(force)=0.31 v(sense)=0.3 v(pb)=0.75 v(iin)=0.75

.control
op
let r_kohm = v(sense_ohm) / 20u / 1e3
let i_ua = i(vstring) * 1e6
let i_target_ua = v(vref) / (r_kohm * 1e3) * 1e6
let i_error_pct = (i_ua / i_target_ua - 1) * 100
let offset_mv = (v(sense) - v(vrefa)) * 1e3
let force_v = v(force)
let follower_vds_v = v(iin) - v(force)
let follower_vgs_v = v(fg) - v(force)
let fg_margin_v = v(vdd) - v(fg)
let ref_vsg_v = v(vdd) - v(pb)
let tail_vsd_v = v(vdd) - v(xamp.tail)
let amp_ua = -i(vamp) * 1e6
let nocur_v = v(nocur)
echo "r_kohm = $&r_kohm"
echo "i_ua = $&i_ua"
echo "i_target_ua = $&i_target_ua"
echo "i_error_pct = $&i_error_pct"
echo "offset_mv = $&offset_mv"
echo "force_v = $&force_v"
echo "follower_vds_v = $&follower_vds_v"
echo "follower_vgs_v = $&follower_vgs_v"
echo "fg_margin_v = $&fg_margin_v"
echo "ref_vsg_v = $&ref_vsg_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "amp_ua = $&amp_ua"
echo "nocur_v = $&nocur_v"
.endc
.end
