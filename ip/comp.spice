.subckt comp VDD VSS INP INN PB ENIB OUT
xtail tail PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xinp n1 INP tail tail sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xinn n2 INN tail tail sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload1 n1 n1 VSS VSS sg13_lv_nmos w=1.5u l=0.25u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xload2 n2 n1 VSS VSS sg13_lv_nmos w=1.5u l=0.25u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgain x n2 VSS VSS sg13_lv_nmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsource x PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xinv1n y x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p y x VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xinv2n z y VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2p z y VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xnorn1 OUT z VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorn2 OUT ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorp1 m z VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnorp2 OUT ENIB m VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xofftail tail ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn1 n1 ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn2 n2 ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffx x ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
