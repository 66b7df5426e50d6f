regulated-cascode loop gain, output side loaded by its ramp

vsupply vdd 0 {vdd}
veni eni 0 {vdd}
venib enib 0 0

* the V-to-I follower is replaced by an ideal 20 uA sink, its value at code 28
iref iin 0 20u

* mirror rebuilt from its own cells with output A opened between its gain
* stage and its cascode gate; the zero-volt injection sources keep the dc path
xbias vdd 0 iin nb enib mirror_bias
xref vdd 0 iin nb eni iin gref gref mirror_side
xouta vdd 0 iin nb eni outa gout gin mirror_side
xoutb vdd 0 iin nb eni outb gb gb mirror_side
xpbup iin eni vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_pb iin 0 10f
cw_outa outa 0 5f
cw_outb outb 0 5f
vinj gin gout dc 0 ac 1
iinj 0 gin dc 0 ac 0

* ramp A charging, ramp B in reset
xcapa vdd 0 outa rampa vdd 0 tcap
xcapb vdd 0 outb rampb 0 vdd tcap

* the ramp is held at its level through a choke, so that its capacitor still
* loads the loop
vhold hold 0 0.05
lhold hold rampa 1

.control
save v(gout) v(gin) i(vinj)
let pm_worst = 1000
let ugf_worst = 0
let gain_worst = 1000
foreach level 0.05 0.35
  alter vhold dc = $level

  * voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 10g
  let tv = -v(gout) / v(gin)
  set voltplot = $curplot

  * current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 10g
  let ti = i(vinj) / (1 - i(vinj))
  let tv = {$voltplot}.tv

  * Middlebrook double injection
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase find loop_ph at=ugf
  let pm = 180 + phase
  let gain0 = loop_db[0]
  echo "ramp at $level V: pm $&pm deg, ugf $&ugf Hz, dc gain $&gain0 dB"
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = ugf
  end
  if gain0 < gain_worst
    let gain_worst = gain0
  end
end

let ugf_mhz = ugf_worst / 1e6
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&gain_worst"
.endc
.end
