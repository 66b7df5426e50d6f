.subckt por VDD VSS ENI VREF PORB READY

* local enable, minimum inverter
xenbn enb ENI VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenbp enb ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* divider, 4.6 Mohm of rhigh in 2.96 kohm/um, 260 nA at 1.2 V
* The sense tap sits at 0.326 VDD, so the supply is good above 0.920 V. With
* the top piece shorted it sits at 0.341 VDD and falls back at 0.880 V. The
* present tap sits at 0.152 VDD.
xhyst hyst holdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrhyst VDD hyst VSS rhigh w=0.5u l=68u b=0
xrtop hyst sense VSS rhigh w=0.5u l=986u b=0
xrmid sense present VSS rhigh w=0.5u l=272u b=0
xrbot present bottom VSS rhigh w=0.5u l=238u b=0
* The switch is at the bottom so that the disabled divider rests at VDD. On
* enable the present tap, next to the switch, falls first and the sense tap
* comes down from above, so the release does not wait for the divider's own
* RC of about 70 ns. A top switch gave 357 ns at ss, -40 C.
xdivsw bottom ENI VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* self bias, Ib = (VDD - VSG)/6.5 Mohm, 108 nA at tt
* The bias resistor hangs from the diode, so on enable it starts discharged
* and the diode first carries several times Ib: every branch starts fast.
* Every copy sources from the switched rail vsw, so nothing conducts while
* ENI is low. Copies are short and narrow to keep pbias light.
xbiassw vsw enb VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiasp pbias pbias vsw VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrbias pbias VSS VSS rhigh w=0.5u l=2200u b=0

* coarse detector: det = 2 Ib * 4.1 Mohm = 1.27 (VDD - VSG)
* det passes the inverter threshold near 1.65 VSG, 0.53 to 0.84 V over the
* corners, below the comparators' threshold and above 0.4 V. With the clear
* released, a quarter Ib more lowers it by about 7 % for hysteresis.
xdetp det pbias vsw VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdet det VSS VSS rhigh w=0.5u l=1400u b=0
xdethyst dethyst holdb vsw VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetextra det pbias dethyst VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* holds the extra source at det while the clear is asserted, so that it does
* not float
xdethold dethyst holdb det VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetoff det enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetin detlow det VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetip detlow det VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* supply comparator, suplow high while the sense tap is below VREF
* tail and second stage Ib/2 each. The pair sits in weak inversion in its own
* well, so it still steers with 0.3 V inputs at 0.85 V and ss, -40 C. The
* gain device matches the load, so the second stage trips at balance.
xsuptail stail pbias vsw VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsupa sa sense stail stail sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsupb sb VREF stail stail sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsuploada sa sa VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsuploadb sb sa VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsupgain suplow sb VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsupsource suplow pbias vsw VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* disabled outputs go low: pulled high they would feed vsw back through the
* second-stage source and bias the block with ENI low
xsupoff sb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupon suplow enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference comparator, reflost high while VREF is below the present tap
* same sizes as the supply comparator
xreftail rtail pbias vsw VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrefa ra VREF rtail rtail sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefb rb present rtail rtail sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefloada ra ra VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefloadb rb ra VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefgain reflost rb VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefsource reflost pbias vsw VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrefoff rb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefon reflost enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output NOR, PORB high only when all three agree
* Without bias det rests at VSS through its resistor, detlow is high and the
* wide pull-down holds PORB below 0.3 VDD in subthreshold from 0.05 V up.
xnorn1 PORB suplow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorn2 PORB reflost VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorn3 PORB detlow VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorp1 n1 suplow VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorp2 n2 reflost n1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorp3 PORB detlow n2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis and READY clamp drive
xholdn holdb PORB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdp holdb PORB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* READY clamp
* Below about 0.5 V at ss, -40 C the kit cells of the control logic are too
* slow to follow the supply ramp, and READY sat near half the supply before
* the clear reached the counter. The clamp holds READY low while the clear
* is asserted. The logic clears READY itself then, so the two never fight.
* 2 um against the two 1.12 um PMOS in series of the logic's NOR2 output.
xreadyclamp READY holdb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends por
