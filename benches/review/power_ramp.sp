agrin-tick supply ramps and dips with EN tied high, READY against the CLK periods
.include ip/agrin_tick.spice

* 0: VREF present, 1: VREF at 0 V, 2: VREF at a quarter of VDD, 3: VREF 5 us after the ramp ends
.param vrefcase=0
.param with_present={vrefcase == 0 ? 1 : 0} with_proportional={vrefcase == 2 ? 1 : 0} with_late={vrefcase == 3 ? 1 : 0}

* supply: six corners of a piecewise-linear shape, written by meas.power_ramp
* for a ramp from 0 V, a fall from the corner's supply, or a dip and return
.param s0=0
.param d1=10u
.param s1={vdd}
.param d2=20u
.param s2={vdd}
.param d3=30u
.param s3={vdd}
.param d4=40u
.param s4={vdd}
.param d5={d4 + 10u}
.param s5={vdd}
.param late={d1 + 5u}
.param tstop=50u

* a start at the corner's supply begins from a running oscillator
.param running=0

* the run ends after this many READY rises and then the CLK edges given by
* edges, or at the READY fall that follows them when edges is 0
.param rises=1
.param edges=6
.csparam tstop={tstop}
.csparam rises={rises}
.csparam edges={edges}
.csparam high={0.8 * vdd}
.csparam low={0.2 * vdd}
.csparam ready_high={0.45}
.csparam ready_low={0.2}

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

xdut vdd 0 en vref t5 t4 t3 t2 t1 t0 clk ready agrin_tick

* CLK load: 50 fF and one kit cell input; READY into one kit cell
cclk clk 0 50f
xclkload clk_load clk vdd 0 sg13g2_inv_1
xreadyload ready_load ready vdd 0 sg13g2_inv_1

* A start at full supply holds the power-on clear released while the
* operating point is found, which it otherwise lacks at ss_cold, with the
* latch reset and both ramps empty, as the frequency benches do.
.options noopiter
.ic v(xdut.porb)={running * vdd} v(xdut.q)=0 v(xdut.xcore.rampa)=0 v(xdut.xcore.rampb)=0

.control
save v(clk) v(ready) v(vdd) v(xdut.porb) v(xdut.nocur) i(vdd)

* READY rises, then falls unless it was the last rise, and after the last
* rise the CLK edges are counted (ngspice names the first stop "Too many
* iterations without convergence")
let count = 0
stop when v(ready) > $&ready_high
tran 1n $&tstop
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
write power_ramp.raw v(clk) v(ready) v(vdd) v(xdut.porb) v(xdut.nocur) i(vdd)
.endc
.end
