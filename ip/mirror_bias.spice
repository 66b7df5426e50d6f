* gain-stage sink bias, 1.5 uA from PB
.subckt mirror_bias VDD VSS PB NB ENIB
* if 12, gm/id 14, vdsat 0.17
xbias NB PB VDD VDD sg13_lv_pmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* if 1.8, gm/id 24, vdsat 0.12
xdiode NB NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xoff NB ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends mirror_bias
