start-up from an EN edge, V-to-I settling, no-current flag and kick leakage

vsupply vdd 0 {vdd}

* filtered reference, as on the IP
vref vref_source 0 0.3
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

* leakage fixture: a second start-up block, enabled with VREF present, with
* PB and FG held at the values that the transient ends on. Its own supply
* keeps it out of the EN-low current.
vholdsupply vdd_hold 0 {vdd}
rhold vdd_hold hold 1k
xholdi holdi hold vdd_hold 0 sg13g2_buf_1
xholdb holdb hold vdd_hold 0 sg13g2_inv_1
vpbhold pbhold 0 0.75
vfghold fghold 0 0.6
xleak vdd_hold 0 pbhold fghold holdi holdb holdi nocur_hold startup

.ic v(en)=0 v(fg)=0 v(pb)={vdd} v(iin)={vdd} v(force)=0 v(sense)=0
* disabled mirror: its floating internal nodes start at VDD
.ic v(xmirror.gref)={vdd} v(xmirror.ga)={vdd} v(xmirror.gb)={vdd} v(outa)=0 v(outb)=0

.control
save v(vdd) v(en) v(fg) v(pb) v(nocur) v(sense) i(vstring) i(vsupply) i(vfghold) v(pbhold) v(fghold)
tran 0.1n 1u
* the string current is read from the sense tap, which sees no displacement current
let half = v(vdd)[0] / 2
meas tran current_end avg i(vstring) from=900n to=1000n
meas tran sense_end avg v(sense) from=900n to=1000n
let current = v(sense) / sense_end * current_end
meas tran current_peak max current from=20n to=1000n
meas tran t_enable when v(en)=$&half rise=1
let current_half = current_end / 2
meas tran t_half when current=$&current_half rise=1
let deviation = abs(current / current_end - 1)
meas tran t_band when deviation=0.01 fall=last
meas tran t_flag when v(nocur)=$&half fall=1
meas tran pb_end avg v(pb) from=900n to=1000n
meas tran fg_end avg v(fg) from=900n to=1000n
meas tran supply_off avg i(vsupply) from=5n to=19n
let t_kick_ns = (t_half - t_enable) * 1e9
let t_settle_ns = (t_band - t_enable) * 1e9
let t_nocur_ns = (t_flag - t_enable) * 1e9
let i_ua = current_end * 1e6
let i_peak_ua = current_peak * 1e6
echo "t_kick_ns = $&t_kick_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "t_nocur_ns = $&t_nocur_ns"
echo "i_ua = $&i_ua"
echo "i_peak_ua = $&i_peak_ua"
let idd_off_na = -supply_off * 1e9
echo "idd_off_na = $&idd_off_na"

* kick leakage at the settled PB and FG. A short transient from the same
* initial state is used, because a plain operating point of this deck at
* EN low warns of a singular matrix before gmin stepping recovers.
alter vpbhold dc = $&pb_end
alter vfghold dc = $&fg_end
tran 0.1n 10n
meas tran leak find i(vfghold) at=10n
meas tran pb_hold find v(pbhold) at=10n
meas tran fg_hold find v(fghold) at=10n
let leak_na = leak * 1e9
echo "pb_hold_v = $&pb_hold"
echo "fg_hold_v = $&fg_hold"
echo "leak_na = $&leak_na"
.endc
.end
