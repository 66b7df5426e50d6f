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
* 0.515 VDD, 0.528 VDD with the top piece shorted, and the present tap at
* 0.152 VDD. Every test keeps its own hysteresis, so no loop closes through
* the clear.
xhyst hyst supbad VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrhyst VDD hyst VSS rhigh w=0.5u l=38u b=0
xrtop hyst guard VSS rhigh w=0.5u l=720u b=0
xrguard guard sense VSS rhigh w=0.5u l=328u b=0
xrmid sense present VSS rhigh w=0.5u l=240u b=0
xrbot present bottom VSS rhigh w=0.5u l=238u b=0
* About 25 fF from VDD to the sense tap matches the divider's own time
* constant, so the tap follows a 10 us ramp within a few mV.
xcsense VDD sense cap_cmim w=4u l=4u
* About 180 fF from VDD to the guard tap, four times what would match the
* divider's own time constant, makes the tap lead the supply on a ramp and
* so takes up the guard pair's lag: the guard clears earlier on a fast fall
* and releases earlier on a fast rise.
xcguard VDD guard cap_cmim w=11u l=11u
* holds the guard tap at VDD while ENI is low, as a long disabled time
* leaves it (see the guard)
xguardon guard ENI VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The switch is at the bottom so that the disabled divider rests at VDD. On
* enable the present tap, next to the switch, falls first and the sense tap
* comes down from above, so the release does not wait for the divider's own
* RC of about 70 ns. A top switch gave 357 ns at ss, -40 C. About 490 fF
* across the bottom piece takes the present tap down with the switch and
* holds it below VREF while the guard tap's charge runs down through it, so
* that the VREF-present test neither waits nor reads absent for a moment
* after enable (with 340 fF it did at ff, -40 C after EN low for 0.1 us).
xcpresent present bottom cap_cmim w=18u l=18u
xdivsw bottom ENI VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* self bias, Ib = (VDD - VSG)/6.5 Mohm, 108 nA at tt
* The bias resistor hangs from the diode, so on enable it starts discharged
* and the diode first carries several times Ib: every branch starts fast.
* Every copy sources from the switched rail vsw, so nothing conducts while
* ENI is low. The diode and the unit copies are 0.3 by 4 um, and fractions
* of Ib are longer copies of that width, because the diode's threshold
* mismatch reaches every copy in full, the guard's VSG among them.
xbiassw vsw enb VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiasp pbias pbias vsw VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbias pbias VSS VSS rhigh w=0.5u l=2200u b=0
* While ENI is low pbias is held at VSS, so that every enable starts the
* bias from there, however short the time low and however fast the supply
* rose. Left to the bias resistor, pbias took microseconds to fall after a
* short EN low or after the supply lifted it through the cap below. Long
* enough to leak little into pbias at ff, 125 C.
xbiasoff pbias enb VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
xnbiasp nbias pbias vsw VDD sg13_lv_pmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbiasn1 nbias nbias nbiasmid VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbiasn2 nbiasmid nbias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* coarse detector: det = Ib * 8.2 Mohm = 1.27 (VDD - VSG)
* det passes the inverter threshold near 1.65 VSG, 0.53 to 0.84 V over the
* corners, below the comparators' threshold and above 0.4 V. It can only
* assert the clear. Once detlow is low, Ib/16 more into det lowers its
* threshold by about 6 %, a hysteresis local to the inverter. One Ib rather
* than two leaves the current to the guard.
xdetp det pbias vsw VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
xsuptail1 stail pbias vsw VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsuptail2 stail pbias vsw VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupa sa VREF stail stail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsupb sb sense stail stail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsuploada sa sa VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsuploadb sb sa VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupgain supgood sb VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsupsource supgood pbias vsw VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
xreftail rtail pbias vsw VDD sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefa ra present rtail rtail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefb rb VREF rtail rtail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefloada ra ra VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefloadb rb ra VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefgain refgood rb VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefsource refgood pbias vsw VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefoff rb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefon refgood enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* guard, gdbad high while the supply is below about 0.99 V rising at ss,
* -40 C, whatever VREF's value. A PMOS diode from gy to VSS in its own well
* carries Ib/4, so gy is a VSG, and an NMOS pair holds it against the guard
* tap; their low threshold leaves room for the PMOS mirror at 0.7 V. Ib
* follows the rhigh corner, so the diode runs at a quarter of the bias
* diode's current density, near weak inversion, where its VSG moves least
* with Ib. The gy side has 16 times the W/L of the tap side, an offset that
* grows with temperature against the fall of that VSG. With VREF at a
* quarter of VDD the guard alone asserts the clear on a falling supply, so
* it must trip before the clock leaves its band on a 0.12 V/us fall, and the
* tap sits for a release just below 1.00 V at ss, -40 C. The pair, its loads
* and the diode are long, so that their mismatch moves the release little,
* and long rather than wide, so that gda and gdb stay light. The gain device
* is wide and short, so that it outruns the sink after a small swing of gdb.
* On enable the tap comes down from VDD while gy overshoots with the copy's
* first, larger current until pbias settles through the bias resistor's own
* RC, so the guard reads a good supply from the start only as long as the
* tap comes down slowly enough. The tap is therefore held at VDD while ENI
* is low: after a short EN low it had not risen back, and the clear was
* released, asserted again and released for good about 1 us later at ss,
* 125 C. gy is left alone, because at ff, 125 C and a low supply the copy
* carries only nanoamperes, and a switch's leakage there pulled gy low
* enough to release the clear at 0.43 V. Tail Ib, sink Ib/2.
xgdcopy gy pbias vsw VDD sg13_lv_pmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgddiode VSS VSS gy gy sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgdtail1 gtail nbias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdtail2 gtail nbias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgda gda guard gtail VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgdb gdb gy gtail VSS sg13_lv_nmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xgdloada gda gda vsw VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgdloadb gdb gda vsw VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
