agrin-tick start-up from EN low, first full-swing CLK edge after the last EN rise
.include ip/agrin_tick.spice

.param code=28
* EN rises at ton, falls at tlow and rises again toff later; the supply
* rises from 0 V in tramp, or stands from the start with tramp=0
.param ton=100n
.param tlow=1
.param toff=1u
.param tramp=0
.param tmeasure={tlow < 1 ? tlow + toff : ton}
.csparam high={0.92*vdd}
.csparam tstop={tmeasure + 1u}

* supply and reference through their source impedances
vdd vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {tramp > 0 ? tramp : 1n} {vdd})
vref vref_source 0 0.3
rvref vref_source vref 10k

* EN edges of 1 ns through 1 kOhm, from a settled disabled state; the trim
* pins follow the supply
ven en_source 0 pwl(0 0 {ton} 0 {ton + 1n} {vdd} {tlow} {vdd} {tlow + 1n} 0 {tlow + toff} 0
+ {tlow + toff + 1n} {vdd})
ren en_source en 1k
et5 t5_source 0 vdd 0 {floor(code/32)}
et4 t4_source 0 vdd 0 {floor(code/16)-2*floor(code/32)}
et3 t3_source 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2 t2_source 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 t1_source 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 t0_source 0 vdd 0 {code-2*floor(code/2)}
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

* CLK from the last EN rise on, for the stop
bclk_measured clk_measured 0 v = time > {tmeasure} ? v(clk) : 0

* the disabled circuit's first Newton pass from zero fails at ss_cold, -40 C,
* and the gmin and source stepping after it then fail too; gmin stepping from
* the start solves it
.options noopiter

.control
save v(clk) v(en) v(vdd) v(clk_measured)

* the run ends at the first CLK edge above 92 % of the supply after the last
* EN rise, or 1 us after that rise
* (ngspice reports the first stop as "Too many iterations without convergence")
stop when v(clk_measured) > $&high
tran 1n $&tstop
write startup.raw v(clk) v(en) v(vdd)
let vdd_v = v(vdd)[length(v(vdd)) - 1]
echo "vdd_v = $&vdd_v"
.endc
.end
