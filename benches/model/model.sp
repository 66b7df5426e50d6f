model fit: the Verilog-A model alone, free running after an enable edge

.param r=13.87e3
.param k=1
.param c=2.115p
.param vtoi_offset=-0.68m
.param comp_offset=14.23m
.param comp_delay=0.218n
.param latch_delay=0.21n
.param start_level=1.95m
.param stop=500n
.csparam stop={stop}

vsupply vdd 0 {vdd}

* VREF from 10 kOhm, EN rising at 10 ns through 1 kOhm
vref vref_source 0 0.3
rvref vref_source vref 10k
veni eni_source 0 pwl(0 0 10n 0 11n {vdd})
reni eni_source eni 1k

ntick vdd 0 eni vref clk nocur porb vdd tick
.model tick agrin_tick_model r={r} k={k} c={c} vtoi_offset={vtoi_offset} comp_offset={comp_offset}
+ comp_delay={comp_delay} latch_delay={latch_delay} start_level={start_level}
cclk clk 0 50f

* at the default reltol each half period came out about 30 ps short of the
* model's equations
.options reltol=1e-5

.control
save v(clk) v(vdd) v(nocur) v(porb)
tran 0.2n $&stop
write model.raw v(clk) v(vdd) v(nocur) v(porb)
.endc
.end
