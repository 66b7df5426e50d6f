start-up with VREF absent: one kick after EN, a steady no-current flag and the supply current

vsupply vdd 0 {vdd}

* filtered reference, as on the IP, held at 0 V
vref vref_source 0 0
rvref vref_source vref 10k
xrvref vref vrefa 0 rhigh w=0.5u l=7.3u
xcvref vrefa 0 cap_cmim w=36.5u l=36.5u

* EN edge of 1 ns through 1 kOhm
ven en_source 0 pwl(0 0 20n 0 21n {vdd})
ren en_source en 1k
xeni eni en vdd 0 sg13g2_buf_1
xenib enib en vdd 0 sg13g2_inv_1

* mirror with its outputs into resistors near the mean ramp level
xmirror vdd 0 pb outa outb eni enib mirror
rw_iin iin pb 5
xrouta outa 0 0 rppd w=1u l=38u b=0
xroutb outb 0 0 rppd w=1u l=38u b=0

* comparator tail and source gates on PB
xpbload1 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload2 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload3 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpbload4 vdd pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
cw_pb pb 0 20f

xamp vdd 0 vrefa sense force iin fg pb enib vtoi_amp
xstart vdd 0 pb fg eni enib refok nocur startup
xnocur nocur_load nocur vdd 0 sg13g2_inv_1

* the power-on clear gives REFOK; a supply source of its own keeps it out of
* the measured currents
vporsupply vdd_por 0 {vdd}
xpor vdd_por 0 eni vrefa porb refok ready por
xporbload porb_load porb vdd_por 0 sg13g2_inv_1
xreadydrive ready vdd_por vdd_por vdd_por 0 sg13g2_nor2_1
cw_refok refok 0 10f

* string at code 28 (C3 and F4), selects through 1 kOhm; its ground pin is metered
rselect vdd select 1k
rdeselect 0 deselect 1k
xstring force sense string_vss deselect deselect deselect select deselect deselect deselect deselect
+ deselect deselect deselect deselect select deselect deselect deselect rstring
vstring string_vss 0 0

.ic v(en)=0 v(fg)=0 v(pb)={vdd} v(iin)={vdd} v(force)=0 v(sense)=0
* disabled mirror: its floating internal nodes start at VDD
.ic v(xmirror.gref)={vdd} v(xmirror.ga)={vdd} v(xmirror.gb)={vdd} v(outa)=0 v(outb)=0

.control
save v(vdd) v(en) v(fg) v(nocur) v(refok) v(xstart.kickn) i(vsupply)
tran 0.1n 3u
write novref.raw v(vdd) v(en) v(fg) v(nocur) v(refok) v(xstart.kickn) i(vsupply)
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
.endc
.end
