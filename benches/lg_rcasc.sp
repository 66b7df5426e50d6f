regulated-cascode loop gain on the whole core, opened at one cut
.include benches/quarter_string.spice

* meas.loops writes core_open, the core with one cut, and runs this deck
* once for each cut. With cut=1 the cascode gate of output A or of the
* reference side is cut from its gain stage (ports LOUT, the gain stage,
* and LIN, the gate). With cut=2 the reference cascode's drain is cut from
* PB (port LOUT, and the gain stage's output GREF for observation), so that
* the diode loop and the cascode loop are opened together; the follower
* drives LOUT and every gate on PB sits on LIN. The
* core is fed by the V-to-I converter, follower and string at code 28, or
* at a quarter of that current with quarter=1.
.param cut=1
.param quarter=0
vsupply vdd 0 {vdd}

* enable held high through the kit cells
ven en_source 0 {vdd}
ren en_source en 1k
xeni eni en vdd 0 sg13g2_buf_1
xenib enib en vdd 0 sg13g2_inv_1

* ramp A charging, ramp B in reset
vhigh high 0 {vdd}
vlow low 0 0
rchg high chg 1k
rrst low rst 1k
xsetload set_load set vdd 0 sg13g2_inv_1
xrstload rst_load rstout vdd 0 sg13g2_inv_1

* ramp A held through a choke, so that its capacitor still loads the loop.
* The choke and the 2 pF ramp resonate, and a 1 H choke put a notch at
* 112 kHz into the loop gain at PB that passed close to -1, so the choke is
* 100 H, damped by 1 MOhm, and the resonance sits near 11 kHz with a Q of 0.14.
vhold hold 0 0.05
lhold hold rampa 100
rhold hold rampa 1meg

* reference filters of the IP
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u b=0
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u

.if (cut == 1)
xopen vdd 0 pb vrefc eni enib chg rst rst chg set rstout lout lin rampa core_open
xamp vdd 0 vrefa sense force iin fg pb enib vtoi_amp
xstart vdd 0 pb fg eni enib eni nocur startup
rw_iin iin pb 5
cw_pb pb 0 20f
vinj lin lout dc 0 ac 0
iinj 0 lin dc 0 ac 0
.nodeset v(fg)=0.7 v(pb)=0.7
.else
xopen vdd 0 lin vrefc eni enib chg rst rst chg set rstout lout gref rampa core_open
xamp vdd 0 vrefa sense force iin fg lin enib vtoi_amp
xstart vdd 0 lin fg eni enib eni nocur startup
rw_iin iin lout 5
cw_pb lin 0 20f
vinj lin lout dc 0 ac 0
iinj 0 lin dc 0 ac 0
.nodeset v(fg)=0.7 v(lin)=0.7 v(lout)=0.7
.endif
xnocur nocur_load nocur vdd 0 sg13g2_inv_1

* string at code 28 (C3 and F4), selects through 1 kOhm
.if (quarter == 1)
xstring force quarter_string
rsense force sense 1
.else
rselect high select 1k
rdeselect low deselect 1k
xstring force sense 0 deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
.endif

.control
* the loop gain of each ramp level goes to loop_LEVEL.raw, read by meas.loops
foreach level 0.05 0.35
  alter vhold dc = $level

  * voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 10g
  let tv = -v(lout) / v(lin)
  set voltplot = $curplot

  * current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 10g
  let ti = i(vinj) / (1 - i(vinj))

  * Middlebrook double injection
  let loop = ({$voltplot}.tv * ti - 1) / ({$voltplot}.tv + ti + 2)
  set rawfile = loop_{$level}.raw
  write $rawfile loop
end
.endc
.end
