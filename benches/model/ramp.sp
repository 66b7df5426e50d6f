model fit: mirror ratio against the ramp voltage, and comparator A's threshold
* core_probe is the core with its two ramp nets brought out as ports

.param iref=20u
.csparam iref={iref}

vsupply vdd 0 {vdd}
iref pb 0 {iref}

* VREF from 10 kOhm through the IP's two filters
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u b=0
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u

* ramp A charging and held by the sweep, ramp B in reset
veni eni 0 {vdd}
venib enib 0 0
vchga chga 0 {vdd}
vrsta rsta 0 0
vchgb chgb 0 0
vrstb rstb 0 {vdd}
vrampa rampa 0 0
vrampb rampb 0 0
xcore vdd 0 pb vrefc eni enib chga rsta chgb rstb set rst rampa rampb core_probe

.control
* mirror output into ramp A over the ramp's span
dc vrampa 0 0.4 0.01
let k = i(vrampa) / $&iref
wrdata ratio.txt k
let k_mid = k[15]
echo "k_mid = $&k_mid"

* comparator A's static threshold
dc vrampa 0.25 0.35 0.0001
let half = v(vdd)[0] / 2
meas dc vtrip when v(set)=half rise=1
let offset_mv = (vtrip - 0.3) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
