.subckt comp VDD VSS INP INN PB ENIB OUT

* tail, two reference units from PB (40 uA)
* if 11.9, gm/id 13.9, vdsat 0.17
xtail tail PB VDD VDD sg13_lv_pmos w=64u l=1u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u

* input pair, well tied to the tail for headroom at 1.08 V
* if 10.7, gm/id 13.4, vsg 0.49; the small pair keeps the kickback near 1 mV
xinp n1 INP tail tail sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xinn n2 INN tail tail sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* mirror load, small so that n2 carries little capacitance
* if 29, gm/id 9.3, vdsat 0.22
xload1 n1 n1 VSS VSS sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload2 n2 n1 VSS VSS sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage; x falls when the ramp crosses
* The gain device matches the load but its source gives half the load current,
* so x trips before n2 reaches balance. The static threshold sits about 5 mV
* below INN at tt, which the ramp reaches 0.5 ns early; that is part of the
* delay the period sees, and its drift is part of the delay drift.
* gain: if 14.5, gm/id 12.2; source: if 11.9, gm/id 13.9, vdsat 0.17
xgain x n2 VSS VSS sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
