.subckt mirror VDD VSS PB OUTA OUTB ENI ENIB
xbias VDD VSS PB VBG ENI ENIB mirror_bias

* reference side diode-connected through its cascode. The cascode has VSG
* of xmain less VSD of xmain across it, and at ff, 125 C that is only 25 to
* 50 mV, so it runs in triode there while its loop still holds X.
xref VDD VSS PB VBG ENI PB GREF GREF mirror_side
xouta VDD VSS PB VBG ENI OUTA GA GA mirror_side
xoutb VDD VSS PB VBG ENI OUTB GB GB mirror_side

* disabled: PB at VDD
xpbup PB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror
