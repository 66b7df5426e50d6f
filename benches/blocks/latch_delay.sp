latch and switch-driver delay at both supply ends

.subckt drive VDD VSS IN OUT
* comparator output inverter, fed through a small inverter for a real edge
xslown b IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslowp b IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoutn OUT b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutp OUT b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff OUT VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwire OUT VSS 5f
.ends

.subckt bench VDD VSS INSET INRST
xdset VDD VSS INSET set drive
xdrst VDD VSS INRST rst drive
xlatch VDD VSS set rst VDD VDD q chga rsta chgb rstb srlatch
xbuf yq q VDD VSS sg13g2_inv_1
cwq q VSS 5f
* both capacitors with their switches, fed from the mirror's 20 uA
xcapa VDD VSS outa rampa chga rsta tcap
xcapb VDD VSS outb rampb chgb rstb tcap
iouta VDD outa 20u
ioutb VDD outb 20u
cwchga chga VSS 6f
cwrsta rsta VSS 6f
cwchgb chgb VSS 6f
cwrstb rstb VSS 6f
.ends

* one copy at each supply end; the bench sets its own supplies
vlow vl 0 1.08
vhigh vh 0 1.32
vsetl sl 0 pwl(0 0 5n 0 5.05n 1.08 10n 1.08 10.05n 0)
vrstl rl 0 pwl(0 0 1n 0 1.05n 1.08 2n 1.08 2.05n 0 20n 0 20.05n 1.08 25n 1.08 25.05n 0)
vseth sh 0 pwl(0 0 5n 0 5.05n 1.32 10n 1.32 10.05n 0)
vrsth rh 0 pwl(0 0 1n 0 1.05n 1.32 2n 1.32 2.05n 0 20n 0 20.05n 1.32 25n 1.32 25.05n 0)
xl vl 0 sl rl bench
xh vh 0 sh rh bench

.save v(xl.set) v(xl.rst) v(xl.q) v(xl.chga) v(xl.rsta) v(xl.chgb) v(xl.rstb) v(xh.set) v(xh.rst) v(xh.q) v(xh.chga) v(xh.rsta) v(xh.chgb) v(xh.rstb)

.control
tran 2p 30n
* 1.08 V
meas tran t_set_l when v(xl.set)=0.54 rise=1 td=4n
meas tran t_set_q_l when v(xl.q)=0.54 rise=1 td=4n
meas tran t_set_rsta_l when v(xl.rsta)=0.54 rise=1 td=4n
meas tran t_set_chga_l when v(xl.chga)=0.54 fall=1 td=4n
meas tran t_set_chgb_l when v(xl.chgb)=0.54 rise=1 td=4n
meas tran t_set_rstb_l when v(xl.rstb)=0.54 fall=1 td=4n
meas tran t_rst_l when v(xl.rst)=0.54 rise=1 td=19n
meas tran t_rst_q_l when v(xl.q)=0.54 fall=1 td=19n
meas tran t_rst_rsta_l when v(xl.rsta)=0.54 fall=1 td=19n
meas tran t_rst_chga_l when v(xl.chga)=0.54 rise=1 td=19n
meas tran t_rst_chgb_l when v(xl.chgb)=0.54 fall=1 td=19n
meas tran t_rst_rstb_l when v(xl.rstb)=0.54 rise=1 td=19n
* 1.32 V
meas tran t_set_h when v(xh.set)=0.66 rise=1 td=4n
meas tran t_set_q_h when v(xh.q)=0.66 rise=1 td=4n
meas tran t_set_rsta_h when v(xh.rsta)=0.66 rise=1 td=4n
meas tran t_set_chga_h when v(xh.chga)=0.66 fall=1 td=4n
meas tran t_set_chgb_h when v(xh.chgb)=0.66 rise=1 td=4n
meas tran t_set_rstb_h when v(xh.rstb)=0.66 fall=1 td=4n
meas tran t_rst_h when v(xh.rst)=0.66 rise=1 td=19n
meas tran t_rst_q_h when v(xh.q)=0.66 fall=1 td=19n
meas tran t_rst_rsta_h when v(xh.rsta)=0.66 fall=1 td=19n
meas tran t_rst_chga_h when v(xh.chga)=0.66 rise=1 td=19n
meas tran t_rst_chgb_h when v(xh.chgb)=0.66 fall=1 td=19n
meas tran t_rst_rstb_h when v(xh.rstb)=0.66 rise=1 td=19n

let set_q_ns_1v08 = (t_set_q_l - t_set_l) * 1e9
let set_q_ns_1v32 = (t_set_q_h - t_set_h) * 1e9
let set_q_change_ps = (set_q_ns_1v08 - set_q_ns_1v32) * 1e3
echo "set_q_ns_1v08 = $&set_q_ns_1v08"
echo "set_q_ns_1v32 = $&set_q_ns_1v32"
echo "set_q_change_ps = $&set_q_change_ps"
let set_rsta_ns_1v08 = (t_set_rsta_l - t_set_l) * 1e9
let set_rsta_ns_1v32 = (t_set_rsta_h - t_set_h) * 1e9
let set_rsta_change_ps = (set_rsta_ns_1v08 - set_rsta_ns_1v32) * 1e3
echo "set_rsta_ns_1v08 = $&set_rsta_ns_1v08"
echo "set_rsta_ns_1v32 = $&set_rsta_ns_1v32"
echo "set_rsta_change_ps = $&set_rsta_change_ps"
let set_chga_ns_1v08 = (t_set_chga_l - t_set_l) * 1e9
let set_chga_ns_1v32 = (t_set_chga_h - t_set_h) * 1e9
let set_chga_change_ps = (set_chga_ns_1v08 - set_chga_ns_1v32) * 1e3
echo "set_chga_ns_1v08 = $&set_chga_ns_1v08"
echo "set_chga_ns_1v32 = $&set_chga_ns_1v32"
echo "set_chga_change_ps = $&set_chga_change_ps"
let set_chgb_ns_1v08 = (t_set_chgb_l - t_set_l) * 1e9
let set_chgb_ns_1v32 = (t_set_chgb_h - t_set_h) * 1e9
let set_chgb_change_ps = (set_chgb_ns_1v08 - set_chgb_ns_1v32) * 1e3
echo "set_chgb_ns_1v08 = $&set_chgb_ns_1v08"
echo "set_chgb_ns_1v32 = $&set_chgb_ns_1v32"
echo "set_chgb_change_ps = $&set_chgb_change_ps"
let set_rstb_ns_1v08 = (t_set_rstb_l - t_set_l) * 1e9
let set_rstb_ns_1v32 = (t_set_rstb_h - t_set_h) * 1e9
let set_rstb_change_ps = (set_rstb_ns_1v08 - set_rstb_ns_1v32) * 1e3
echo "set_rstb_ns_1v08 = $&set_rstb_ns_1v08"
echo "set_rstb_ns_1v32 = $&set_rstb_ns_1v32"
echo "set_rstb_change_ps = $&set_rstb_change_ps"
let rst_q_ns_1v08 = (t_rst_q_l - t_rst_l) * 1e9
let rst_q_ns_1v32 = (t_rst_q_h - t_rst_h) * 1e9
let rst_q_change_ps = (rst_q_ns_1v08 - rst_q_ns_1v32) * 1e3
echo "rst_q_ns_1v08 = $&rst_q_ns_1v08"
echo "rst_q_ns_1v32 = $&rst_q_ns_1v32"
echo "rst_q_change_ps = $&rst_q_change_ps"
let rst_rsta_ns_1v08 = (t_rst_rsta_l - t_rst_l) * 1e9
let rst_rsta_ns_1v32 = (t_rst_rsta_h - t_rst_h) * 1e9
let rst_rsta_change_ps = (rst_rsta_ns_1v08 - rst_rsta_ns_1v32) * 1e3
echo "rst_rsta_ns_1v08 = $&rst_rsta_ns_1v08"
echo "rst_rsta_ns_1v32 = $&rst_rsta_ns_1v32"
echo "rst_rsta_change_ps = $&rst_rsta_change_ps"
let rst_chga_ns_1v08 = (t_rst_chga_l - t_rst_l) * 1e9
let rst_chga_ns_1v32 = (t_rst_chga_h - t_rst_h) * 1e9
let rst_chga_change_ps = (rst_chga_ns_1v08 - rst_chga_ns_1v32) * 1e3
echo "rst_chga_ns_1v08 = $&rst_chga_ns_1v08"
echo "rst_chga_ns_1v32 = $&rst_chga_ns_1v32"
echo "rst_chga_change_ps = $&rst_chga_change_ps"
let rst_chgb_ns_1v08 = (t_rst_chgb_l - t_rst_l) * 1e9
let rst_chgb_ns_1v32 = (t_rst_chgb_h - t_rst_h) * 1e9
let rst_chgb_change_ps = (rst_chgb_ns_1v08 - rst_chgb_ns_1v32) * 1e3
echo "rst_chgb_ns_1v08 = $&rst_chgb_ns_1v08"
echo "rst_chgb_ns_1v32 = $&rst_chgb_ns_1v32"
echo "rst_chgb_change_ps = $&rst_chgb_change_ps"
let rst_rstb_ns_1v08 = (t_rst_rstb_l - t_rst_l) * 1e9
let rst_rstb_ns_1v32 = (t_rst_rstb_h - t_rst_h) * 1e9
let rst_rstb_change_ps = (rst_rstb_ns_1v08 - rst_rstb_ns_1v32) * 1e3
echo "rst_rstb_ns_1v08 = $&rst_rstb_ns_1v08"
echo "rst_rstb_ns_1v32 = $&rst_rstb_ns_1v32"
echo "rst_rstb_change_ps = $&rst_rstb_change_ps"

* make before break: the line that turns on leads the one that turns off
let overlap_set_a_ns_1v08 = (t_set_chga_l - t_set_rsta_l) * 1e9
let overlap_set_b_ns_1v08 = (t_set_rstb_l - t_set_chgb_l) * 1e9
let overlap_rst_a_ns_1v08 = (t_rst_rsta_l - t_rst_chga_l) * 1e9
let overlap_rst_b_ns_1v08 = (t_rst_chgb_l - t_rst_rstb_l) * 1e9
echo "overlap_set_a_ns_1v08 = $&overlap_set_a_ns_1v08"
echo "overlap_set_b_ns_1v08 = $&overlap_set_b_ns_1v08"
echo "overlap_rst_a_ns_1v08 = $&overlap_rst_a_ns_1v08"
echo "overlap_rst_b_ns_1v08 = $&overlap_rst_b_ns_1v08"
let overlap_set_a_ns_1v32 = (t_set_chga_h - t_set_rsta_h) * 1e9
let overlap_set_b_ns_1v32 = (t_set_rstb_h - t_set_chgb_h) * 1e9
let overlap_rst_a_ns_1v32 = (t_rst_rsta_h - t_rst_chga_h) * 1e9
let overlap_rst_b_ns_1v32 = (t_rst_chgb_h - t_rst_rstb_h) * 1e9
echo "overlap_set_a_ns_1v32 = $&overlap_set_a_ns_1v32"
echo "overlap_set_b_ns_1v32 = $&overlap_set_b_ns_1v32"
echo "overlap_rst_a_ns_1v32 = $&overlap_rst_a_ns_1v32"
echo "overlap_rst_b_ns_1v32 = $&overlap_rst_b_ns_1v32"

* ramp start after each edge, and its supply change
let start_ns_1v08 = max(set_rstb_ns_1v08, rst_rsta_ns_1v08)
let start_ns_1v32 = max(set_rstb_ns_1v32, rst_rsta_ns_1v32)
let switch_max_ns_1v08 = max(max(max(set_rsta_ns_1v08, set_chga_ns_1v08), max(set_chgb_ns_1v08, set_rstb_ns_1v08)), max(max(rst_rsta_ns_1v08, rst_chga_ns_1v08), max(rst_chgb_ns_1v08, rst_rstb_ns_1v08)))
let start_change_ps = (start_ns_1v08 - start_ns_1v32) * 1e3
echo "start_ns_1v08 = $&start_ns_1v08"
echo "start_ns_1v32 = $&start_ns_1v32"
echo "switch_max_ns_1v08 = $&switch_max_ns_1v08"
echo "start_change_ps = $&start_change_ps"
.endc
.end
