agrin-tick whole circuit, free running at one trim code
.include ip/agrin_tick.spice

.param code=28
.param stop=420n
.param rsrc=10k
.param edges=3
.csparam tstop={stop}
.csparam edges={edges}
.csparam high={0.92*vdd}
.csparam low={0.08*vdd}

* supply and reference through their source impedances
vdd vdd 0 {vdd}
vref vref_source 0 0.3
rvref vref_source vref {rsrc}

* EN held high and the static trim pins, each through 1 kOhm
ven en_source 0 {vdd}
ren en_source en 1k
vt5 t5_source 0 {vdd*floor(code/32)}
vt4 t4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_source 0 {vdd*(code-2*floor(code/2))}
rt5 t5_source t5 1k
rt4 t4_source t4 1k
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k

xdut vdd 0 en vref t5 t4 t3 t2 t1 t0 clk ready agrin_tick

* CLK load: 50 fF and one kit cell input; READY into one kit cell
cclk clk 0 50f
xclkload clk_load clk vdd 0 sg13g2_inv_1
xreadyload ready_load ready vdd 0 sg13g2_inv_1

* The power-on clear's hysteresis loop leaves the operating point without a
* solution at ss_cold, so its output is held released while it is found, and
* gmin stepping starts at once.
.options noopiter

* latch reset, both ramps empty
.ic v(xdut.porb)={vdd} v(xdut.q)=0 v(xdut.xcore.rampa)=0 v(xdut.xcore.rampb)=0
* the switch-line pairs hold their own state, and left free they can settle
* with both capacitors charging, so that both comparators trip together
.ic v(xdut.chga)={vdd} v(xdut.rsta)=0 v(xdut.chgb)=0 v(xdut.rstb)={vdd}

.control
save v(clk) v(vdd) i(vdd)

* the run ends at the falling CLK edge given by edges, each from above 92 %
* to below 8 % of the supply, or at tstop. CLK starts low, so the first fall
* closes the first period from the .ic state, which settles unmeasured.
* (ngspice reports the first stop as "Too many iterations without convergence")
let falling = 0
stop when v(clk) > $&high
tran 1n $&tstop
while vecmax(time) < tstop - 1e-12
  delete all
  stop when v(clk) < $&low
  resume
  let falling = falling + 1
  if falling >= edges
    break
  end
  delete all
  stop when v(clk) > $&high
  resume
end
write osc.raw v(clk) v(vdd) i(vdd)
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
.endc
.end
