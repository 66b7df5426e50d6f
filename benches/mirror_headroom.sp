agrin-tick whole circuit, mirror headroom over whole periods
.include ip/agrin_tick.spice

.param code=28
* room for 4 periods at code 28 at ss_cold after the first 120 ns
.param stop=560n
.csparam tstop={stop}

* supply and reference through their source impedances
vdd vdd 0 {vdd}
vref vref_source 0 0.3
rvref vref_source vref 10k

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
save v(clk) v(vdd) v(xdut.xcore.xmirror.xref.x) v(xdut.xcore.xmirror.xouta.x) v(xdut.xcore.xmirror.xoutb.x)
+ v(xdut.xcore.xmirror.gref) v(xdut.xcore.xmirror.ga) v(xdut.xcore.xmirror.gb)
+ v(xdut.xcore.xmirror.xref.tail) v(xdut.xcore.xmirror.xouta.tail) v(xdut.xcore.xmirror.xoutb.tail)
tran 1n $&tstop
write headroom.raw v(clk) v(vdd) v(xdut.xcore.xmirror.xref.x) v(xdut.xcore.xmirror.xouta.x) v(xdut.xcore.xmirror.xoutb.x)
+ v(xdut.xcore.xmirror.gref) v(xdut.xcore.xmirror.ga) v(xdut.xcore.xmirror.gb)
+ v(xdut.xcore.xmirror.xref.tail) v(xdut.xcore.xmirror.xouta.tail) v(xdut.xcore.xmirror.xoutb.tail)
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
.endc
.end
