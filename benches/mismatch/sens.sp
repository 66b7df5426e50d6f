mismatch: charging currents and comparator thresholds at code 28, every device shifted in turn
* core_probe is the core with its two ramp nets brought out as ports

.param hold=0.15
.csparam hold={hold}

vsupply vdd 0 {vdd}

* VREF from 10 kOhm through the IP's two filters
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u b=0
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u

* enables high, each through 1 kOhm
veni eni_source 0 {vdd}
reni eni_source eni 1k
venib enib_source 0 0
renib enib_source enib 1k

* current reference with the string at code 28 (C3 and F4), selects through 1 kOhm
xamp vdd 0 vrefa sense force iin fg pb enib vtoi_amp
xstring force sense 0 deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
rselect vdd select 1k
rdeselect 0 deselect 1k
xstart vdd 0 pb fg eni enib eni nocur startup
rw_iin iin pb 5
cw_pb pb 0 20f

* both ramps charging, each held by its meter; the sweeps move one at a time
xcore vdd 0 pb vrefc eni enib chga rsta chgb rstb set rst rampa rampb core_probe
vchg chg 0 {vdd}
vrst rst_line 0 0
rchga chg chga 1k
rchgb chg chgb 1k
rrsta rst_line rsta 1k
rrstb rst_line rstb 1k
vrampa rampa 0 {hold}
vrampb rampb 0 {hold}

.nodeset v(fg)=0.6 v(force)=0.31 v(sense)=0.3 v(pb)=0.75 v(iin)=0.75
