.subckt comp VDD VSS INP INN PB ENIB OUT

* tail, two reference units from PB (40 uA)
* if 11.9, gm/id 13.9, vdsat 0.17
xtail tail PB VDD VDD sg13_lv_pmos w=64u l=1u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u

* input pair, well tied to the tail for headroom at 1.08 V
* if 11, gm/id 13.9, vsg 0.47; 8 um2 each for a threshold sigma of 0.8 mV.
* The kickback onto VREFC is about 1.5 mV at the crossing.
xinp n1 INP tail tail sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xinn n2 INN tail tail sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* mirror load, if 24, gm/id 10.6, vdsat 0.21
* The loads set most of the offset, which is common to the half period of
* their ramp, so each has 4 um2 for a threshold sigma of 2 mV (1.5 mV at the
* input); the 0.25 um2 loads of the first cut spread the frequency 1.9 %.
xload1 n1 n1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload2 n2 n1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* second stage; x falls when the ramp crosses
* The gain device matches the load but its source gives half the load current,
* so x trips before n2 reaches balance. The static threshold sits about 5 mV
* below INN at tt, which the ramp reaches 0.5 ns early; that is part of the
* delay the period sees, and its drift is part of the delay drift.
* gain: if 12, gm/id 13.8; source: if 11.9, gm/id 13.9, vdsat 0.17
xgain x n2 VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsource x PB VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* output inverter, high threshold to catch x early; one stage only, because
* every further stage adds delay that shortens with VDD
xoutn OUT x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutp OUT x VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* disable
* PB sits at VDD, so every branch is off. Each node is tied to a rail, x high
* so that the inverter already rests low and the pull-down on OUT never fights.
xenin eni ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenip eni ENIB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffout OUT ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofftail tail ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn1 n1 ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn2 n2 ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffx x eni VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends comp
