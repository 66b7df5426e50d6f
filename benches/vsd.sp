mirror devices' VSD against their VDS(sat), codes 0 and 63 and a quarter current
.include benches/quarter_string.spice

* Two copies of the current path: the V-to-I converter with the trim string
* (codes 0 and 63), and one with four series copies of the string's code-28
* resistance (a quarter current). Each drives the mirror, both capacitors and
* both comparators as schematic cells, so that PSP's vds and vdss of every
* mirror device can be read by name. The copies share only the supply, the
* reference and the logic lines.

vsupply vdd 0 {vdd}

* filtered reference, as on the IP
vref vref_source 0 0.3
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u b=0
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u b=0
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u

* enable held high through the kit cells
ven en_source 0 {vdd}
ren en_source en 1k
xeni eni en vdd 0 sg13g2_buf_1
xenib enib en vdd 0 sg13g2_inv_1

* switch lines through 1 kOhm, output A charging to begin with
vchga chga_source 0 {vdd}
vrsta rsta_source 0 0
vchgb chgb_source 0 0
vrstb rstb_source 0 {vdd}
rchga chga_source chga 1k
rrsta rsta_source rsta 1k
rchgb chgb_source chgb 1k
rrstb rstb_source rstb 1k

* trim string selects through 1 kOhm, code 0 to begin with
vc0 c0_source 0 {vdd}
vc7 c7_source 0 0
vf0 f0_source 0 {vdd}
vf7 f7_source 0 0
rc0 c0_source c0 1k
rc7 c7_source c7 1k
rf0 f0_source f0 1k
rf7 f7_source f7 1k
rdeselect 0 deselect 1k

* ramps held at their level, the one in reset at 0 V
vrampa rampa_hold 0 0.05
vrampb rampb_hold 0 0

* full current, from the trim string
xampf vdd 0 vrefa sensef forcef iinf fgf pbf enib vtoi_amp
xstringf forcef sensef 0 c0 deselect deselect deselect deselect deselect deselect c7
+ f0 deselect deselect deselect deselect deselect deselect f7 rstring
rw_iinf iinf pbf 5
xmirf vdd 0 pbf outaf outbf eni enib mirror
xcapaf vdd 0 outaf rampaf chga rsta tcap
xcapbf vdd 0 outbf rampbf chgb rstb tcap
xcompaf vdd 0 rampaf vrefc pbf enib setf comp
xcompbf vdd 0 rampbf vrefc pbf enib rstf comp
xsetloadf setf_load setf vdd 0 sg13g2_inv_1
xrstloadf rstf_load rstf vdd 0 sg13g2_inv_1
rholdaf rampa_hold rampaf 1
rholdbf rampb_hold rampbf 1

* quarter current, four code-28 resistances in series
xampq vdd 0 vrefa forceq forceq iinq fgq pbq enib vtoi_amp
xstringq forceq quarter_string
rw_iinq iinq pbq 5
xmirq vdd 0 pbq outaq outbq eni enib mirror
xcapaq vdd 0 outaq rampaq chga rsta tcap
xcapbq vdd 0 outbq rampbq chgb rstb tcap
xcompaq vdd 0 rampaq vrefc pbq enib setq comp
xcompbq vdd 0 rampbq vrefc pbq enib rstq comp
xsetloadq setq_load setq vdd 0 sg13g2_inv_1
xrstloadq rstq_load rstq vdd 0 sg13g2_inv_1
rholdaq rampa_hold rampaq 1
rholdbq rampb_hold rampbq 1

.csparam supply={vdd}

.nodeset v(fgf)=0.7 v(forcef)=0.3 v(sensef)=0.3 v(pbf)=0.7 v(iinf)=0.7
.nodeset v(fgq)=0.6 v(forceq)=0.3 v(pbq)=0.8 v(iinq)=0.8

.control
* one line per mirror device and case, read by meas.vsd: the copy (f full,
* q quarter), the code, the charging output (1 for A, 2 for B), the level
foreach code 0 63
  if $code = 63
    alter vc0 dc = 0
    alter vf0 dc = 0
    alter vc7 dc = $&supply
    alter vf7 dc = $&supply
  end
  foreach charging 1 2
    let high_a = supply * (2 - $charging)
    let high_b = supply * ($charging - 1)
    alter vchga dc = $&high_a
    alter vrstb dc = $&high_a
    alter vchgb dc = $&high_b
    alter vrsta dc = $&high_b
    foreach level 0.05 0.35
      let level_a = $level * (2 - $charging)
      let level_b = $level * ($charging - 1)
      alter vrampa dc = $&level_a
      alter vrampb dc = $&level_b
      op
      foreach copy f q
        foreach side ref outa outb
          let vds = @n.xmir{$copy}.x{$side}.xmain.nsg13_lv_pmos[vds]
          let vdss = @n.xmir{$copy}.x{$side}.xmain.nsg13_lv_pmos[vdss]
          let ids = @n.xmir{$copy}.x{$side}.xmain.nsg13_lv_pmos[ids]
          echo "mirror_device $copy $code $charging $level $side vds $&vds vdss $&vdss ids $&ids"
        end
      end
    end
  end
end
.endc
.end
