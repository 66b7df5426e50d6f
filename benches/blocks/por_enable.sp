power-on clear alone, released after an EN step from the disabled state

vdd vdd 0 {vdd}

* EN edge of 1 ns through 1 kOhm into the enable buffer at 100 ns; with
* tlow set, EN falls there and rises again toff later
.param tlow=10
.param toff=1u
.csparam tstop={tlow < 10 ? tlow + toff + 3u : 3.1u}
ven en_source 0 pwl(0 0 100n 0 101n {vdd} {tlow} {vdd} {tlow + 1n} 0 {tlow + toff} 0 {tlow + toff + 1n} {vdd})
ren en_source en 1k
xenable eni en vdd 0 sg13g2_buf_1

* VREF through 10 kOhm and the IP's filter
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u

xdut vdd 0 eni vrefa porb refok ready por

* loads: the control logic's input cell, the start-up block's gate on REFOK,
* READY's driver and load, and the wires
xload load 0 porb vdd 0 sg13g2_nor2b_1
cw_porb porb 0 10f
xrefokload refok_load refok vdd 0 sg13g2_inv_1
cw_refok refok 0 10f
xreadyload ready_load ready vdd 0 sg13g2_inv_1
cw_ready ready 0 10f
xreadydrive ready vdd vdd vdd 0 sg13g2_nor2_1

.control
save v(en) v(porb)
tran 1n $&tstop 0 10n
write por_enable.raw v(en) v(porb)
let vdd_v = v(en)[length(v(en)) - 1]
echo "vdd_v = $&vdd_v"
.endc
.end
