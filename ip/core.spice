* drawn and extracted part: mirror, ramps with their switches, both comparators
.subckt core VDD VSS IIN PB VREFC ENI ENIB CHGA RSTA CHGB RSTB SET RST
xmirror VDD VSS IIN PB OUTA OUTB ENI ENIB mirror

xcapa VDD VSS OUTA RAMPA CHGA RSTA tcap
xcapb VDD VSS OUTB RAMPB CHGB RSTB tcap

xcompa VDD VSS RAMPA VREFC PB ENIB SET comp
xcompb VDD VSS RAMPB VREFC PB ENIB RST comp

* wire estimate: ramp to comparator, about 60 um of Metal2 with shielding
cw_rampa RAMPA VSS 8f
cw_rampb RAMPB VSS 8f
* wire estimate: reference along both comparators
cw_vrefc VREFC VSS 15f
* wire estimate: switch drive lines from the latch, about 80 um each
cw_chga CHGA VSS 6f
cw_rsta RSTA VSS 6f
cw_chgb CHGB VSS 6f
cw_rstb RSTB VSS 6f
.ends core
