* drawn and extracted part: mirror, ramps with their switches, both comparators
.subckt core VDD VSS PB VREFC ENI ENIB CHGA RSTA CHGB RSTB SET RST
xmirror VDD VSS PB OUTA OUTB ENI ENIB mirror

xcapa VDD VSS OUTA RAMPA CHGA RSTA tcap
xcapb VDD VSS OUTB RAMPB CHGB RSTB tcap

xcompa VDD VSS RAMPA VREFC PB ENIB SET comp
xcompb VDD VSS RAMPB VREFC PB ENIB RST comp

.ends core
