.subckt por VDD VSS ENI VREF PORB REFOK READY

* local enable, minimum inverter
xenbn enb ENI VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenbp enb ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* divider, 4.6 Mohm of rhigh in 2.96 kohm/um, 260 nA at 1.2 V
* The sense tap sits at 0.306 VDD, so the supply is good above 0.982 V.
* While the supply comparator reads good the top piece is shorted, the tap
* sits at 0.313 VDD and the supply falls back at 0.958 V. On a fall of
* 0.108 V/us at ss, -40 C the clock passes +3 % near 0.93 V with VREF
* present, and with the tap at 0.309 VDD the comparator's lag put the clear
* at 0.926 V, so both thresholds are now 1 % higher. The guard tap sits at
* 0.549 VDD, 0.562 VDD with the top piece shorted, and the present tap at
* 0.152 VDD. Every test keeps its own hysteresis, so no loop closes through
* the clear.
xhyst hyst supbad VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrhyst VDD hyst VSS rhigh w=0.5u l=38u b=0
xrtop hyst guard VSS rhigh w=0.5u l=668u b=0
xrguard guard sense VSS rhigh w=0.5u l=380u b=0
xrmid sense present VSS rhigh w=0.5u l=240u b=0
xrbot present bottom VSS rhigh w=0.5u l=238u b=0
* About 25 fF from VDD to the sense tap matches the divider's own time
* constant, so the tap follows a 10 us ramp within a few mV.
xcsense VDD sense cap_cmim w=4u l=4u
* About 40 fF from VDD to the guard tap does the same for the guard, which
* lagged its slow fall by 3.5 mV on a 0.12 V/us fall at tt.
xcguard VDD guard cap_cmim w=5u l=5u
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
* The bias resistor carries about 100 fF at each end in the kit's model, so
* on a 0.12 V/us fall pbias lagged 10 mV, every copy lost about a quarter of
* its current and the guard cleared 55 mV below its slow fall at tt. About
* 150 fF from VDD takes pbias along with the supply. It hangs from VDD, not
* vsw, so that enable still starts with pbias at VSS and the diode's large
* first current (from vsw it stretched the settling to 650 ns at ss, -40 C).
xcbias VDD pbias cap_cmim w=10u l=10u

* NMOS bias for the guard, Ib/4 from a quarter copy into two units in
* series, so that every NMOS unit below carries Ib/2 and the bias costs
* little of the 1 uA budget
xnbiasp nbias pbias vsw VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnbiasn1 nbias nbias nbiasmid VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbiasn2 nbiasmid nbias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* coarse detector: det = Ib * 8.2 Mohm = 1.27 (VDD - VSG)
* det passes the inverter threshold near 1.65 VSG, 0.53 to 0.84 V over the
* corners, below the comparators' threshold and above 0.4 V. It can only
* assert the clear. Once detlow is low, Ib/16 more into det lowers its
* threshold by about 6 %, a hysteresis local to the inverter. One Ib rather
* than two leaves the current to the guard.
xdetp det pbias vsw VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrdet det detr VSS rhigh w=0.5u l=1400u b=0
xrdet2 detr VSS VSS rhigh w=0.5u l=1400u b=0
xdethyst dethyst detlow vsw VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetextra det pbias dethyst VDD sg13_lv_pmos w=0.15u l=32u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* holds the extra source at det while detlow is high, so that it does not float
xdethold dethyst detlow det VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetoff det enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetin detlow det VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetip detlow det VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* supply comparator, supgood high while the sense tap is above VREF
* Tail 2 Ib and second stage Ib, with small devices on its inner nodes, so
* that on a 10 us ramp it follows the tap within about 15 mV. The pair sits
* in weak inversion in its own well, so it still steers with 0.3 V inputs at
* 0.85 V and ss, -40 C. The sense tap drives the output side, so a falling
* supply raises sb and the gain device pulls supgood down with several times
* the bias current; only the release waits for the Ib source.
xsuptail1 stail pbias vsw VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsuptail2 stail pbias vsw VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsupa sa VREF stail stail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsupb sb sense stail stail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsuploada sa sa VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsuploadb sb sa VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupgain supgood sb VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupsource supgood pbias vsw VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* disabled outputs go low: pulled high they would feed vsw back through the
* second-stage source and bias the block with ENI low
xsupoff sb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupon supgood enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* complement for the divider's short
xsupbadn supbad supgood VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupbadp supbad supgood VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference comparator, refgood high while VREF is above the present tap,
* oriented as the supply comparator. Tail Ib/2. Its release waits for the
* present tap to come down from VDD after enable, so the second stage
* carries Ib to keep the settling within 300 ns.
xreftail rtail pbias vsw VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrefa ra present rtail rtail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefb rb VREF rtail rtail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefloada ra ra VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefloadb rb ra VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefgain refgood rb VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefsource refgood pbias vsw VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrefoff rb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefon refgood enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* guard, gdbad high while the supply is below about 0.99 V rising at ss,
* -40 C, whatever VREF's value. A PMOS diode from gy to VSS in its own well
* carries Ib/4 at the density of the bias diode, so gy is a VSG, and an NMOS
* pair holds it against the guard tap; their low threshold leaves room for
* the PMOS mirror at 0.7 V. The gy side is twice as wide, which adds nUT ln 2
* and about cancels the fall of the VSG with temperature. Eight times wider
* lifted the guard at ss, 125 C to a release at 1.026 V, above the one at
* -40 C, where it must be highest. With VREF at a quarter of VDD the guard
* alone asserts the clear on a falling supply, so it must trip before the
* clock leaves its band on a 0.12 V/us fall. At ss, -40 C the bias is then
* near 60 nA and the pair needs about 0.5 us, so the tap sits for a release
* just below 1.00 V and the hysteresis is small, and the fast fall still
* clears above 0.89 V. Each NMOS unit carries Ib/2, the pair is short to keep
* gdb light, and the gain device is wide and short, so that it outruns the
* sink after a small swing of gdb. On enable the tap comes down from VDD and
* gy from the copy's first, larger current, so the guard reads a good supply
* from the start. Tail Ib, sink Ib/2.
xgdcopy gy pbias vsw VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgddiode VSS VSS gy gy sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgdtail1 gtail nbias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdtail2 gtail nbias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgda gda guard gtail VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgdb gdb gy gtail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgdloada gda gda vsw VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdloadb gdb gda vsw VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdgain gdbad gdb vsw VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* while gdbad is high, about Ib/12 more out of gdb holds the guard at a low
* supply, about 20 mV of hysteresis at ss, -40 C; the source of the switch
* rests at VSS otherwise
xgdhsw gdb gdbad ghn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdhsink ghn nbias VSS VSS sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgdsink1 gdbad nbias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdoff gdbad enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* while disabled both mirror nodes rest at VDD, so the gain device starts off
* and the enabled guard does not report a low supply before it has compared
xgdpreset gda ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdpresetb gdb ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdinvn gdgood gdbad VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdinvp gdgood gdbad VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* release: PORB high only when all three tests pass and the detector is past
* its threshold. Without bias det rests at VSS through its resistor, detlow
* is high and the wide pull-down holds PORB below 0.3 VDD in subthreshold
* from 0.05 V up.
xbadn1 bad supgood badm1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.28u pd=2.28u
xbadn2 badm1 refgood badm2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.28u pd=2.28u
xbadn3 badm2 gdgood VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.28u pd=2.28u
xbadp1 bad supgood VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbadp2 bad refgood VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbadp3 bad gdgood VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorn1 PORB bad VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorn2 PORB detlow VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorp1 n1 bad VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorp2 PORB detlow n1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF present for the start-up block, held low without bias by the wide
* pull-down on detlow, as PORB is
xrefbadn refbad refgood VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefbadp refbad refgood VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrokn1 REFOK refbad VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrokn2 REFOK detlow VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrokp1 rokm refbad VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.28u pd=2.28u
xrokp2 REFOK detlow rokm VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.28u pd=2.28u

* READY clamp drive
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
