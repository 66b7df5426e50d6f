model fit: V-to-I current at code 28 on the core's reference side, and the string at codes 0, 28 and 63

vsupply vdd 0 {vdd}

* VREF from 10 kOhm through the IP's first filter, as the V-to-I sees it
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u

* enables high and the power-on clear released, each through 1 kOhm
veni eni_source 0 {vdd}
reni eni_source eni 1k
venib enib_source 0 0
renib enib_source enib 1k

* the loop: V-to-I, string at code 28 (C3 and F4) with its ground pin metered,
* start-up, and the core as the load on PB with both ramps held in reset
xamp vdd 0 vrefa sense force iin fg pb enib vtoi_amp
xstring force sense string_vss deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
vstring string_vss 0 0
xstart vdd 0 pb fg eni enib eni nocur startup
rw_iin iin pb 5
cw_pb pb 0 20f
xcore vdd 0 pb vrefc eni enib chga rsta chgb rstb set rst core
vchg chg 0 0
vrst rst_line 0 {vdd}
rchga chg chga 1k
rchgb chg chgb 1k
rrsta rst_line rsta 1k
rrstb rst_line rstb 1k
rvrefc vrefa vrefc 10k

* selects through 1 kOhm
rselect vdd select 1k
rdeselect 0 deselect 1k

* the string alone at codes 0, 28 and 63, each fed 20 uA
i0 0 force0 20u
xs0 force0 sense0 0 select deselect deselect deselect deselect deselect deselect deselect
+ select deselect deselect deselect deselect deselect deselect deselect rstring
i28 0 force28 20u
xs28 force28 sense28 0 deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
i63 0 force63 20u
xs63 force63 sense63 0 deselect deselect deselect deselect deselect deselect deselect select
+ deselect deselect deselect deselect deselect deselect deselect select rstring

.nodeset v(fg)=0.6 v(force)=0.31 v(sense)=0.3 v(pb)=0.75 v(iin)=0.75

.control
op
let r0_ohm = v(sense0) / 20u
let r28_ohm = v(sense28) / 20u
let r63_ohm = v(sense63) / 20u
let i_ua = i(vstring) * 1e6
let vref_v = v(vrefa)
let sense_v = v(sense)
let pb_v = v(pb)
echo "r0_ohm = $&r0_ohm"
echo "r28_ohm = $&r28_ohm"
echo "r63_ohm = $&r63_ohm"
echo "i_ua = $&i_ua"
echo "vref_v = $&vref_v"
echo "sense_v = $&sense_v"
echo "pb_v = $&pb_v"
.endc
.end
