.subckt agrin_tick VDD VSS EN VREF T5 T4 T3 T2 T1 T0 CLK READY

* reference filters; the comparators get their own RC so that their
* kickback does not reach the op-amp input
xrvrefa VREF VREFA VSS rhigh w=0.5u l=7.3u b=0
xcvrefa VREFA VSS cap_cmim w=36.5u l=36.5u
xrvrefc VREFA VREFC VSS rhigh w=0.5u l=7.3u b=0
xcvrefc VREFC VSS cap_cmim w=51.6u l=51.6u

* current reference
xamp VDD VSS VREFA SENSE FORCE IIN FG PB ENIB vtoi_amp
xstring FORCE SENSE VSS C0 C1 C2 C3 C4 C5 C6 C7 F0 F1 F2 F3 F4 F5 F6 F7 rstring
xstart VDD VSS PB FG ENI ENIB REFOK NOCUR startup

* timing core
xcore VDD VSS PB VREFC ENI ENIB CHGA RSTA CHGB RSTB SET RST core

* latch, held reset by the power-on clear, clock output, control
xlatch VDD VSS SET RST ENI PORB Q CHGA RSTA CHGB RSTB srlatch
xbuffer VDD VSS Q CLK outbuf
xcontrol VDD VSS EN CLK NOCUR PORB T0 T1 T2 T3 T4 T5 C0 C1 C2 C3 C4 C5 C6 C7
+ F0 F1 F2 F3 F4 F5 F6 F7 READY ENI ENIB osc_ctrl

* power-on clear, biased by the internal enable so that a falling EN still
* waits for the CLK fall; its VREF-present test also allows the start-up
* block's second kick
xpor VDD VSS ENI VREFA PORB REFOK READY por

* wire estimates: the follower's drain to the mirror's reference side, the
* switch lines from the latch to the core, and the reference to the core
rw_iin IIN PB 5
cw_chga CHGA VSS 4f
cw_rsta RSTA VSS 4f
cw_chgb CHGB VSS 4f
cw_rstb RSTB VSS 4f
cw_vrefc VREFC VSS 5f

* wire estimate: bias and enable lines across the macro, about 150 um each
cw_pb PB VSS 20f
cw_eni ENI VSS 20f
cw_enib ENIB VSS 20f
cw_q Q VSS 5f
* the clear, the VREF-present line and the filtered VREF run about 80 um
* between the power-on clear and its neighbours
cw_porb PORB VSS 10f
cw_refok REFOK VSS 10f
cw_vrefpor VREFA VSS 10f
.ends agrin_tick
