model fit: the core with its latch and clock buffer, fed the V-to-I current from the bench

.param iref=20u
.param stop=330n
.csparam stop={stop}

vsupply vdd 0 {vdd}

* the current that the V-to-I converter gives at this corner, sunk from the
* mirror's reference side through the follower's wire
iref iin 0 {iref}
rw_iin iin pb 5
cw_pb pb 0 20f

* VREF from 10 kOhm through the IP's two filters
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u b=0
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u
cw_vrefc vrefc 0 5f
cw_vrefpor vrefa 0 10f

* enables and the power-on clear held released, each through 1 kOhm
veni eni_source 0 {vdd}
reni eni_source eni 1k
venib enib_source 0 0
renib enib_source enib 1k
vporb porb_source 0 {vdd}
rporb porb_source porb 1k
cw_eni eni 0 20f
cw_enib enib 0 20f

xcore vdd 0 pb vrefc eni enib chga rsta chgb rstb set rst core
xlatch vdd 0 set rst eni porb q chga rsta chgb rstb srlatch
xbuffer vdd 0 q clk outbuf

* the IP's wire estimates and the CLK load
cw_chga chga 0 4f
cw_rsta rsta 0 4f
cw_chgb chgb 0 4f
cw_rstb rstb 0 4f
cw_q q 0 5f
cclk clk 0 50f
xclkload clk_load clk vdd 0 sg13g2_inv_1

.options noopiter
.ic v(q)=0 v(xcore.rampa)=0 v(xcore.rampb)=0
* the switch-line pairs hold their own state, and left free they can settle
* with both capacitors charging, so that both comparators trip together
.ic v(chga)={vdd} v(rsta)=0 v(chgb)=0 v(rstb)={vdd}

.control
save v(xcore.rampa) v(xcore.rampb) v(set) v(rst) v(rsta) v(rstb) v(clk) v(vrefc) v(vdd)
tran 1n $&stop
write loop.raw v(xcore.rampa) v(xcore.rampb) v(set) v(rst) v(rsta) v(rstb) v(clk) v(vrefc) v(vdd)
.endc
.end
