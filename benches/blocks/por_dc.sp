power-on clear alone, DC sweep of the supply with VREF at a quarter of VDD, where the supply guard alone releases the clear

vdd vdd 0 {vdd}
ren vdd en 1k
xenable eni en vdd 0 sg13g2_buf_1

* VREF in proportion to the supply, through 10 kOhm and the IP's filter, so
* that both comparators read good and only the guard decides
evref vref_source 0 vdd 0 0.25
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u

xdut vdd 0 eni vrefa porb refok ready por

xload load 0 porb vdd 0 sg13g2_nor2b_1
xrefokload refok_load refok vdd 0 sg13g2_inv_1
xreadyload ready_load ready vdd 0 sg13g2_inv_1
xreadydrive ready vdd vdd vdd 0 sg13g2_nor2_1

bporb porb_half 0 v = v(porb) - 0.5 * v(vdd)

.control
* The sweep starts at 0.7 V: started at 0.5 V, the operating point at ff,
* 125 C with wcs passives came out with the clear released, which a real ramp
* does not reach (a 100 us ramp released it once, at 0.78 V).
dc vdd 0.7 1.3 0.001
meas dc release_v find v(vdd) when v(porb_half)=0 rise=1
meas dc gy_v find v(xdut.gy) at=release_v
meas dc guard_v find v(xdut.guard) at=release_v
.endc
.end
