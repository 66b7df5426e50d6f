.subckt tcap VDD VSS IOUT RAMP CHG RST
* 2.0 pF
xcap RAMP VSS cap_cmim w=36.5u l=36.5u

* steering pair; the charge side must pass 20 uA with the ramp at 0.35 V at ss, 1.08 V
xcharge IOUT CHG RAMP VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u

* the dump side is stacked because a single device of the same resistance
* leaks about 3 nA at ff, 125 C while the ramp charges
xsteer1 IOUT RST MID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsteer2 MID RST DUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dump near 0.15 V at 20 uA
xdump DUMP VSS VSS rppd w=0.5u l=11u b=0

* reset switch, minimum length on purpose: longer channels have a lower threshold and leak more
xreset RAMP RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* supply compensation, 9 fF, bottom plate on RST
* RST falls by VDD at release, far faster than the reset switch can drain the
* ramp, so the ramp starts lower by 9 fF/2 pF of VDD. Over 1.08 to 1.32 V that
* lengthens each half period by about 0.11 ns at every corner, against the
* loop delays, which shorten as VDD rises. At 1.2 V the 5.4 mV step takes back
* most of the mirror output's charge shared into the ramp. No MOS device is
* used here, because one with drain and source on one node stops ngspice.
xpush RAMP RST cap_cmim w=2.4u l=2.4u
.ends tcap
