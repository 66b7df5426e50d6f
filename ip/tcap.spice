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

* supply compensation, bottom plate on RST
* RST falls by VDD at release, after the reset switch has let go, so the ramp
* starts lower by C/2 pF times VDD. The later crossing offsets the loop delays,
* which shorten as VDD rises, and it nearly cancels the mirror output's charge
* shared into the ramp at 1.2 V.
xpush RAMP RST cap_cmim w=2.4u l=2.4u
.ends tcap
