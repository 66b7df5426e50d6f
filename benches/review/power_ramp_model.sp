agrin-tick supply ramps with the timing loop from the model and the power-on clear, start-up, V-to-I converter and logic as transistors

* 0: VREF present, 1: VREF at 0 V, 2: VREF at a quarter of VDD, 3: VREF 5 us after the ramp ends
.param vrefcase=0
.param with_present={vrefcase == 0 ? 1 : 0} with_proportional={vrefcase == 2 ? 1 : 0} with_late={vrefcase == 3 ? 1 : 0}

* supply: six corners of a piecewise-linear shape, written by meas.power_ramp
.param s0=0
.param d1=1m
.param s1={vdd}
.param d2=1.1m
.param s2={vdd}
.param d3=1.2m
.param s3={vdd}
.param d4=1.3m
.param s4={vdd}
.param d5={d4 + 10u}
.param s5={vdd}
.param late={d1 + 5u}
.param tstop=1.1m
.param tmax=20n

* the run ends as in benches/review/power_ramp.sp
.param rises=1
.param edges=6
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam rises={rises}
.csparam edges={edges}
.csparam high={0.8 * vdd}
.csparam low={0.2 * vdd}
.csparam ready_high={0.45}
.csparam ready_low={0.2}

* timing loop of the model at the corner's fit (model.fit), its latch held by
* the transistors' clear. The comparators' tanh is ten times wider than the
* default and CLK's edge is near the buffer's, because with the defaults the
* runs stopped with "timestep too small" at a CLK fall within a few periods
* of the release. With the 0.3 ns edge the period at tt stayed within 0.1 %
* of the fit.
.param r=13.87e3
.param k=1
.param c=2.115p
.param vtoi_offset=-0.68m
.param comp_offset=14.23m
.param comp_delay=0.218n
.param latch_delay=0.21n
.param start_level=1.95m

vdd vdd 0 pwl(0 {s0} {d1} {s1} {d2} {s2} {d3} {s3} {d4} {s4} {d5} {s5})
vpresent present 0 0.3
eproportional proportional 0 vdd 0 0.25
vlate late_source 0 pwl(0 0 {late} 0 {late + 1n} 0.3)
bvref vref_source 0 v = {with_present} * v(present) + {with_proportional} * v(proportional) + {with_late} * v(late_source)
rvref vref_source vref 10k
ren vdd en 1k

* trim pins strapped to code 28 through 1 kOhm, following the supply
rt5 0 t5 1k
rt4 vdd t4 1k
rt3 vdd t3 1k
rt2 vdd t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* reference filters as on the IP
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u b=0
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u

* current reference, start-up and the mirror, whose outputs run into
* resistors near the mean ramp level; four PMOS gates stand for the
* comparators' tails and second stages on PB
xamp vdd 0 vrefa sense force iin fg pb enib vtoi_amp
xstring force sense 0 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 rstring
xstart vdd 0 pb fg eni enib refok nocur startup
xmirror vdd 0 pb outa outb eni enib mirror
rw_iin iin pb 5
xrouta outa 0 0 rppd w=1u l=38u b=0
xroutb outb 0 0 rppd w=1u l=38u b=0
xpbload1 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload2 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload3 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload4 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* power-on clear and control logic as on the IP
xpor vdd 0 eni vrefa porb refok ready por
xcontrol vdd 0 en clk nocur porb t0 t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c5 c6 c7
+ f0 f1 f2 f3 f4 f5 f6 f7 ready eni enib osc_ctrl
nosc vdd 0 eni vrefc clk model_nocur model_porb porb oscillator
.model oscillator agrin_tick_model external_clear=1 r={r} k={k} c={c} vtoi_offset={vtoi_offset}
+ comp_offset={comp_offset} comp_delay={comp_delay} latch_delay={latch_delay} start_level={start_level}
+ comp_width=5m clk_edge=0.3n

* wire estimates as on the IP
cw_pb pb 0 20f
cw_eni eni 0 20f
cw_enib enib 0 20f
cw_porb porb 0 10f
cw_refok refok 0 10f
cw_vrefpor vrefa 0 10f

* CLK load: 50 fF and one kit cell input; READY into one kit cell
cclk clk 0 50f
xclkload clk_load clk vdd 0 sg13g2_inv_1
xreadyload ready_load ready vdd 0 sg13g2_inv_1

.options noopiter

.control
save v(clk) v(ready) v(vdd) v(porb) v(nocur) i(vdd)
let count = 0
stop when v(ready) > $&ready_high
tran 1n $&tstop 0 $&tmax
while vecmax(time) < tstop - 1e-12
  let count = count + 1
  delete all
  if count >= rises
    break
  end
  stop when v(ready) < $&ready_low
  resume
  delete all
  if vecmax(time) > tstop - 1e-12
    break
  end
  stop when v(ready) > $&ready_high
  resume
end
if vecmax(time) < tstop - 1e-12
  if edges > 0
    let rising = 0
    while rising < edges
      delete all
      stop when v(clk) < $&low
      resume
      delete all
      stop when v(clk) > $&high
      resume
      if vecmax(time) > tstop - 1e-12
        break
      end
      let rising = rising + 1
    end
  else
    delete all
    stop when v(ready) < $&ready_low
    resume
  end
end
write power_ramp.raw v(clk) v(ready) v(vdd) v(porb) v(nocur) i(vdd)
.endc
.end
