agrin-tick running from a supply near the power-on threshold, falling until the clear stops CLK
.include ip/agrin_tick.spice

* supply: start, held until hold, then falling at slope (V/s) to the end
* level; a slope of 0 holds the start
.param start={vdd}
.param hold=200n
.param slope=0
.param end=0.6

* the reference as a fraction of the supply, or 0 for 0.3 V
.param vref_ratio=0
.param stop=800n
.param edges=6
.csparam tstop={stop}
.csparam edges={edges}
* stops at CLK's edges and at the clear, in fractions of the start level that
* the falling supply stays above until the clear
.csparam high={0.55*start}
.csparam low={0.1*start}
.csparam cleared={0.2*start}

vdd vdd 0 pwl(0 {start} {hold} {start} {hold + (slope > 0 ? (start - end) / slope : 1)} {slope > 0 ? end : start})
bvref vref_source 0 v = {vref_ratio > 0 ? vref_ratio : 0} * v(vdd) + {vref_ratio > 0 ? 0 : 0.3}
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

* the power-on clear is held released while the operating point is found,
* with the latch reset and both ramps empty, as in benches/osc.sp
.options noopiter
.ic v(xdut.porb)={start} v(xdut.q)=0 v(xdut.xcore.rampa)=0 v(xdut.xcore.rampb)=0

.control
save v(clk) v(vdd) v(ready) v(xdut.porb) i(vdd)

* the run ends at the rising CLK edge given by edges, each a full swing, or
* once the power-on clear is asserted
let rising = 0
stop when v(clk) > $&high
stop when v(xdut.porb) < $&cleared
tran 1n $&tstop
while vecmax(time) < tstop - 1e-12
  if v(xdut.porb)[length(time) - 1] < cleared
    break
  end
  let rising = rising + 1
  if rising >= edges
    break
  end
  delete all
  stop when v(clk) < $&low
  stop when v(xdut.porb) < $&cleared
  resume
  if v(xdut.porb)[length(time) - 1] < cleared
    break
  end
  delete all
  stop when v(clk) > $&high
  stop when v(xdut.porb) < $&cleared
  resume
end
write power_floor.raw v(clk) v(vdd) v(ready) v(xdut.porb) i(vdd)
.endc
.end
