* four series copies of the trim string's code-28 resistance, from the same
* kit pieces as ip/rstring.spice, for a quarter of the code-28 current
* until the 4 MHz range's own string exists
.subckt quarter_string top
xcopy1 top q1 code28_resistance
xcopy2 q1 q2 code28_resistance
xcopy3 q2 q3 code28_resistance
xcopy4 q3 0 code28_resistance
.ends quarter_string

* the string's base and 28 units
.subckt code28_resistance top bottom
xrh0 b0 bottom 0 rhigh w=4u l=1.785u b=0
xrb0 b1 b0 0 rppd w=2u l=9.29u b=0
xrb1 b2 b1 0 rppd w=2u l=9.29u b=0
xrb2 b3 b2 0 rppd w=2u l=9.29u b=0
xrb3 b4 b3 0 rppd w=2u l=9.29u b=0
xrb4 b5 b4 0 rppd w=2u l=9.29u b=0
xrb5 b6 b5 0 rppd w=2u l=9.29u b=0
xrb6 b7 b6 0 rppd w=2u l=9.29u b=0
xrb7 t0 b7 0 rppd w=2u l=9.29u b=0
xunits1 t4 t0 four_units
xunits2 t8 t4 four_units
xunits3 t12 t8 four_units
xunits4 t16 t12 four_units
xunits5 t20 t16 four_units
xunits6 t24 t20 four_units
xunits7 top t24 four_units
.ends code28_resistance

.subckt four_units top bottom
xru0 u1 bottom 0 rppd w=4u l=1.565u b=0
xru1 u2 u1 0 rppd w=4u l=1.565u b=0
xru2 u3 u2 0 rppd w=4u l=1.565u b=0
xru3 top u3 0 rppd w=4u l=1.565u b=0
.ends four_units
