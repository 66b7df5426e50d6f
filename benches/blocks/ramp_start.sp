ramp start level, switch injection and off-switch leakage

.param half=31.25n
.param edge=100p

vsupply vdd 0 {vdd}
veni eni 0 {vdd}
venib enib 0 0

* the V-to-I follower is replaced by an ideal 20 uA sink, its value at code 28
iref iin 0 20u
xmir vdd 0 iin outa outb eni enib mirror
xcapa vdd 0 outa rampa chga rsta tcap
xcapb vdd 0 outb rampb chgb rstb tcap

* kit inverters from ideal phases stand in for the latch's switch drivers.
* Ramp A charges, is reset for one half period, and is released at 2*half
vq q 0 pulse(0 {vdd} {half} {edge} {edge} {half} {4*half})
vqb qb 0 pulse({vdd} 0 {half} {edge} {edge} {half} {4*half})
xdrvca chga q vdd 0 sg13g2_inv_1
xdrvra rsta qb vdd 0 sg13g2_inv_1
xdrvcb chgb qb vdd 0 sg13g2_inv_1
xdrvrb rstb q vdd 0 sg13g2_inv_1
cw_chga chga 0 6f
cw_rsta rsta 0 6f
cw_chgb chgb 0 6f
cw_rstb rstb 0 6f

* injection copy: same switches and phases, no current, so that only the
* switches' channel charge and overlap coupling move its ramp
xcapc vdd 0 outc rampc chgc rstc tcap
xdrvcc chgc q vdd 0 sg13g2_inv_1
xdrvrc rstc qb vdd 0 sg13g2_inv_1
cw_chgc chgc 0 6f
cw_rstc rstc 0 6f

* the supply compensation alone: a copy of the coupling capacitor of tcap
* (keep its size equal) from a line driven as RST onto a bare 2 pF
xpushd rampd rstd cap_cmim w=2.4u l=2.4u
xcapd rampd 0 cap_cmim w=36.5u l=36.5u
xdrvrd rstd qb vdd 0 sg13g2_inv_1
cw_rstd rstd 0 6f

* leakage copy: charging, its ramp held at VREF by the probe, no mirror
xleak vdd 0 leak_out leak_ramp leak_chg leak_rst tcap
xdrvcl leak_chg 0 vdd 0 sg13g2_inv_1
xdrvrl leak_rst vdd vdd 0 sg13g2_inv_1
vprobe leak_ramp 0 0.3

.ic v(rampa)=0 v(rampb)=0 v(rampc)=0 v(rampd)=0

.control
save v(rampa) v(rampc) v(rampd) v(rsta) v(vdd) i(vprobe)
op
let leak_na = -i(vprobe) * 1e9
echo "leak_na = $&leak_na"

tran 10p 80n
let mid = v(vdd)[0] / 2
meas tran t_rel when v(rsta)=mid fall=1
let t_hold = t_rel - 0.1n
let t_one = t_rel + 3n
let t_two = t_rel + 13n
meas tran v_start find v(rampa) at=t_hold
meas tran v_one find v(rampa) at=t_one
meas tran v_two find v(rampa) at=t_two
let t_after = t_rel + 5n
meas tran vc_before find v(rampc) at=t_hold
meas tran vc_after find v(rampc) at=t_after
meas tran vd_before find v(rampd) at=t_hold
meas tran vd_after find v(rampd) at=t_after
let slope = (v_two - v_one) / 10n
let v_zero = v_one - slope * 3n
let start_mv = v_start * 1e3
let offset_pct = (v_zero - v_start) / 0.3 * 100
let inj_pct = (vc_after - vc_before) / 0.3 * 100
let slope_mv_ns = slope * 1e-6
let push_pct = (vd_after - vd_before) / 0.3 * 100
let switch_inj_pct = inj_pct - push_pct
let start_ns = (v_zero - v_start) / slope * 1e9
echo "start_mv = $&start_mv"
echo "inj_pct = $&inj_pct"
echo "offset_pct = $&offset_pct"
echo "slope_mv_ns = $&slope_mv_ns"
echo "push_pct = $&push_pct"
echo "switch_inj_pct = $&switch_inj_pct"
echo "start_ns = $&start_ns"
.endc
.end
