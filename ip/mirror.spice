.subckt mirror VDD VSS PB OUTA OUTB ENI ENIB
xbias VDD VSS PB NB ENIB mirror_bias

* reference side diode-connected through its cascode
xref VDD VSS PB NB ENI PB GREF GREF mirror_side
xouta VDD VSS PB NB ENI OUTA GA GA mirror_side
xoutb VDD VSS PB NB ENI OUTB GB GB mirror_side

* disabled: PB at VDD, sink bias at VSS
xpbup PB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror
