* one regulated-cascode side; GAIN and GATE are joined outside so that a
* testbench can open the loop between them
.subckt mirror_side VDD VSS PB NB ENI OUT GAIN GATE
* if 12, gm/id 14, vdsat 0.17
xmain X PB VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u

* cascode in its own n-well tied to X, so its VSG carries no body effect
* if 2.8, gm/id 21, vdsat 0.13
xcasc OUT GATE X X sg13_lv_pmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u

* gain stage; its VSG sets VSD of xmain, so it is wide and in weak inversion
* if 0.3, gm/id 30, vdsat 0.11
xgain GAIN X VDD VDD sg13_lv_pmos w=64u l=1u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
* if 1.1, gm/id 26, vdsat 0.11
xsink GAIN NB TAIL VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* the long sink leaks about 250 nA at ff, 125 C with its gate at VSS, so a
* short switch in series cuts it while disabled
xcut TAIL ENI VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disabled: the gain output would float with its sink cut, so it is pulled
* to VDD and the cascode is held off
xgainup GAIN ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the tail sits between the off sink and the cut switch, and at ss_cold its
* femtoamp leakage left the disabled operating point unsolved, so it is held
* at VDD as well (15 nA more at ff_hot, through the cut switch)
xtailup TAIL ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* X would float between two off devices, so it is held at VDD too
xmainup X ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dominant pole; node X, loaded by the wide gain stage, is the second pole near 60 MHz
xcomp GAIN VSS cap_cmim w=14u l=14u
.ends mirror_side
