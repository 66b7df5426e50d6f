agrin-tick supply ramp with EN tied high, READY against the first CLK edges
.include ip/agrin_tick.spice

.param rise=10u
* 0: VREF present, 1: VREF at 0 V, 2: VREF at a quarter of VDD, 3: VREF 2 us after the ramp
.param vrefcase=0
.param with_present={vrefcase == 0 ? 1 : 0} with_proportional={vrefcase == 2 ? 1 : 0} with_late={vrefcase == 3 ? 1 : 0}
.csparam tstop={rise + 6u}
* a step of a two-thousandth of the ramp while idle; edges shorten it
.csparam tstep={rise / 2000}
* the run stops once READY is past half the supply, also at 1.32 V
.csparam ready_stop={0.75 * vdd}

* supply ramp from 0 V; EN tied to the supply through 1 kOhm
vdd vdd 0 pwl(0 0 {rise} {vdd})
vpresent present 0 0.3
eproportional proportional 0 vdd 0 0.25
vlate late 0 pwl(0 0 {rise + 2u} 0 {rise + 2.001u} 0.3)
bvref vref_source 0 v = {with_present} * v(present) + {with_proportional} * v(proportional) + {with_late} * v(late)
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
save v(clk) v(ready) v(vdd) v(xdut.porb)
stop when v(ready) > $&ready_stop
tran $&tstep $&tstop
write power_ramp.raw v(clk) v(ready) v(vdd) v(xdut.porb)
let vdd_v = v(vdd)[length(v(vdd)) - 1]
echo "vdd_v = $&vdd_v"
.endc
.end
