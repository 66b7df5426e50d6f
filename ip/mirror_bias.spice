* replica bias of the gain devices: VBG sits one VSG of xreplica below VDD
.subckt mirror_bias VDD VSS PB VBG ENI ENIB
* 1/8 of the reference current, if 12
xbias NB PB VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* self-cascode pairs: a plain 16/4 um sink changed its current by 15 % from
* 0.3 to 0.6 V of VDS, and VBG follows VDD
* upper if 0.75, lower if 12
xdiode NB NB DIODE VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xdiodel DIODE NB VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink VBG NB SINK VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xsinkl SINK NB VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 2.7 times the current density of xmain, if 32, at the length of the gain
* devices so that the thresholds cancel. Its density against theirs sets
* VSD of the mirror devices near 1.6 VDS(sat).
xreplica VBG VBG VDD VDD sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* VBG carries the gates of three gain devices, about 0.3 pF, and through
* them each side's X reached the other two near the loops' crossing
xbypass VBG VDD cap_cmim w=20u l=20u

* disabled: no bias current, and VBG at VDD so that the gain devices are off
xoff NB ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup VBG ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends mirror_bias
