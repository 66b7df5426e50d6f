.subckt outbuf VDD VSS IN CLK

* first stage, small to keep the load on Q light
* 1u n 29 uA, 2u p 28 uA at VGS 0.6 V (if 29 and 22)
xinvan mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvap mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, four times again, into 50 fF and one cell
* 4u n 116 uA, 8u p 112 uA at VGS 0.6 V
xinvbn CLK mid VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xinvbp CLK mid VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
.ends outbuf
