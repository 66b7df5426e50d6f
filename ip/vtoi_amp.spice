.subckt vtoi_amp VDD VSS VREF SENSE FORCE IIN FG PB ENIB

* tail from PB, a quarter of a reference unit, if 11.9, gm/id 13.9, vdsat 0.17
xtail tail PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* input pair in its own well at the tail, if 4.8, gm/id 18.8, vsg 0.40.
* SENSE drives the diode side, which is the inverting input, because FG
* rising raises the string current and so SENSE.
* 40 um2 each, a threshold sigma of 0.35 mV.
xinn n1 SENSE tail tail sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xinp x VREF tail tail sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* first-stage mirror, if 12, gm/id 13.8, vgs 0.30
* Its offset moves the current of both ramps, so each device has 16 um2 for
* a threshold sigma of 1 mV (0.7 mV at the input); the 1 um2 mirror of the
* first cut spread the frequency 1.3 %. The second stage stays at L = 1 um,
* because the first stage's gain makes its offset negligible.
xload1 n1 n1 VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2 x n1 VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage at the mirror's current density, if 12, gm/id 13.8, vdsat 0.17.
* A 5 um gain device cancels the systematic offset at tt but doubles its
* spread over the corners, so 6 um is kept.
xgain FG x VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xsource FG PB VDD VDD sg13_lv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* miller capacitor, about 1.4 pF, and nulling resistor, about 6 kOhm
xrz x z VSS rppd w=0.5u l=11.4u b=0
xcc z FG cap_cmim w=31u l=31u

* follower, if 0.86, gm/id 26, vgs 0.22 before body effect
xfollow IIN FG FORCE VSS sg13_lv_nmos w=60u l=0.5u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u

* disabled: tail, mirror and both stage outputs to VSS
xofftail tail ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn1 n1 ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffx x ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofffg FG ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vtoi_amp
