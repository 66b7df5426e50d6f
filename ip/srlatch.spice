.subckt srlatch VDD VSS SET RST ENI PORB Q CHGA RSTA CHGB RSTB

* latch enable, ENI and the power-on clear
* The latch is held reset until the clear releases, so that it starts from an
* enable edge with a valid supply and VREF in every order of arrival. Run
* with both inputs high and both ramps above VREF, the reset-dominant latch
* would leave state and stateb low and charge both capacitors.
xenn1 enb ENI net9 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenn2 net9 PORB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenp1 enb ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenp2 enb PORB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* run also falls while RST is high, so that reset wins outright: with both
* inputs high stateb rises and capacitor B is reset, which releases RST.
* Off the release path, so minimum devices.
xrunn1 run enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrunn2 run RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrunp1 net10 enb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrunp2 run RST net10 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set side, stateb = !(run (SET + state)), run = ENI PORB !RST
* 4u n 116 uA and 5u p 70 uA at VGS 0.6 V (if 29 and 22); the pull-down
* starts the release of capacitor B, so it is the wider side
* run low pulls stateb high, which holds the latch reset whatever its start state
xqbn1 net1 run VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqbn2 stateb SET net1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqbn3 stateb state net1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqbp1 stateb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqbp2 net2 SET VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqbp3 stateb state net2 VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reset side, state = !(RST + stateb)
* RST pull-down 4u n 116 uA, it starts the release of capacitor A; the rest
* 1.5u n 44 uA and 4u p 56 uA at VGS 0.6 V
* RST alone pulls state low, so reset wins when both inputs are high
xqn1 state RST VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqn2 state stateb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xqp1 net3 RST VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqp2 state stateb net3 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* light copies of state and stateb for the reset lines
* The reset lines wait for these rather than for state and stateb, whose
* series pull-ups drive most of the latch. Each sees two gates, which takes
* 0.06 to 0.1 ns out of the release at ss_cold, 1.08 V.
* 3u p 42 uA for the edge that releases; 1u n 29 uA for the other
xsetdn setd stateb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetdp setd stateb VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrstdn rstd state VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstdp rstd state VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* capacitor B lines, a cross-coupled pair on setd and stateb
* RSTB pull-down 4u n 116 uA, two in series; CHGB pull-up 4u p 56 uA, both
* on the release path. Others 2.5u n 73 uA, two in series, and 1.5u p 21 uA
* Each line waits for its partner to turn on before it turns off, so the
* mirror output always has a path (make before break).
xrbn1 RSTB setd net4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbn2 net4 CHGB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbp1 RSTB setd VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrbp2 RSTB CHGB VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcbn1 CHGB stateb net5 VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcbn2 net5 RSTB VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcbp1 CHGB stateb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcbp2 CHGB RSTB VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* capacitor A lines, the same pair on rstd and state, with CHGA forced low
* while run is low. CHGA pull-up 8u p 112 uA, two in series, on the release path
xran1 RSTA rstd net6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xran2 net6 CHGA VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrap1 RSTA rstd VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrap2 RSTA CHGA VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcan1 CHGA RSTA net7 VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcan2 net7 state VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcan3 CHGA enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcap1 CHGA RSTA net8 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcap2 net8 enb VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcap3 CHGA state net8 VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* copy of state for the clock buffer, kept off the feedback node
xbq1n qdrive state VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbq1p qdrive state VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbq2n Q qdrive VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xbq2p Q qdrive VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends srlatch
