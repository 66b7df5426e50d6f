regulated-cascode loop gains on the whole core, output A and the reference side

* meas.loops writes core_open_a and core_open_r, two copies of the core with
* one cascode gate each cut from its gain stage (ports GOUT, GIN, RAMPA added)
vsupply vdd 0 {vdd}
veni eni 0 {vdd}
venib enib 0 0

* the V-to-I follower is replaced by an ideal 20 uA sink, its value at code 28
iref pb 0 20u
iref_r pb_r 0 20u
vrefc vrefc 0 0.3

* ramp A charging, ramp B in reset, in both copies
vcharge charge 0 {vdd}
vlow low 0 0
xopen_a vdd 0 pb vrefc eni enib charge low low charge set rst gout gin rampa core_open_a
xopen_r vdd 0 pb_r vrefc eni enib charge low low charge set_r rst_r gout_r gin_r rampa_r core_open_r
xsetload set_load set vdd 0 sg13g2_inv_1
xrstload rst_load rst vdd 0 sg13g2_inv_1
xsetload_r set_load_r set_r vdd 0 sg13g2_inv_1
xrstload_r rst_load_r rst_r vdd 0 sg13g2_inv_1

* the zero-volt injection sources keep the dc path across each cut
vinj gin gout dc 0 ac 0
iinj 0 gin dc 0 ac 0
vinj_r gin_r gout_r dc 0 ac 0
iinj_r 0 gin_r dc 0 ac 0

* the ramp is held at its level through a choke, so that its capacitor still
* loads the loop
vhold hold 0 0.05
lhold hold rampa 1
lhold_r hold rampa_r 1

.control
let pm_a_worst = 1000
let pm_r_worst = 1000
let ugf_a_worst = 0
let ugf_r_worst = 0
let gain_a_worst = 1000
let gain_r_worst = 1000
foreach level 0.05 0.35
  alter vhold dc = $level

  * voltage injection, both copies at once; they share only ideal sources
  alter vinj acmag = 1
  alter vinj_r acmag = 1
  alter iinj acmag = 0
  alter iinj_r acmag = 0
  ac dec 20 1 10g
  let tv_a = -v(gout) / v(gin)
  let tv_r = -v(gout_r) / v(gin_r)
  set voltplot = $curplot

  * current injection
  alter vinj acmag = 0
  alter vinj_r acmag = 0
  alter iinj acmag = 1
  alter iinj_r acmag = 1
  ac dec 20 1 10g
  let ti_a = i(vinj) / (1 - i(vinj))
  let ti_r = i(vinj_r) / (1 - i(vinj_r))
  let tv_a = {$voltplot}.tv_a
  let tv_r = {$voltplot}.tv_r

  * Middlebrook double injection, output A
  let loop_a = (tv_a * ti_a - 1) / (tv_a + ti_a + 2)
  let loop_a_db = db(loop_a)
  let loop_a_ph = 180 / pi * cph(loop_a)
  meas ac ugf_a when loop_a_db=0 fall=1
  meas ac phase_a find loop_a_ph at=ugf_a
  let pm_a = 180 + phase_a
  let gain0_a = loop_a_db[0]

  * reference side
  let loop_r = (tv_r * ti_r - 1) / (tv_r + ti_r + 2)
  let loop_r_db = db(loop_r)
  let loop_r_ph = 180 / pi * cph(loop_r)
  meas ac ugf_r when loop_r_db=0 fall=1
  meas ac phase_r find loop_r_ph at=ugf_r
  let pm_r = 180 + phase_r
  let gain0_r = loop_r_db[0]

  echo "ramp at $level V, output A: pm $&pm_a deg, ugf $&ugf_a Hz, dc gain $&gain0_a dB"
  echo "ramp at $level V, reference: pm $&pm_r deg, ugf $&ugf_r Hz, dc gain $&gain0_r dB"

  if pm_a < pm_a_worst
    let pm_a_worst = pm_a
    let ugf_a_worst = ugf_a
  end
  if pm_r < pm_r_worst
    let pm_r_worst = pm_r
    let ugf_r_worst = ugf_r
  end
  if gain0_a < gain_a_worst
    let gain_a_worst = gain0_a
  end
  if gain0_r < gain_r_worst
    let gain_r_worst = gain0_r
  end
end

* each side alone, then the worst of both
echo "pm_out_a_deg = $&pm_a_worst"
echo "dc_gain_out_a_db = $&gain_a_worst"
echo "pm_ref_deg = $&pm_r_worst"
echo "dc_gain_ref_db = $&gain_r_worst"
let pm_worst = pm_a_worst
let ugf_worst = ugf_a_worst
if pm_r_worst < pm_a_worst
  let pm_worst = pm_r_worst
  let ugf_worst = ugf_r_worst
end
let gain_worst = min(gain_a_worst, gain_r_worst)
let ugf_mhz = ugf_worst / 1e6
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&gain_worst"
.endc
.end
