agrin-tick start-up from EN low, first full-swing CLK edge
.include ip/agrin_tick.spice

.param code=28
.param ton=100n
.csparam high={0.92*vdd}

* supply and reference through their source impedances
vdd vdd 0 {vdd}
vref vref_source 0 0.3
rvref vref_source vref 10k

* EN edge of 1 ns through 1 kOhm, from a settled disabled state
ven en_source 0 pulse(0 {vdd} {ton} 1n 1n 10u 20u)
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

* the disabled circuit's first Newton pass from zero fails at ss_cold, -40 C,
* and the gmin and source stepping after it then fail too; gmin stepping from
* the start solves it
.options noopiter

.control
save v(clk) v(en) v(vdd)

* the run ends at the first CLK edge above 92 % of the supply, which must
* come after EN (CLK is held low before it), or at 1.1 us
* (ngspice reports the first stop as "Too many iterations without convergence")
stop when v(clk) > $&high
tran 1n 1.1u
write startup.raw v(clk) v(en) v(vdd)
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
.endc
.end
