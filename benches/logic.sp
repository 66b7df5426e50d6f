agrin-tick control logic around the oscillator model

* supply: a 4 us ramp from 0 V with EN tied high, then a dip to 0.7 V
vdd vdd 0 pwl(0 0 4u 1.2 23.5u 1.2 23.6u 0.7 24.6u 0.7 24.7u 1.2)

* VREF present from the start, lost from 19.5 to 21.5 us with the supply good
.param vref_lost=0
vref vref 0 pwl(0 0.3 19.5u 0.3 19.51u {vref_lost} 21.5u {vref_lost} 21.51u 0.3)

* EN, as a fraction of the supply: tied high through the ramp, low from 5 to
* 5.5 us, then eight pulses whose high time is 1.2 us plus 8 ns more each (an
* eighth of a period), so that EN falls at eight phases of CLK, each followed
* by 0.3 us low; high from 17.725 us on
vlevel level 0 pwl(0 1 5u 1 5.001u 0 5.5u 0 5.501u 1
+ 6.7u 1 6.701u 0 7u 0 7.001u 1 8.208u 1 8.209u 0 8.508u 0 8.509u 1
+ 9.724u 1 9.725u 0 10.024u 0 10.025u 1 11.248u 1 11.249u 0 11.548u 0 11.549u 1
+ 12.78u 1 12.781u 0 13.08u 0 13.081u 1 14.32u 1 14.321u 0 14.62u 0 14.621u 1
+ 15.868u 1 15.869u 0 16.168u 0 16.169u 1 17.424u 1 17.425u 0 17.724u 0 17.725u 1)
ben en 0 v=v(vdd)*v(level)

* trim code 28
.param code=28

* oscillator model (model/agrin_tick.va) at its typical parameters, with the
* VREF-present threshold of its power-on clear as a fraction of the supply
.param vref_present=0.15
.model oscillator agrin_tick_model vref_present={vref_present}
nosc vdd 0 eni vref clk nocur porb vdd oscillator

* control logic in Icarus; its inputs are high above half the supply and its
* outputs swing to the supply
bin_en en_u 0 v=0.5*(1+tanh((v(en)-0.5*v(vdd)-0.01)/0.005))
bin_clk clk_u 0 v=0.5*(1+tanh((v(clk)-0.5*v(vdd)-0.01)/0.005))
bin_nocur nocur_u 0 v=0.5*(1+tanh((v(nocur)-0.5*v(vdd)-0.01)/0.005))
bin_porb porb_u 0 v=0.5*(1+tanh((v(porb)-0.5*v(vdd)-0.01)/0.005))
atobits [en_u clk_u nocur_u porb_u] [en_d clk_d nocur_d por_n_d] half
atrim [t5 t4 t3 t2 t1 t0] [t5_d t4_d t3_d t2_d t1_d t0_d] half
.model half adc_bridge(in_low=0.5 in_high=0.5)
vt5 t5 0 {floor(code/32)}
vt4 t4 0 {floor(code/16)-2*floor(code/32)}
vt3 t3 0 {floor(code/8)-2*floor(code/16)}
vt2 t2 0 {floor(code/4)-2*floor(code/8)}
vt1 t1 0 {floor(code/2)-2*floor(code/4)}
vt0 t0 0 {code-2*floor(code/2)}

actl [en_d clk_d nocur_d por_n_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [c7 c6 c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 ready_d eni_d enib_d] control
.model control d_cosim simulation="ivlng" sim_args=["osc_ctrl.vvp"]

atolevels [ready_d eni_d] [ready_u eni_u] unit
.model unit dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
bready ready 0 v=v(vdd)*v(ready_u)
beni eni 0 v=v(vdd)*v(eni_u)

.control
save v(vdd) v(vref) v(en) v(clk) v(ready) v(eni) v(nocur) v(porb)
tran 0.5n 27u
write logic.raw v(vdd) v(vref) v(en) v(clk) v(ready) v(eni) v(nocur) v(porb)
.endc
.end
