clock buffer edges into 50 fF and one cell input

vsupply vdd 0 {vdd}
vbuf vddb 0 {vdd}

* latch copy inverter as the source, from a real edge
vin in 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
xsource q in vdd 0 sg13g2_inv_1
cwq q 0 5f

xbuf vddb 0 q clk outbuf
cload clk 0 50f
xcell y clk vdd 0 sg13g2_inv_1

.ic v(q)={vdd} v(clk)={vdd}
.save v(vddb) v(q) v(clk) i(vbuf)

.control
tran 2p 22n
let vfull = v(vddb)[0]
let v10 = 0.1 * vfull
let v50 = 0.5 * vfull
let v90 = 0.9 * vfull
meas tran tf10 when v(clk)=v10 fall=1
meas tran tf90 when v(clk)=v90 fall=1
meas tran tr10 when v(clk)=v10 rise=1
meas tran tr90 when v(clk)=v90 rise=1
meas tran tqr when v(q)=v50 rise=1
meas tran tqf when v(q)=v50 fall=1
meas tran tcr when v(clk)=v50 rise=1
meas tran tcf when v(clk)=v50 fall=1
meas tran ibuf avg i(vbuf) from=1n to=21n
let rise_ns = (tr90 - tr10) * 1e9
let fall_ns = (tf10 - tf90) * 1e9
let delay_rise_ns = (tcr - tqr) * 1e9
let delay_fall_ns = (tcf - tqf) * 1e9
let idd_ua = -ibuf * 1e6
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
