power-on clear on supply ramps of 10 us, 1 ms and 10 ms, a dip to 0.7 V, an EN edge at full supply and a fall at 0.12 V/us

* 0: VREF present, 1: VREF at 0 V, 2: VREF at a quarter of VDD, 3: VREF after each supply ramp
.param vrefcase=0

* supply events
* 10 us ramp at 0, 1 ms ramp at 60 us, dip at 1.08 ms, 10 ms ramp at 1.35 ms, EN low at 11.4 ms,
* fall at 0.12 V/us to 0.6 V from 11.46 ms
.param t_fast=0 t_medium=60u t_dip=1.08m t_slow=1.35m t_enable=11.4m t_fall=11.46m
.param t_end={t_fall + (vdd - 0.6) / 0.12e6}
vdd vdd 0 pwl(0 0 10u {vdd} 30u {vdd} 40u 0 60u 0 1.06m {vdd} 1.08m {vdd} 1.18m 0.7 1.2m 0.7
+ 1.3m {vdd} 1.32m {vdd} 1.33m 0 1.35m 0 11.35m {vdd} {t_fall} {vdd} {t_end} 0.6)

* the kit cells of the bench follow the supply from a source of their own, so
* that i(vdd) is the block's current alone
ecells cells 0 vdd 0 1

* EN tied to the supply through 1 kOhm, then low for 20 us and a 1 ns edge
ven en_source 0 pwl(0 0 10u {vdd} 30u {vdd} 40u 0 60u 0 1.06m {vdd} 1.08m {vdd} 1.18m 0.7 1.2m 0.7
+ 1.3m {vdd} 1.32m {vdd} 1.33m 0 1.35m 0 11.35m {vdd} 11.4m {vdd} 11.400001m 0 11.42m 0 11.420001m {vdd})
ren en_source en 1k
xenable eni en cells 0 sg13g2_buf_1

* reference cases, each through 10 kOhm and the IP's filter
vpresent present 0 0.3
vzero zero 0 0
eproportional proportional 0 vdd 0 0.25
vlate late 0 pwl(0 0 20u 0 20.001u 0.3 40u 0.3 40.001u 0 1.07m 0 1.07001m 0.3 1.33m 0.3 1.33001m 0
+ 11.37m 0 11.37001m 0.3)
.param with_present={vrefcase == 0 ? 1 : 0} with_proportional={vrefcase == 2 ? 1 : 0} with_late={vrefcase == 3 ? 1 : 0}
bvref vref_source 0 v = {with_present} * v(present) + {with_proportional} * v(proportional) + {with_late} * v(late)
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u

xdut vdd 0 eni vrefa porb refok ready por

* loads: the control logic's input cell, the start-up block's gate on REFOK,
* READY into one kit cell, and the wires
xload load 0 porb cells 0 sg13g2_nor2b_1
cw_porb porb 0 10f
xrefokload refok_load refok cells 0 sg13g2_inv_1
cw_refok refok 0 10f
xreadyload ready_load ready cells 0 sg13g2_inv_1
cw_ready ready 0 10f
* the logic's NOR2 drives READY, low until 16 CLK edges after the release
xreadydrive ready cells cells cells 0 sg13g2_nor2_1

.csparam t_end={t_end}
.control
save v(vdd) v(porb) v(refok) v(eni) i(vdd)
tran 1n $&t_end 0 0.2u
write por.raw v(vdd) v(porb) v(refok) v(eni) i(vdd)

* a release below 0.3 V is no logic level and counts only against the lowest valid supply
let high = (v(porb) gt (0.5 * v(vdd))) * (v(vdd) gt 0.3)
let valid_low = v(porb) lt (0.3 * v(vdd))
let supply = v(vdd)

* release on each ramp: the lowest supply at which the clear is released
let window = time lt 30u
let rise = vecmin(supply * high * window + 10 * (1 - high * window))
let bad = (1 - valid_low) * window * (supply lt (rise - 0.01)) * (supply gt 0.05)
let lowest_fast = vecmax(supply * bad)
let rise_10us = rise
let window = (time ge 60u) * (time lt 1.08m)
let rise = vecmin(supply * high * window + 10 * (1 - high * window))
let bad = (1 - valid_low) * window * (supply lt (rise - 0.01)) * (supply gt 0.05)
let lowest_medium = vecmax(supply * bad)
let rise_1ms = rise
* REFOK counts from 0.4 V, where the start-up block can kick
let refok_high = (v(refok) gt (0.5 * v(vdd))) * (v(vdd) gt 0.4)
let refok_rise = vecmin(supply * refok_high * window + 10 * (1 - refok_high * window))
let window = (time ge 1.35m) * (time lt 11.4m)
let rise = vecmin(supply * high * window + 10 * (1 - high * window))
let bad = (1 - valid_low) * window * (supply lt (rise - 0.01)) * (supply gt 0.05)
let lowest_slow = vecmax(supply * bad)
let rise_10ms = rise

* dip: clear on the way down, release on the way back
let window = (time ge 1.08m) * (time lt 1.19m)
let fall_dip = vecmax(supply * (1 - high) * window)
let window = (time ge 1.19m) * (time lt 1.32m)
let rise_dip = vecmin(supply * high * window + 10 * (1 - high * window))

* EN edge at full supply
let window = time gt 11.42m
let t_release = vecmin(time * high * window + 1 * (1 - high * window))
let settle_ns = (t_release - 11.42m) * 1e9
meas tran idd_on avg i(vdd) from=11.43m to=11.44m
meas tran idd_off avg i(vdd) from=11.405m to=11.42m
let idd_ua = -idd_on * 1e6
let idd_off_na = -idd_off * 1e9

* fall at 0.12 V/us: the highest supply at which the clear is asserted, once
* released at full supply
let window = (time ge 11.455m) * (time lt 11.46m)
let released = vecmin(high * window + (1 - window))
let window = time ge 11.46m
let fall_fast = vecmax(supply * (1 - high) * window)

* a figure that never happened is printed as nan
let never = 5
if rise_10us < never
  echo "rise_10us_v = $&rise_10us"
else
  echo "rise_10us_v = nan"
end
if rise_1ms < never
  echo "rise_1ms_v = $&rise_1ms"
else
  echo "rise_1ms_v = nan"
end
if refok_rise < never
  echo "refok_1ms_v = $&refok_rise"
else
  echo "refok_1ms_v = nan"
end
if rise_10ms < never
  echo "rise_10ms_v = $&rise_10ms"
else
  echo "rise_10ms_v = nan"
end
if rise_dip < never
  echo "rise_dip_v = $&rise_dip"
else
  echo "rise_dip_v = nan"
end
* the dip clears only where the release on the 1 ms ramp came above 0.7 V
let cleared = (rise_1ms lt never) * (fall_dip gt 0)
if cleared
  echo "fall_dip_v = $&fall_dip"
else
  echo "fall_dip_v = nan"
end
if cleared * (rise_dip lt never)
  let hysteresis_mv = (rise_dip - fall_dip) * 1000
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "hysteresis_mv = nan"
end
* the clear is checked from 0.05 V up
let lowest = 0.05
if lowest_fast > lowest
  let lowest = lowest_fast
end
if lowest_medium > lowest
  let lowest = lowest_medium
end
if lowest_slow > lowest
  let lowest = lowest_slow
end
echo "lowest_valid_v = $&lowest"
if t_release < 1
  echo "settle_ns = $&settle_ns"
else
  echo "settle_ns = nan"
end
echo "idd_ua = $&idd_ua"
if released
  echo "fall_fast_v = $&fall_fast"
else
  echo "fall_fast_v = nan"
end
echo "idd_off_na = $&idd_off_na"
.endc
.end
