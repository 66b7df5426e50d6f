.subckt mirror VDD VSS IIN PB OUTA OUTB ENI ENIB
xbias VDD VSS PB NB ENIB mirror_bias

* reference side diode-connected through its cascode
xref VDD VSS PB NB ENI IIN GREF GREF mirror_side
rw_pb IIN PB 5
xouta VDD VSS PB NB ENI OUTA GA GA mirror_side
xoutb VDD VSS PB NB ENI OUTB GB GB mirror_side

* disabled: PB at VDD, sink bias at VSS
xpbup PB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates: PB across the mirror row, outputs to the steering pairs
cw_pb PB VSS 10f
cw_outa OUTA VSS 5f
cw_outb OUTB VSS 5f
.ends mirror
