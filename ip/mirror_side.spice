* one regulated-cascode side; GAIN and GATE are joined outside so that a
* testbench can open the loop between them
.subckt mirror_side VDD VSS PB VBG ENI OUT GAIN GATE
* if 12, gm/id 14, vdsat 0.17
xmain X PB VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u

* cascode in its own n-well tied to X, so its VSG carries no body effect
* if 2.8, gm/id 21, vdsat 0.13
xcasc OUT GATE X X sg13_lv_pmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u

* common-gate gain device in the cascode's well. VBG sits one replica VSG
* below VDD, so VSD of xmain settles at the replica's VSG less this one's,
* two gate voltages at different current densities whose thresholds cancel.
* What remains is an overdrive that tracks VDS(sat) of xmain over process,
* temperature and current. The size of xmain at 1/32 of its current.
* if 0.38, gm/id 29
xsense FOLD VBG X X sg13_lv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u

* fold onto GAIN against a PB copy. Each NMOS is a self-cascode pair,
* because a plain 2/1 um device changed its current by 17 % from 0.4 to 0.6 V
* of VDS, and GAIN follows VDD.
* upper if 0.4, lower if 3, gm/id 21
xfold FOLD FOLD FOLDL VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfoldl FOLDL FOLD VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink GAIN FOLD SINKL VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinkl SINKL FOLD TAIL VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/32 of xmain, if 12
xload GAIN PB VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* xsense draws its current from X, and xmain would carry that much more than
* the output and raise every copy of PB; a 1/32 copy at the VSD of xmain
* feeds it instead
xfeed X PB VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the sink leaks about 100 nA at ff, 125 C with its gate near VSS, so a
* short switch in series cuts it while disabled
xcut TAIL ENI VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disabled: the cascode is held off, and X, which would float between off
* devices, is held at VDD
xgainup GAIN ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmainup X ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dominant pole
xcomp GAIN VSS cap_cmim w=20u l=20u
.ends mirror_side
