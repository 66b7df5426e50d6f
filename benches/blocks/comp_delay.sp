comparator delay, recovery and kickback on a 10 mV/ns ramp

.param rbias={(vdd - 0.59)/20u}

vsupply vdd 0 {vdd}
vcomp vddc 0 {vdd}

* pb stand-in, about 20 uA
xref pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xrbias pb 0 0 rppd w=1u l={rbias/263} b=0

* filtered reference
vref ref 0 0.3
xrref ref inn 0 rppd w=1u l=38u b=0
xcref inn 0 cap_cmim w=26u l=26u

* ramp and its pull-back
vramp ramp 0 pwl(0 0 10n 0 50n 0.4 60n 0.4 61n 0)
xrramp ramp inp 0 rppd w=1u l=3.8u b=0

venib enib 0 0
xcomp vddc 0 inp inn pb enib out comp
xload y out out vddc 0 sg13g2_nand2_1
.save v(inp) v(inn) v(out) v(vddc) v(xcomp.tail) i(vcomp) i(vsupply)

.control
tran 10p 100n
let half = v(vddc)[0] / 2
meas tran tcross when v(inp)=0.3 rise=1
meas tran tdelay trig v(inp) val=0.3 rise=1 targ v(out) val=$&half rise=1
meas tran trecover trig v(inp) val=0.3 fall=1 targ v(out) val=$&half fall=1
meas tran vtail find v(xcomp.tail) at=tcross
meas tran iavg avg i(vcomp) from=15n to=35n
meas tran iref avg i(vsupply) from=15n to=35n
meas tran innmax max v(inn) from=10n to=100n
meas tran innmin min v(inn) from=10n to=100n
let t_comp_ns = tdelay * 1e9
let tail_vsd_v = v(vddc)[0] - vtail
let idd_ua = -iavg * 1e6
let iref_ua = -iref * 1e6
let t_recover_ns = trecover * 1e9
let kick_mv = max(abs(innmax - 0.3), abs(0.3 - innmin)) * 1e3
echo "t_comp_ns = $&t_comp_ns"
echo "tail_vsd_v = $&tail_vsd_v"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "t_recover_ns = $&t_recover_ns"
echo "kick_mv = $&kick_mv"
.endc
.end
