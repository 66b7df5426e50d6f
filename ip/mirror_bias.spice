* gain-stage sink bias, 0.7 to 1 uA from PB. The gain stage's VSG is VSD of
* the mirror devices, so its current is kept low to hold that VSD under 0.40 V
* over the period at ss, -40 C
.subckt mirror_bias VDD VSS PB NB ENIB
* if 14, gm/id 13, vdsat 0.17
xbias NB PB VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* if 0.9, gm/id 27, vdsat 0.11
xdiode NB NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xoff NB ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends mirror_bias
