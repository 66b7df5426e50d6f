.subckt startup VDD VSS PB FG ENI ENIB REFOK NOCUR

* current sense, a quarter-unit copy from PB, if 11.9 at full current
xsense sense PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* fixed sink of about 1 uA, so sense rises once the reference carries about
* a fifth of its current. The upper gate is held at VDD so that the ENI edge
* does not couple into sense and release the kick early.
xsink1 sense VDD sink VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink2 sink ENI VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclear sense ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* no-current flag and its complement, minimum logic
xflagn NOCUR sense VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xflagp NOCUR sense VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xflown flowing NOCUR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xflowp flowing NOCUR VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* first kick only: used is set once current has flowed after EN and cleared
* while disabled, a latch of two minimum NOR gates. Without VREF the
* amplifier turns the kicked current off again, and a kick on every raised
* flag would hunt, so a second kick waits for REFOK (VREF present, from the
* power-on clear).
xusedn1 used ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xusedn2 used unused VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xusedp1 usedtop ENIB VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xusedp2 used unused usedtop VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xunusedn1 unused flowing VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xunusedn2 unused used VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xunusedp1 unusedtop flowing VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xunusedp2 unused used unusedtop VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* kick gate, low while enabled, NOCUR and (unused or REFOK), sized as the
* inverter it replaces. ENI keeps it high while disabled, so that the kick
* pair is off and the off enable switch next to FG has no supply across it.
xgaten1 kickn NOCUR gatemid VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgaten2 gatemid unused gatelow VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgaten3 gatemid REFOK gatelow VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgaten4 gatelow ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgatep4 kickn ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgatep1 kickn NOCUR VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xgatep2 gatetop unused VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xgatep3 kickn REFOK gatetop VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* reference off while VREF is absent: once the first kick has passed
* (used), no current flows (NOCUR) and the power-on clear does not report
* VREF (REFOK low), PB is held at VDD, so that no copy of PB carries current.
* Without it the follower leaked about 3 uA at ff_hot with FG near FORCE,
* its own current biased the amplifier's source device through PB and held
* FG there, and every copy of PB drew about ten times that (33.7 uA in
* all). When REFOK rises the hold lets go and the kick, which REFOK allows,
* starts the loop. A 0.5 um switch leaks little into PB at 125 C while off
* (the settled period at ff_hot, 125 C, 1.08 V, code 53 moved 0.006 %), and
* at ff_hot it holds PB 20 mV below VDD against the follower's leak.
xrefokbn refokb REFOK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefokbp refokb REFOK VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xholdn1 holdn used holdm1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdn2 holdm1 NOCUR holdm2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdn3 holdm2 refokb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdp1 holdn used VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdp2 holdn NOCUR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdp3 holdn refokb VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdpb PB holdn VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* kick into FG, if 31 per device. Once released, k1 is pulled to VSS, so the
* device next to FG has FG as its source and its gate 0.7 V above it, and the
* upper device leaks into VSS instead of FG. This keeps FG clean at 125 C.
xkick1 k1 kickn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbleed k1 kickn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick2 k2 kickn k1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkicken FG ENIB k2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends startup
