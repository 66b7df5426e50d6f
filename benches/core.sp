agrin-tick timing core with its latch, fed from a bench current, duty of the two ramps
.include $ROOT/ip/srlatch.spice
.include $ROOT/ip/outbuf.spice

* supply, and the reference current that the voltage-to-current stage gives
* at code 28 (0.3 V over the trimmed string, 20 uA), sunk from the mirror's
* diode-connected reference side
vdd vdd 0 {vdd}
iref pb 0 20u

* VREF from 10 kOhm onto the comparators' filter capacitor of the top level
vref vref_source 0 0.3
rvref vref_source vrefc 10k
xcvref vrefc 0 cap_cmim w=51.6u l=51.6u

* enables and the power-on clear held released, each through 1 kOhm
ven eni_source 0 {vdd}
reni eni_source eni 1k
venb enib_source 0 0
renib enib_source enib 1k
vpor porb_source 0 {vdd}
rpor porb_source porb 1k

xcore vdd 0 pb vrefc eni enib chga rsta chgb rstb set rst core
xlatch vdd 0 set rst eni porb q chga rsta chgb rstb srlatch

* the latch drives the clock buffer and the switch lines run about 80 um
xbuffer vdd 0 q clk outbuf
cclk clk 0 50f
cw_chga chga 0 4f
cw_rsta rsta 0 4f
cw_chgb chgb 0 4f
cw_rstb rstb 0 4f

.options noopiter
.ic v(q)=0 v(xcore.rampa)=0 v(xcore.rampb)=0
* the switch-line pairs hold their own state, and left free they can settle
* with both capacitors charging, so that both comparators trip together
.ic v(chga)={vdd} v(rsta)=0 v(chgb)=0 v(rstb)={vdd}

.control
save v(vdd) v(q) v(clk) v(xcore.rampa) v(xcore.rampb)
tran 0.2n 400n
let half = v(vdd)[0] / 2
* two periods of Q, from its third rising edge
meas tran t_rise1 when v(q)=$&half rise=3
meas tran t_fall1 when v(q)=$&half fall=1 td=$&t_rise1
meas tran t_rise2 when v(q)=$&half rise=1 td=$&t_fall1
meas tran t_fall2 when v(q)=$&half fall=1 td=$&t_rise2
meas tran t_rise3 when v(q)=$&half rise=1 td=$&t_fall2
let duty_pct = 100 * (t_fall1 - t_rise1 + t_fall2 - t_rise2) / (t_rise3 - t_rise1)
let freq_mhz = 2e-6 / (t_rise3 - t_rise1)
echo "duty_pct = $&duty_pct"
echo "freq_mhz = $&freq_mhz"
.endc
.end
