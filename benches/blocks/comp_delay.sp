comparator delay, recovery and kickback on a 10 mV/ns ramp

vsupply vdd 0 {vdd}
vcomp vddc 0 {vdd}

* bias: the mirror's reference device carrying IIN, which the trimmed
* V-to-I converter holds near 20 uA at every temperature
xref pb pb vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
iin pb 0 20u

* reference from 10 kOhm, then the filters of the IP
vref ref 0 0.3
rsource ref vrefin 10k
xrvrefa vrefin vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa inn 0 rhigh w=0.5u l=7.3u b=0
xcvrefc inn 0 cap_cmim w=51.6u l=51.6u
cwvref inn 0 15f

* ramp into a 2 pF node: two charges half a period apart, reset in between
vramp ramp 0 pwl(0 0 5n 0 41n 0.36 42n 0 67.5n 0 103.5n 0.36 104.5n 0)
xrramp ramp inp 0 rppd w=1u l=3.8u b=0
xcramp inp 0 cap_cmim w=36.5u l=36.5u
cwramp inp 0 8f

* comparator under test, the idle one on the same reference, the latch as load
venib enib 0 0
xcomp vddc 0 inp inn pb enib set comp
xidle vdd 0 0 inn pb enib rst comp
xlatch vdd 0 set rst vdd vdd q chga rsta chgb rstb srlatch
cwset set 0 5f
cwrst rst 0 5f

.ic v(inp)=0 v(inn)=0.3 v(vrefa)=0.3 v(vrefin)=0.3
.save v(vddc) v(inp) v(inn) v(set) v(xcomp.tail) i(vcomp)

.control
tran 10p 130n
let half = v(vddc)[0] / 2
meas tran tcross when v(inp)=v(inn) rise=1
meas tran tout when v(set)=half rise=1
meas tran tcross2 when v(inp)=v(inn) rise=2
meas tran tout2 when v(set)=half rise=2
meas tran tdrop when v(inp)=v(inn) fall=1
meas tran tclear when v(set)=half fall=1
meas tran vtail find v(xcomp.tail) at=tcross
meas tran iavg avg i(vcomp) from=5n to=67.5n
meas tran istat avg i(vcomp) from=10n to=20n
meas tran inn0 find v(inn) at=20n
meas tran innmax max v(inn) from=20n to=130n
meas tran innmin min v(inn) from=20n to=130n
meas tran inncross find v(inn) at=tcross
let t_comp_ns = (tout - tcross) * 1e9
let t_comp2_ns = (tout2 - tcross2) * 1e9
let t_recover_ns = (tclear - tdrop) * 1e9
let tail_vsd_v = v(vddc)[0] - vtail
let idd_ua = -iavg * 1e6
let idd_static_ua = -istat * 1e6
let kick_mv = max(abs(innmax - inn0), abs(inn0 - innmin)) * 1e3
let kick_cross_mv = (inncross - inn0) * 1e3

echo "t_comp_ns = $&t_comp_ns"
echo "t_comp2_ns = $&t_comp2_ns"
echo "t_recover_ns = $&t_recover_ns"
echo "tail_vsd_v = $&tail_vsd_v"
echo "idd_ua = $&idd_ua"
echo "idd_static_ua = $&idd_static_ua"
echo "kick_mv = $&kick_mv"
echo "kick_cross_mv = $&kick_cross_mv"

* static threshold, ramp held
dc vramp 0.28 0.32 0.0001
let half = v(vddc)[0] / 2
meas dc vtrip when v(set)=half rise=1
let offset_mv = (vtrip - 0.3) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
