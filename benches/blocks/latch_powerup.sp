latch power-up with EN low, from either latch state

* supply ramps from 0 V in 1 us, then holds
vsupply vdd 0 pwl(0 0 1u {vdd} 2u {vdd})
vcomp vddc 0 pwl(0 0 1u {vdd} 2u {vdd})

* EN low through 1 kOhm, internal enables from kit cells
ven en 0 0
ren en enr 1k
xenib enib enr vdd 0 sg13g2_inv_1
xeni eni enib vdd 0 sg13g2_inv_1

vref ref 0 0.3
rref ref inn 10k

.subckt unit VDD VDDC VSS ENI ENIB INN CLK
* PB sits at VDD while EN is low; the ramps are held at 0 V
xcompa VDDC VSS VSS INN VDDC ENIB set comp
xcompb VDDC VSS VSS INN VDDC ENIB rst comp
xlatch VDD VSS set rst ENI ENI q chga rsta chgb rstb srlatch
xbuf VDD VSS q CLK outbuf
cwq q VSS 5f
cload CLK VSS 50f
xcell y CLK VDD VSS sg13g2_inv_1
xla chga VSS switches
xlb rsta VSS switches
xlc chgb VSS switches
xld rstb VSS switches
.ends

.subckt switches LINE VSS
* steering gate, reset switch with its half dummy, wire
xsteer VSS LINE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset VSS LINE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy VSS LINE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire LINE VSS 6f
.ends

* one copy starts with Q high, the other with Q low
xhigh vdd vddc 0 eni enib inn clkhigh unit
xlow vdd vddc 0 eni enib inn clklow unit

* The ramp from 0 V wipes out any start state, so a third copy sits at full
* supply from the start with Q high and EN low.
vfull vddf 0 {vdd}
xenibf enibf enr vddf 0 sg13g2_inv_1
xenif enif enibf vddf 0 sg13g2_inv_1
xfull vddf vddf 0 enif enibf inn clkfull unit

.ic v(xhigh.xlatch.state)={vdd} v(xhigh.xlatch.stateb)=0 v(xhigh.q)={vdd}
+ v(xlow.xlatch.state)=0 v(xlow.xlatch.stateb)={vdd} v(xlow.q)=0
+ v(xfull.xlatch.state)={vdd} v(xfull.xlatch.stateb)=0 v(xfull.q)={vdd} v(clkfull)={vdd}

.save v(vdd) v(clkhigh) v(clklow) v(xhigh.q) v(xlow.q) v(xhigh.chga) v(xhigh.rsta) v(xhigh.chgb)
+ v(xhigh.rstb) v(xlow.chga) v(xlow.rsta) v(xlow.chgb) v(xlow.rstb) v(xhigh.set) v(xhigh.rst) v(clkfull) v(xfull.q)
+ v(xfull.chga) v(xfull.rsta) v(xfull.chgb) v(xfull.rstb) i(vsupply) i(vcomp)

.control
tran 1n 2u

* a state is only defined once the supply can run logic
meas tran tlive when v(vdd)=0.6 rise=1
meas tran q_high_start_v find v(xhigh.q) at=2u
meas tran clk_high_start_v find v(clkhigh) at=2u
meas tran q_low_start_v find v(xlow.q) at=2u
meas tran clk_low_start_v find v(clklow) at=2u
meas tran clk_high_start_max_v max v(clkhigh) from=tlive to=2u
meas tran clk_low_start_max_v max v(clklow) from=tlive to=2u
meas tran q_full_start_v find v(xfull.q) at=2u
meas tran clk_full_start_v find v(clkfull) at=2u
meas tran chga_full_start_v find v(xfull.chga) at=2u
meas tran rsta_full_start_v find v(xfull.rsta) at=2u
meas tran chgb_full_start_v find v(xfull.chgb) at=2u
meas tran rstb_full_start_v find v(xfull.rstb) at=2u
meas tran tclkfull when v(clkfull)=0.1 fall=1
meas tran chga_high_start_v find v(xhigh.chga) at=2u
meas tran rsta_high_start_v find v(xhigh.rsta) at=2u
meas tran chgb_high_start_v find v(xhigh.chgb) at=2u
meas tran rstb_high_start_v find v(xhigh.rstb) at=2u
meas tran chga_low_start_v find v(xlow.chga) at=2u
meas tran rsta_low_start_v find v(xlow.rsta) at=2u
meas tran chgb_low_start_v find v(xlow.chgb) at=2u
meas tran rstb_low_start_v find v(xlow.rstb) at=2u
meas tran set_max_v max v(xhigh.set) from=tlive to=2u
meas tran rst_max_v max v(xhigh.rst) from=tlive to=2u
meas tran isupply avg i(vsupply) from=1.8u to=2u
meas tran icomp avg i(vcomp) from=1.8u to=2u
let idd_na = -isupply * 1e9
let idd_comp_na = -icomp * 1e9
echo "clk_high_start_max_v = $&clk_high_start_max_v"
echo "clk_low_start_max_v = $&clk_low_start_max_v"
echo "set_max_v = $&set_max_v"
echo "rst_max_v = $&rst_max_v"
let clk_full_low_ns = tclkfull * 1e9
echo "clk_full_low_ns = $&clk_full_low_ns"
echo "idd_na = $&idd_na"
echo "idd_comp_na = $&idd_comp_na"
.endc
.end
