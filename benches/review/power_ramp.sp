agrin-tick supply ramp with EN tied high, READY against the first CLK edges
.include ip/mirror.spice
.include ip/core.spice
.include ip/agrin_tick.spice

.param rise=10u
.csparam tstop={rise + 3u}
* a step of a two-thousandth of the ramp while idle; edges shorten it
.csparam tstep={rise / 2000}

* supply ramp from 0 V; EN tied to the supply through 1 kOhm
vdd vdd 0 pwl(0 0 {rise} {vdd})
vref vref_source 0 0.3
rvref vref_source vref 10k
ren vdd en 1k
* trim pins strapped to code 28 through 1 kOhm, following the supply
rt5 0 t5 1k
rt4 vdd t4 1k
rt3 vdd t3 1k
rt2 vdd t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

xdut vdd 0 en vref t5 t4 t3 t2 t1 t0 clk ready agrin_tick

* CLK load: 50 fF and one kit cell input; READY into one kit cell
cclk clk 0 50f
xclkload clk_load clk vdd 0 sg13g2_inv_1
xreadyload ready_load ready vdd 0 sg13g2_inv_1

.control
save v(clk) v(ready) v(vdd)
stop when v(ready) > 0.6
tran $&tstep $&tstop
write power_ramp.raw v(clk) v(ready) v(vdd)
let vdd_v = v(vdd)[length(v(vdd)) - 1]
echo "vdd_v = $&vdd_v"
.endc
.end
