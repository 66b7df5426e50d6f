agrin-tick model: enable, VREF loss and a supply dip
* EN rises at 0.1 us and falls from 2.5 to 3 us, VREF is lost from 1.5 to
* 2 us, and the supply falls from 1.2 V to 0.8 V between 3.5 and 7.5 us and
* rises back by 11.5 us

vsupply vdd 0 pwl(0 1.2 3.5u 1.2 7.5u 0.8 11.5u 1.2)
vref vref_source 0 pwl(0 0.3 1.5u 0.3 1.51u 0 2u 0 2.01u 0.3)
rvref vref_source vref 10k
veni eni_source 0 pwl(0 0 0.1u 0 0.101u 1.2 2.5u 1.2 2.501u 0 3u 0 3.001u 1.2)
reni eni_source eni 1k

ntick vdd 0 eni vref clk nocur porb vdd tick
.model tick agrin_tick_model
.options reltol=1e-5

.control
save v(vdd) v(clk) v(nocur) v(porb)
tran 0.2n 12u
write flags.raw v(vdd) v(clk) v(nocur) v(porb)
.endc
.end
