agrin-tick held disabled for 10 us, the latch and the comparator outputs started at each rail
.include ip/agrin_tick.spice

.param code=28

.param seta=0
.param setb=0
.param qstart=0

* The first Newton pass from zero ends in NaN at ss_cold, and with the .ic
* clamps the gmin and source stepping that follow then fail, which leaves a
* transient operating point. Starting at gmin stepping solves every case.
.options noopiter

vdd vdd 0 {vdd}
vref vref_source 0 0.3
rvref vref_source vref 10k

* EN low for 10 us, then a 1 ns edge through 1 kOhm
ven en_source 0 pwl(0 0 10u 0 10.001u {vdd})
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

* comparator outputs (latch inputs) started at a rail
.ic v(xdut.set)={seta*vdd} v(xdut.rst)={setb*vdd}
* latch state at start
.ic v(xdut.xlatch.state)={qstart*vdd} v(xdut.xlatch.stateb)={(1-qstart)*vdd}

.control
save v(clk) v(en) v(vdd) i(vdd) v(xdut.q) v(xdut.set) v(xdut.rst)
* the first edge waits for the power-on clear, which settles within 300 ns of
* EN, and a longer run only adds comparator edges, where ngspice can stop
tran 1n 10.6u
write en_low.raw v(clk) v(en) v(vdd) i(vdd) v(xdut.q)
let vdd_v = v(vdd)[0]
* the latch may start set; its forced reset takes a few ns
meas tran clk_max max v(clk) from=100n to=9.99u
meas tran iavg avg i(vdd) from=2u to=9.99u
meas tran q_before find v(xdut.q) at=9.99u
meas tran t_edge when v(clk)=$&vdd_v/2 rise=1 td=10u
let clk_low_max_v = clk_max
let idd_off_ua = -iavg * 1e6
let q_before_v = q_before
let t_first_edge_ns = (t_edge - 10u) * 1e9
echo "clk_low_max_v = $&clk_low_max_v"
echo "idd_off_ua = $&idd_off_ua"
echo "q_before_v = $&q_before_v"
echo "t_first_edge_ns = $&t_first_edge_ns"
.endc
.end
