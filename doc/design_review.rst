Design review
=============

The plan was reviewed before any design work by reading and hand calculation, hunting three kinds of
fault: ordinary operation, limits and mode changes, and the budgets. Each finding below was fixed in the
plan, and each is covered by a test or a run. A second reading of the plan added case P1. Status is that of
the first transistor-level cut, unless a row names a later run. Every figure is from the schematic and names the bench and corner that
made it. Own benches run from the make target named in the last column.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - A plain regulated cascode cannot be biased at 1.08 V and -40 °C. The gain stage rails and the
       mirror ratio steps by 1 to 2 % over the supply.
     - serious
     - Symmetric regulated cascode: every side, the reference included, has its own common-source gain
       stage in weak inversion, so VSD(M1) = VSD(M2). Cascodes are wide, each in its own n-well.
     - ``make mirror-compliance``. ss_cold: cascode gate 0.228 V (at least 0.15), sink VDS 0.227 V,
       VSD(M1) 0.377 V (at most 0.40), VSD(M2) - VSD(M1) 0.14 mV, loop DC gain 31.7 dB, ratio error
       0.002 % over 0 to 0.4 V. tt at -40 °C, 1.08 V: 0.315 V, 0.13 mV, 32.8 dB. ``lg_rcasc``: 81.6, 83.6
       and 78.6 degrees with 33.3, 31.5 and 34.4 dB at tt, ss_cold, ff_hot. Met. The margin on VSD(M1)
       at ss_cold is 22 mV.
   * - R2
     - Latch and switch-driver delay moves with the supply enough to break the pushing budget alone.
     - serious
     - Supply-sensitive loop delay held to 0.15 ns at ss, 1.08 V. Fallback: latch and drivers on an
       internal rail.
     - ``make latch-delay``. SET to the start of the ramp takes 0.381 ns at ss, 125 °C, 1.08 V and
       0.255 ns at 1.32 V (change 126 ps); 0.250 and 0.166 ns at ff, -40 °C (84 ps). **Missed**: three
       gate stages lie between SET and the ramp's release, because the switch lines make before they
       break. The pushing row shows the cost (see the README).
   * - R3
     - The discharge switch carries the mirror current, so its on-resistance sets the ramp's start and it
       leaks at ff_hot.
     - serious
     - Steering pair into the capacitor or a dump node near the ramp's mean; a small reset switch with a
       half-size dummy that carries no DC current.
     - ``make ramp-start``. Start level 0.002 to 0.012 mV, off-switch leakage 4.5 to 4.8 nA at ff_hot
       (target 5 nA). Injection +0.039 % of C·VREF at tt, but +0.13 % at ss_cold, 1.08 V and -0.13 % at
       ff_hot, 1.32 V (target 0.05 %): **missed**. The ramp's start offset changes by 0.22 % (ss_cold)
       and 0.16 % (ff_hot) between 1.08 and 1.32 V, because the mirror output steps from the dump level
       to the ramp at release. A dump near 0 V cut this to 0.09 % in a trial run, at the cost of a
       larger constant injection.
   * - R4
     - CI time was underestimated by half.
     - serious
     - ``range`` takes its code from two 27 °C runs, frequency runs start from ``.ic`` and measure 4
       periods, faults aim at short benches.
     - Timed in ``doc/ci_time.md``: one ``osc`` run takes 41 s at tt and 39 s at ss_cold with a 1 ns step
       ceiling, and the whole of ``.ci/run`` on a clean clone took 17 min 24 s on 8 cores. With the
       extracted core and the faults it took 20 min 41 s and 147.5 CPU-minutes at commit 33fe909, and
       25 min 17 s and 181.3 CPU-minutes at commit 1cafc74, with reltol 5e-5. With each run stopped at
       its last measured edge, and with the model, the logic bench and the flow, 17 min 15 s and
       122.2 CPU-minutes at commit 120ade6. Met.
   * - R5
     - The locked rows did not reach the extracted core.
     - serious
     - Once drawn, the core is listed with its layout key, and ``signoff/core.toml`` runs DRC, LVS and
       extraction on it.
     - The core is drawn (``layout/core.tcl``) and listed with its layout key, so the whole-circuit
       rows, ``lg_vtoi`` (the whole core as its load) and ``lg_rcasc`` (both loops opened inside the
       core's netlist) simulate its extracted netlist. ``jitter`` (stretch) keeps the schematic mirror and
       comparator. CI at commit 1cafc74: ``signoff/core.toml`` SIGNOFF PASS with no DRC violation, 77
       devices and 12 ports matched, ``core_duty`` 49.65 to 49.82 %. Met.
   * - R6
     - READY is not cleared at power-up with EN high, and stays high when CLK stops.
     - serious
     - The start-up block's no-current flag clears the synchroniser and the counter asynchronously.
     - Logic: ``tests/rtl/osc_ctrl_tb.sv`` checks READY cleared by the no-current flag and by the
       power-on clear, from unknown flops too (passes). The bench ``logic`` (rows ``logic_bench`` and
       ``logic_reset``) runs the RTL against the model through a supply ramp with EN tied high, EN
       sequences, a lost VREF and a supply dip, with a case where the no-current flag alone must clear
       READY, and the reset test in Icarus on the RTL and the routed netlist from EN high and unknown
       flops: no miss and no unknown output. ``make vref-loss``: READY falls (met). ``make power-ramp``
       with the power-on clear: met at ss_cold and ff_hot. See below.
   * - R7
     - EN low leaves the latch inputs floating, so CLK drifts and the first edge may come from a race.
     - serious
     - EN low pulls each comparator output low with an NMOS, holds the set input inactive, and the latch
       is reset-dominant.
     - ``make en-low`` (schematic, commit be15d19): in all 24 runs (tt, ff_hot, ss_cold) CLK stays
       below 19 µV and the first edge rises from Q = 0. Supply current while disabled 0.047 µA at tt (at
       most 1 µA, met) and 4.83 µA at ff_hot (recorded, R21). See below.
   * - R8
     - The string's temperature drift is twice its allocation at ff_hot.
     - serious
     - ±1.0 % for the string, the mix tilted and the target centred, evaluated by ``design/budget.py``.
     - ``rstring_tc``: R(28) moves +0.27 % to -40 °C and +0.36 % to 125 °C at tt, +0.18 % and +0.46 % at
       ff_hot. The kit's rppd and rhigh keep their temperature coefficients and their thermal noise in
       ngspice (noise against 4kTR: 1.00). ``make budget`` (``doc/budget.md``, block runs on the extracted
       core at every corner and range point, against the clean-clone CI run at commit 120ade6): the
       string's term after the 27 °C trim is -0.19 to -0.39 % at the temperature ends, within the ±1.0 %
       allocation, and R at codes 4, 28 and 60 moves +0.18 to +0.50 %. The sum of the terms follows the
       whole circuit's change from its trim point within 0.02 % except at ff_hot, 125 °C (-0.01 against
       -0.15 %), where the model has no leakage term, and the whole circuit stays within -0.49 and
       +0.38 % after trim. Met.
   * - R9
     - The trim range had no margin at the fast end.
     - minor
     - String spans 0.785 to 1.295·Rn in steps of 0.81 %.
     - ``rstring_tc``: step 0.810 %, R(63)/Rn 1.295 at tt; 0.828 % and 1.307 at ff_hot. The trim search
       at ff_hot picks code 53 (below 62), 15.975 MHz. Met.
   * - R10
     - Comparator kickback through the 10 kΩ VREF source moves VREF near the crossing.
     - minor
     - VREF filtered on the IP, with a separate RC for the comparators.
     - Filters are in ``ip/agrin_tick.spice``. ``comp_delay``: kick on the filtered reference 0.63 mV at
       the crossing (tt). ``make vref-impedance`` (``osc`` at code 28): against 10 kΩ the frequency moves
       by less than 0.001 % at 1 kΩ and by +0.001 % at 50 kΩ at tt (15.3636 MHz), and by +0.001 % and
       +0.003 % at ss_cold (12.6705 MHz). Met.
   * - R11
     - Comparator input headroom at ss_cold.
     - minor
     - Input pair in its own n-well tied to the tail.
     - ``comp_delay`` prints the tail VSD at the crossing: 0.40 V at tt, 0.21 V at ss_cold.
   * - R12
     - EN falling while CLK is high sends a runt.
     - minor
     - EN falling takes effect at the next CLK fall, whatever the CLK level, at once with no clock.
     - The first version dropped the internal enable at once when EN fell with CLK low. The logic bench
       around the model (``logic``, EN falling at eight phases 8 ns apart) found a 0.7 ns CLK pulse
       where EN fell about 1.5 ns before a rise, with the latch already set (``doc/failures.md``). The
       hold flop now follows EN at each CLK fall. ``logic``: no miss in 112 checks, and
       ``tests/rtl/osc_ctrl_tb.sv`` checks both CLK levels (passes). ``make en-fall EXTRACTED=1`` with
       that logic (tt, code 28, EN falling 400 to 457 ns in steps of 6.4 ns, period 62.1 ns, the logic
       synthesised by Yosys before the routed netlist replaced it): no runt in any of the ten phases,
       shortest high time 30.87 ns of a 31.04 ns half period, and CLK stops 2.1 to 58.2 ns after EN
       falls, at the next CLK fall. Met.
   * - R13
     - Pushing and duty at code 28 are not where the part runs at ss and ff.
     - minor
     - ``push`` trims at 27 °C first; duty recorded at codes 0 and 63.
     - ``push`` does so in every run. ``make duty-ends``: 49.68 and 49.80 % at codes 0 and 63 at
       ss_cold, 49.80 and 49.88 % at ff_hot. Met.
   * - R14
     - The jitter estimate missed kT/C at each reset and VREF's source noise.
     - minor
     - Both added to the estimate.
     - ``jitter`` prints each term: at tt, ramp current 299 µV, comparator 215 µV, reset 45.9 µV, VREF
       32.4 µV over a slope of 10.1 mV/ns, so 52 ps rms against the 20 ps stretch row.
   * - P1
     - VDD rises with EN low and the latch powers up with Q high. Both comparator outputs are inactive,
       so nothing resets the latch, and CLK stays high until EN rises.
     - serious
     - While the internal enable is low, the latch holds its reset input active and its set input
       inactive, and both ramps are held reset.
     - ``make latch-powerup`` (block) and ``make en-low`` (whole circuit, each latch state): Q and CLK
       stay low. Fixed.

Findings on the first cut and on plan revision 3
------------------------------------------------

The first transistor-level cut was reviewed with its netlists, decks, a clean-clone CI run and waveforms
of the whole circuit (R15 to R22), and plan revision 3 by hand calculation (R23 to R28). Every figure is
from the schematic unless it names the extracted core. Figures named "CI" come from the clean-clone ``.ci/run`` recorded in
``doc/ci_time.md``, the others from the make target or ``signoff sim`` run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R15
     - Supply pushing 2.93 %/V at ss_cold, -40 °C, 2.53 at ss_cold, 125 °C and 2.25 at tt, -40 °C.
     - serious
     - Each RST line waits for a light inverter copy of the latch state, with wider line drivers, and a
       9 fF cap_cmim from RST onto the ramp starts it lower in proportion to VDD (signed compensation).
       R0 is 5.3 units shorter, so the trimmed codes sit inside the string.
     - ``make push-terms`` prints each term at ss_cold and ff_hot at both temperature ends (table in
       ``doc/failures.md``): the sum fell from 0.173 to 0.012 ns at ss_cold, -40 °C. ``push`` (``signoff
       sim`` on each corner): 1.25 and 1.05 %/V at ss_cold, 0.76 and 0.41 at tt, 0.34 and 0.07 at ff_hot
       (-40 and 125 °C), within the 1.5 %/V design target. CI at commit e01e95c: +0.09 to +1.24 %/V. Met.
   * - R16
     - READY rises before CLK on a 10 µs supply ramp with EN tied high.
     - serious
     - The power-on clear ``ip/por.spice`` clears the READY counter and holds the latch reset.
     - ``make por`` (ss_cold, ff_hot, sf, fs at -40 and 125 °C and tt, four VREF cases, ramps of 10 µs,
       1 ms and 10 ms and a dip to 0.7 V): see the ``por`` row of the runs below. ``make power-ramp``:
       see the runs below. A few of the 36 block runs stop at a release at the first try
       (``por_release_stops`` in ``signoff/pending``).
   * - R17
     - ``range`` and ``push`` did not use the trimmed code.
     - serious
     - ``trim``, ``range`` and ``push`` share one search (``meas.whole.search``).
     - ``range``, ``push`` and ``trim`` took the same code at each corner, 28, 7 and 55 at tt, ss_cold and
       ff_hot in CI at commit e01e95c, and 29, 8 and 56 on the extracted core at commit 1cafc74 (56 at ff_hot in ``signoff sim`` runs before the mirror change). ``make trim-check``: the search and a search of full runs around it
       both take 28 at tt (16.0272 MHz), 7 at ss_cold (16.0423 MHz) and 55 at ff_hot (16.0518 and
       16.0519 MHz) after the mirror change. On the extracted core (``make trim-check EXTRACTED=1``,
       commit 33fe909) both take 29 at tt (15.9781 and 15.9772 MHz), 8 at ss_cold (16.0388 and
       16.0390 MHz) and 56 at ff_hot (15.9585 and 15.9586 MHz). ``tests/test_trim.py`` checks the search
       against made-up strings. Met.
   * - R18
     - The reference side's regulated-cascode loop was not in ``pm_rcasc``.
     - serious
     - ``lg_rcasc`` breaks output A and the reference side, each at its own gain-stage output. Since the
       core is drawn, ``meas/loops.py`` opens both loops inside a copy of the core's own netlist.
     - ``lg_rcasc`` (``signoff sim``) on the schematic blocks, worst of both sides: 81.6, 83.6 and 78.6°
       at 12.4, 10.7 and 14.5 MHz with 33.3, 31.5 and 34.4 dB at tt, ss_cold and ff_hot. On the
       extracted core (CI at commit 1cafc74): 81.9, 83.6 and 77.3° (the reference side at ff_hot) with
       33.3, 31.5 and 34.4 dB. Met.
   * - R19
     - Whole-circuit runs stop at switching edges.
     - moderate
     - The two devices of ``tcap`` with drain and source on one node are gone. The frequency benches set
       the latch's own nodes at the start, so it never starts between its states. Each stopped run is
       repeated with a smaller step ceiling or Gear, and CI prints the count.
     - ``make en-low``: all 24 runs (tt, ff_hot, ss_cold) ran at the first try. The remaining stops come
       at comparator edges at a rate of about one run in ten, and one ff_hot deck ran with ideal
       resistors in place of the VREF filter's rhigh (``doc/failures.md``). The benches that start with
       EN high hold the power-on clear released while the operating point is found, which it otherwise
       lacks at ss_cold. With the extracted core the trapezoidal rule stopped in 41 of 175 run folders
       (CI at commit e09e1a2), and each of the 40 run again with Gear went through, so every run now starts
       with Gear. Two runs still stopped with Gear (CI at commit 33fe909) and ran at their first try with
       reltol 5e-5, which every simulation now uses. CI at commit 1cafc74: none of the 175 run folders
       held a repeat. Met. The repeat stays as a fallback, and CI prints the count. The device that
       returns the NaN at such a stop is not found (``doc/failures.md``).
   * - R20
     - The mirror device's VSD passes 0.40 V during the period at ss_cold.
     - minor
     - Less current in the gain stages (``xbias`` of ``ip/mirror_bias.spice`` 1.0 µm).
     - ``make mirror-headroom``: 0.3881 V at code 2 and 0.3817 V at code 28 at ss_cold, 0.3925 V at
       ss, -40 °C, 1.32 V. Met.
   * - R21
     - Disabled current 3.8 µA at ff_hot.
     - minor
     - 1 µA holds at tt, the ff_hot figure is recorded.
     - ``make en-low`` (schematic, commit be15d19, CLK into 50 fF and one kit cell input): 0.047 µA at
       tt (met), 4.83 µA at ff_hot and 1.4 nA at ss_cold (recorded). The power-on clear alone draws
       1.14 nA at tt and 56.2 nA at ff, 125 °C with EN low (``make por``, same commit).
   * - R22
     - CI time grows with the trim search and the extracted core.
     - minor
     - The cheaper search, start-up runs stopped at 1.1 µs, and a timed CI run at the end of each issue.
     - ``.ci/run`` prints its wall time and CPU-minutes at its end: 17 min 24 s and 117.2 CPU-minutes on
       8 cores on a clean clone at commit e01e95c (``doc/ci_time.md``), and 20 min 41 s and
       147.5 CPU-minutes at commit 33fe909 with the extracted core and the layout fault, and 25 min 17 s
       and 181.3 CPU-minutes at commit 1cafc74 with reltol 5e-5, which uses the whole CPU aim, and
       32 min 50 s and 229.6 CPU-minutes (33 min 11 s and 237.6 at 03a14c8) for the same netlists on a
       slower hour of the host. Each frequency run now stops at the CLK edge that closes its last
       measured period and each start-up run at its first edge, and the clean-clone run at commit
       120ade6, with the model, the logic bench, the flow and the routed logic, took 17 min 15 s and
       122.2 CPU-minutes with no repeated run, and at commit 870429b, with the start-up row's four cases
       and no frequency run shared between points, 31 min 11 s and 168.0 CPU-minutes
       (``doc/ci_time.md``). Met.
   * - R23
     - The power-on clear cannot see an absent or late VREF.
     - serious
     - A VREF-present comparison against a smaller divider tap and a coarse detector with its own
       threshold. The clear is the default whenever the detector has no bias.
     - ``make por``: with VREF at 0 V the clear is never released, with VREF late it is released when
       VREF arrives, and with VREF at a quarter of VDD the detector releases it at 0.527 to 0.839 V.
       Met.
   * - R24
     - Two planted faults stop failing once the core is drawn.
     - serious
     - R0 written 10 % high by ``ip/gen_rstring.py`` (fails ``spec:function_typ``) and the start-up
       sense device on the wrong node (fails ``spec:startup``), both in blocks that stay schematic.
     - ``[[fault]]`` entries in ``signoff/agrin_tick.toml``. CI at commit e01e95c: both caught
       (``function_typ`` 14.93 MHz with the string fault, no first edge at three start-up points with
       the sense fault), and again at commit 1cafc74 on the extracted core (15.02 MHz). The layout fault
       (a via left out of the mirror) fails ``lvs`` in ``signoff/core.toml``. The logic fault
       (``tests/faults/logic_clear.patch``, the no-current flag dropped from the counter's clear) fails
       ``logic_bench`` with 4 misses, 3 of them in the case where only that flag can clear READY
       (``python3 -m meas.logic`` on a patched copy). The clean-clone CI run at commit 120ade6 caught all
       three faults of ``signoff/agrin_tick.toml`` and the layout fault.
       In the transistors a lost VREF trips the power-on clear's VREF-present comparison first (206 ns
       after the loss at tt, against 528 ns for the no-current flag), so the bench needs that case.
       Met.
   * - R25
     - The CI table left out the extracted core's factor.
     - serious
     - The cheaper search and a timed whole run with a first extracted core before the layout lands.
     - The search costs 4 run equivalents a point (``make trim-check``). The first whole run with the
       extracted core (CI at commit e09e1a2) took 22 min 48 s and 150.3 CPU-minutes on 8 cores, 41 of
       its 175 run folders repeated; with Gear first (commit 33fe909) 20 min 41 s and 147.5 CPU-minutes,
       and with reltol 5e-5 as well (commit 1cafc74) 25 min 17 s and 181.3 CPU-minutes with no repeat
       (``doc/ci_time.md``). Met.
   * - R26
     - The power-on detector alone could exceed the disabled-current budget.
     - minor
     - Its bias is off while EN is low, with its clear held, and it settles within 300 ns of EN from
       any state that EN low or a power-up leaves.
     - ``make por`` (schematic, commit be15d19): 1.14 nA at tt with EN low, settled 33 to 79 ns after
       EN. ``startup`` (``signoff sim``, extracted core, same commit): from rest, after EN low for 0.1
       and 0.4 µs and 0.5 µs after a 100 ns supply ramp, the first edge comes 86 to 168 ns after EN
       at every corner and both temperature ends. The clear alone releases once within 27 to 94 ns of
       ENI held low for 30 ns to 0.4 µs (``python3 -m meas.block por_enable --param tlow=1.1u --param
       toff=T`` at ss, tt and ff at both temperature ends, same commit). Met.
   * - R27
     - The pushing allocation summed to more than its design target.
     - minor
     - 0.04 ns each for the comparator and for the latch with drivers, 0.105 ns in all.
     - ``make push-terms`` at ss_cold, -40 °C: comparator 0.099 ns and latch with drivers 0.099 ns,
       against 0.04 ns each, but the signed compensation brings the sum to 0.012 ns. The whole circuit
       meets 1.5 %/V (R15). The terms stand as measured. On the extracted core ``push`` reads +1.61 %/V
       at ss_cold, -40 °C in CI at commit 33fe909 and +1.60 %/V at commit 1cafc74, above the 1.5 %/V
       target of the schematic and within the locked ±2 %/V.
   * - R28
     - Trim quantisation at the slow corner exceeds its allocation.
     - minor
     - ±0.50 % allocated.
     - With R0 shorter the trimmed code at ss_cold is 7, where one step is 1.0 % of R, so the
       quantisation is at most ±0.50 %. ``trim`` at ss_cold: 16.049 MHz (+0.31 %). On the extracted
       core, with R0 re-centred, the code at ss_cold is 8 and ``trim`` gives 16.037 MHz (+0.23 %,
       ``signoff sim`` on the netlists of commit 94c821f). Met.

Runs of the whole circuit
-------------------------

These own runs are not part of CI.

All ran with ``python3 -m meas.deck`` or ``python3 -m meas.whole`` on the schematic at commit 4316999 or
the same netlists, except the EN-low, mismatch and mirror-headroom rows and the crossings, which ran on
the netlists of commit b995f9f. Where a run stopped at a switching edge and was repeated (see ``doc/failures.md``),
the try that ran is named.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Run
     - Corner
     - Result
   * - ``power_ramp``, 10 µs, EN tied high, VREF present
     - ss_cold, ff_hot
     - READY after 16 CLK edges at 10.21 µs at ss_cold and at 8.06 µs at ff_hot. The latch waits for the
       clear, so the first CLK edges came at 9.03 and 7.27 µs. Met (schematic at commit 5977d77). Before
       the latch waited for the clear, READY followed 35 and 65 edges from first edges at 6.20 and
       3.84 µs, and before the power-on clear, READY rose at 4.75 µs at ss_cold before any edge.
   * - ``power_ramp``, 10 µs, EN tied high, VREF at 0 V, at a quarter of VDD, and 2 µs late
     - ss_cold, ff_hot
     - With VREF at 0 V there is no clock and READY stays low. With VREF late READY follows 16 edges, at
       13.57 µs from a first edge at 12.41 µs at ss_cold and at 13.10 µs from 12.28 µs at ff_hot. With VREF
       at a quarter of VDD READY follows 16 edges at 7.82 µs at ss_cold and at 5.14 µs at ff_hot (second
       try), at a supply of 0.844 and 0.678 V, because the coarse detector releases the clear (schematic
       at commit 5977d77). **Missed**: READY rises below the power-on threshold in that case. Before the
       latch waited for the clear, CLK never started with VREF late or, at ff_hot, at a quarter of VDD
       (``doc/failures.md``).
   * - ``power_ramp``, 10 µs, EN tied high, extracted core (``make power-ramp EXTRACTED=1``)
     - ss_cold, ff_hot
     - 16 CLK edges before READY in every case with a clock. VREF present: READY at 10.15 µs from a first
       edge at 9.03 µs (ss_cold) and at 8.02 µs from 7.27 µs (ff_hot). VREF 2 µs late: 13.50 and
       13.04 µs. VREF at 0 V: no clock, READY low. VREF at a quarter of VDD: READY at 7.76 and 5.10 µs,
       at a supply of 0.839 and 0.990 V. Every run at its first try, with Gear (commit 33fe909).
       **Missed** at ss_cold as on the schematic: READY below the power-on threshold (about 0.92 V) with
       VREF at a quarter of VDD.
   * - ``power_ramp``, 1 ms, EN tied high
     - ss_cold, ff_hot
     - Not finished. Without repeats both runs stopped with "timestep too small", at 0.33 ms (ff_hot) and
       0.61 ms (ss_cold), before READY rose. With repeats, each first try was still running after about
       50 minutes and was stopped.
   * - ``por`` (block), ramps of 10 µs, 1 ms and 10 ms, a dip from 1.2 to 0.7 V, an EN edge
     - ss_cold, ff_hot, sf and fs at -40 and 125 °C, tt
     - With VREF present the clear is released at 0.982 to 0.992 V on the 1 ms and 10 ms ramps and at
       0.991 to 1.041 V on the 10 µs ramp, asserted again at 0.957 to 0.969 V in the dip, so the
       hysteresis is 23.2 to 28.7 mV (up to 42.0 mV with the other VREF cases). It is a valid low from
       0.05 V up, from 0.131 V at sf, 125 °C. It is never released with VREF at 0 V and released when VREF
       arrives. With VREF at a quarter of VDD the supply guard releases it at 0.816 to 0.992 V on the 1 ms
       ramp. It settles 33 to 79 ns after EN. The block draws 0.864 µA with EN high and 1.14 nA with EN low
       at tt (2.07 µA and 56.2 nA at ff, 125 °C). Met (``make por``, schematic at commit be15d19), except
       the 10 µs release at ss and fs (R31); 4 of the 36 runs stopped at their first try
       (``por_release_stops``).
   * - ``vref_loss``, VREF to 0 V at 2 µs
     - tt
     - READY fell 207 ns after VREF was lost, and CLK stopped with the clear (schematic at commit
       5977d77). Before the latch waited for the clear, READY fell after 510 ns and CLK still ran, more
       slowly, while the filtered VREF decayed.
   * - ``vref_return``, VREF to 0 V at 2 µs and back at 4 µs
     - tt
     - READY fell 207 ns after VREF was lost, and no CLK edge came from 0.5 µs after the loss until VREF
       was back, because the clear holds the latch reset. The first edge came 347 ns after the return and
       READY 1.33 µs after it, following 16 edges. Met (schematic at commit 5977d77). Run again with the
       reset-dominant latch and the operating-point hold (``make vref-loss``, schematic after commit
       4b05a95): the same 207 and 347 ns, 16 edges, READY back 1.29 µs after the return.
   * - ``both_inputs``, both ramps started at 0.45 V with the latch between its states
     - tt, ss_cold, ff_hot
     - Both comparator outputs start active. CLK runs at 16.039, 13.239 and 19.723 MHz at code 28 with
       49.72, 49.67 and 49.77 % duty (``make both-inputs``, schematic at commit d6e580f). Met. The first
       cut's latch gave no CLK edge from the same start at tt, because with both inputs high it charged
       both capacitors and never left that state.
   * - ``en_low``, 10 µs, Q and each comparator output started at each rail
     - tt
     - All 8 ran at the first try. CLK at most 0.07 µV from 100 ns on, Q at most 0.09 µV before EN
       rises, the first edge 115.9 ns after EN. Supply current 0.047 µA (schematic, commit be15d19).
   * - ``en_low``, as above
     - ff_hot
     - All 8 ran at the first try. CLK at most 19 µV, Q at most 18 µV, the first edge 84.4 ns after EN.
       Supply current 4.83 µA (schematic, commit be15d19).
   * - ``en_low``, as above
     - ss_cold
     - All 8 ran at the first try. CLK at most 0.003 µV, Q at most 0.007 µV, the first edge 160.7 ns
       after EN. Supply current 1.4 nA (schematic, commit be15d19).
   * - ``mc``, 16 seeds at code 28
     - ss_cold
     - 12.715 MHz mean, sigma 0.313 MHz, 12.156 to 13.306 MHz. Duty 49.74 % mean, sigma 1.03 %, 47.92 to
       52.06 % (duty_mismatch 45 to 55 %, met). Four runs ran at the second try.
   * - ``mc``, as above
     - ff_hot
     - 18.962 MHz mean, sigma 0.415 MHz, 18.285 to 19.803 MHz. Duty 49.85 % mean, sigma 1.07 %, 47.97 to
       52.18 % (met). Three runs ran at the second try and one at the third.
   * - ``mirror_headroom``, whole periods
     - ss_cold
     - VSD of the mirror device at most 0.3881 V at the trimmed code 2 (the reference side 0.3816 V) and
       0.3817 V at code 28, against 0.40 V over the whole period: met by 11.9 and 18.3 mV (R20). At
       code 2 the peak comes 3.3 ns after CLK falls, at code 28 5.4 ns after CLK rises, each on an output
       that has just stepped down. Cascode gate at least 0.214 V, sink VDS at least 0.213 V. At ss,
       -40 °C, 1.32 V the peak at code 2 is 0.3925 V. The run at code 2 at 1.08 V ran at the second try.
   * - ``latch_powerup`` (block), VDD from 0 V in 1 µs with EN low
     - tt, ss_cold, ff_hot
     - Q and CLK end below 0.1 mV from either start state. A copy held at full supply with Q high is
       forced low in 0.67, 1.08 and 0.48 ns.
   * - ``trim``
     - ff_hot
     - Code 53, 15.975 MHz (-0.16 %), untrimmed 19.19 MHz at code 28.
   * - ``osc`` at codes 0 and 63
     - ss_cold, ff_hot
     - 16.42 and 10.11 MHz with 49.68 and 49.80 % duty at ss_cold; 24.91 and 14.98 MHz with 49.80 and
       49.88 % at ff_hot.

Crossings of the corners
------------------------

``make crossings`` runs each block bench, both loop benches and the whole circuit at the code that the
27 °C trim search takes at the same process and passives, at the crossings that the specification's
ranges allow. ss_cold and the passives' crossings keep their corner's supply and temperature, and
``latch_delay`` powers its latches at 1.08 and 1.32 V itself. Every figure is from the schematic, in the
run folder ``build/crossings/BENCH-CROSSING``. The ``mirror_compliance`` and ``lg_rcasc`` rows were run
again after the mirror's gain-stage sink current was lowered, and the ``osc`` rows are from the run
before that change.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 8 8 8 8 16

   * - Bench
     - Figure
     - ss_cold
     - ss, -40 °C, 1.32 V
     - ff, 125 °C, 1.08 V
     - tt, passives bcs
     - tt, passives wcs
     - Target
   * - ``vtoi_dc``
     - current error, %
     - -0.255
     - -0.254
     - -0.196
     - -0.227
     - -0.226
     -
   * - ``vtoi_dc``
     - follower VDS, V
     - 0.243
     - 0.486
     - 0.396
     - 0.418
     - 0.434
     - at least 0.12
   * - ``vtoi_dc``
     - follower gate below VDD, V
     - 0.389
     - 0.644
     - 0.620
     - 0.613
     - 0.622
     - at least 0.12
   * - ``rstring_tc``
     - trim step, %
     - 0.794
     - 0.794
     - 0.828
     - 0.828
     - 0.794
     - near 0.81
   * - ``rstring_tc``
     - R(63)/Rn
     - 1.29
     - 1.29
     - 1.31
     - 1.31
     - 1.29
     - at least 1.28
   * - ``startup_kick``
     - kick after EN, ns
     - 3.25
     - 1.31
     - 1.14
     - 1.33
     - 1.31
     - at most 50
   * - ``startup_kick``
     - kick leakage, nA
     - -0.00178
     - -0.00166
     - 0.204
     - -0.0021
     - -0.00201
     - at most 1
   * - ``mirror_compliance``
     - cascode gate, V
     - 0.228
     - 0.462
     - 0.659
     - 0.519
     - 0.519
     - at least 0.15
   * - ``mirror_compliance``
     - VSD(M1), V
     - 0.377
     - 0.383
     - 0.152
     - 0.288
     - 0.288
     - at most 0.40
   * - ``mirror_compliance``
     - ratio error, %
     - 0.00215
     - 0.00212
     - 0.058
     - 0.00240
     - 0.00240
     - at most 0.1
   * - ``mirror_compliance``
     - cascode loop DC gain, dB
     - 31.7
     - 34.1
     - 32.6
     - 33.3
     - 33.3
     -
   * - ``ramp_start``
     - ramp start, mV
     - 0.051
     - 0.064
     - 0.053
     - 0.055
     - 0.055
     - below 0.5
   * - ``ramp_start``
     - switch injection, % of C·VREF
     - 0.252
     - 0.227
     - 0.140
     - 0.242
     - 0.176
     - at most 0.05
   * - ``ramp_start``
     - off-switch leakage, nA
     - -0.000228
     - -0.00613
     - 4.77
     - -0.00336
     - -0.00336
     - at most 5
   * - ``comp_delay``
     - comparator delay, ns
     - 1.24
     - 1.14
     - 0.827
     - 1.10
     - 1.09
     - at most 1.2 at tt
   * - ``comp_delay``
     - tail VSD at the crossing, V
     - 0.211
     - 0.447
     - 0.388
     - 0.400
     - 0.400
     -
   * - ``latch_delay``
     - SET to ramp release at 1.08 V, ns
     - 0.250
     - 0.250
     - 0.165
     - 0.200
     - 0.202
     - at most 0.15
   * - ``latch_delay``
     - its change to 1.32 V, ps
     - 101
     - 101
     - 46.7
     - 69.1
     - 69.5
     - at most 40
   * - ``latch_powerup``
     - CLK peak on the ramp, Q high, V
     - 0.102
     - 0.639
     - 4.92e-05
     - 1.35e-05
     - 1.35e-05
     -
   * - ``latch_powerup``
     - forced reset at full supply, ns
     - 1.28
     - 0.766
     - 0.770
     - 0.799
     - 0.799
     -
   * - ``outbuf_edge``
     - CLK rise, ns
     - 0.100
     - 0.065
     - 0.075
     - 0.072
     - 0.072
     - at most 1
   * - ``outbuf_edge``
     - CLK fall, ns
     - 0.093
     - 0.060
     - 0.073
     - 0.065
     - 0.065
     - at most 1
   * - ``lg_vtoi``
     - V-to-I phase margin, degrees
     - 91.3
     - 92.0
     - 83.5
     - 86.8
     - 89.0
     - at least 55 (locked)
   * - ``lg_vtoi``
     - V-to-I crossover, MHz
     - 4.06
     - 4.51
     - 4.39
     - 5.27
     - 3.76
     - 3 to 6
   * - ``lg_rcasc``
     - cascode phase margin, degrees
     - 83.6
     - 82.1
     - 79.1
     - 80.7
     - 82.4
     - at least 55 (locked)
   * - ``lg_rcasc``
     - cascode loop DC gain, dB
     - 31.5
     - 33.9
     - 32.5
     - 33.3
     - 33.3
     -
   * - ``osc``
     - trim code
     - 2
     - 2
     - 50
     - 50
     - 2
     -
   * - ``osc``
     - error after trim, %
     - -0.721
     - -0.424
     - 0.242
     - -0.086
     - 0.298
     - within ±3 (locked)
   * - ``osc``
     - duty, %
     - 49.5
     - 49.7
     - 49.7
     - 49.7
     - 49.7
     - 45 to 55 (locked)
   * - ``osc``
     - supply current, µA
     - 201
     - 209
     - 182
     - 177
     - 210
     -

Every locked row holds at every crossing, and the trimmed error stays within -0.72 to +0.30 %. These
figures miss the plan's block targets:

- The latch and driver delay, its change over the supply and the switch injection miss at every
  crossing as they do at the corners (R2, R3).
- The comparator's 1.24 ns at ss_cold is above the 1.2 ns that the plan sets at typical, and its
  change over the supply is the pushing term of ``doc/failures.md``.

The crossings of ss transistors with bcs passives and of ff transistors with wcs passives, both at
125 °C and 1.08 V, ran later on the circuit of commit 7905e8c (``make crossings``, schematic): the
trimmed whole circuit took codes 55 and 14 with errors of -0.29 and +0.20 %, ``lg_vtoi`` read 74.7 and
77.1°, ``lg_rcasc`` 72.2 and 81.7°, and the power-on clear alone was released 97 and 58 ns after EN.

On the 1 µs supply ramp of ``latch_powerup`` the copy started with Q high holds CLK at the supply
until the forced reset takes over at about 0.61 V at ss, -40 °C, on either ramp. The figure counts from
0.6 V, so it reads 0.10 V on the ramp to 1.08 V and 0.64 V on the faster ramp to 1.32 V. Two
whole-circuit runs were repeated: ss_cold at code 2 ran at the second try, and ff_hot at 1.08 V,
125 °C, code 50 at the third.


Findings on the signed-off IP
-----------------------------

The signed-off IP at commit f6c02dd was reviewed block by block with runs outside CI (R29 to R38), and
whole-circuit runs on its extracted core at points that no bench used (R44 to R46). R42 comes from the
review of plan revision 4. R32 to R35 and R38 concern the model, the reset test and the records and
are not covered here yet. Each figure names its run, and "schematic" or "extracted" its view of the core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R29
     - The mirror devices leave saturation at every 125 °C corner: VSD 0.155 V against VDS(sat) 0.187 V
       at ff_hot, code 56, because VSD was the VSG of a weak-inversion gain stage.
     - serious
     - Each side's gain device is common-gate, with its gate (VBG) one VSG of a replica below VDD, so
       VSD of the mirror device is the difference of two gate voltages at different current densities
       and tracks its VDS(sat). The replica's and the fold's sinks are self-cascode pairs, VBG has a
       0.6 pF bypass, and a 1/32 copy of PB feeds the gain device's current into X.
     - ``vsd`` (project rows ``vsd_ratio`` at least 1.3 and ``vsd_ratio_max`` at most 2.5, every corner
       at -40 and 125 °C, codes 0 and 63 and a quarter current, both ramp levels and output states).
       ``signoff sim ... vsd`` at commit ba0aea6: smallest ratio 1.587 and 1.583 at tt (-40, 125 °C),
       1.573 and 1.573 at ss_cold, 1.580 and 1.583 at ff_hot; largest 1.744. ``make mirror-compliance``
       (schematic): ratio error 0.005 % at ss_cold and 0.006 % at tt, -40 °C, 1.08 V, cascode gate
       0.391 and 0.425 V, sink VDS 0.390 and 0.424 V. ``make mirror-headroom`` (schematic, commit
       64ea746, codes 10 and 28 at ss_cold and 31 at tt, -40 °C, 1.08 V): largest VSD 0.239 V over
       whole periods (at most 0.40), cascode gate at least 0.364 V, gain-stage sink at least 0.364 V.
       Met.
   * - R30
     - The reference side's loop at PB, where the diode loop and the cascode loop close together, was
       not judged (57.6 to 59.6° with an ideal sink).
     - serious
     - ``lg_rcasc`` opens PB as a third break, fed by the real V-to-I converter and string, and prints
       the worst of its three breaks as ``pm_rcasc``.
     - ``signoff sim ... lg_rcasc --schematic``, the break at PB at tt, ss_cold and ff_hot: 74.9, 76.4
       and 67.4° with the previous mirror (its netlists of commit 3cc2f67 under the bench of ba0aea6),
       82.0, 83.6 and 87.3° with the new one (ba0aea6); at a quarter current (``make lg-rcasc
       QUARTER=1``) 78.2, 79.2 and 73.3° before and 85.2, 85.9 and 90.8° after. The worst of the three
       breaks is now the reference cascode's gate: 71.9, 71.8 and 80.6°, and 77.8, 77.7 and 83.3° at a
       quarter current. Met, with the 60° design target.
   * - R31
     - The power-on clear released below its threshold: the coarse detector released it alone, and
       READY rose at 0.839 V on a 10 µs ramp at ss_cold (extracted core), with VREF at a quarter of VDD.
     - serious
     - The coarse detector only asserts the clear. The release needs the supply comparator, the
       VREF-present comparator and a supply guard that does not read VREF's value (a PMOS VSG against a
       tap at 0.549 VDD, each unit at half the bias current).
     - ``make por`` (schematic, 36 runs at ss and ff and sf and fs at -40 and 125 °C and tt, four VREF
       cases, commit be15d19): release on 1 ms ramps 0.982 to 0.992 V and on 10 ms ramps 0.982 to
       0.990 V with VREF present, hysteresis 23.2 to 42.0 mV, settled within 79 ns of EN, 0.864 µA at tt.
       With VREF at a quarter of VDD the clear is not released by the detector. The guard alone
       releases at 0.776 to 1.039 V over tt, ss, ff, sf and fs with typ, bcs and wcs passives at -40, 27
       and 125 °C (``benches/blocks/por_dc.sp``, commit 1d0e70d). **Missed**: on the 10 µs ramp the
       release reaches 1.041 and 1.004 V at ss, -40 and 125 °C and 1.024 and 1.004 V at fs, above the
       plan's 1.00 V, because the guard lags the ramp. ``make power-ramp`` has not run whole: its runs with the
       model stop (``por_release_stops``). Open in ``signoff/pending`` (``review_power_ramp``).
   * - R36
     - The main mirror's dummies stood in separate active areas, so only A's end fingers saw the active
       edge (2.72 against 1.52 µm² of drain area).
     - minor
     - The main devices are one active area of 14 fingers, D A B R R B A D, and each gain device has a
       dummy finger at each end. A dummy has gate, drain and source on one net.
     - ``signoff run signoff/core.toml`` at 61f9e76: LVS matches 95 devices and 12 ports, and every
       matched finger of A, B and R extracts 1.52 µm² of drain area. The extracted ``duty_mismatch``
       is in the CI run of ``doc/ci_time.md``. Fixed.
   * - R37
     - The layout scripts searched riser offsets, kept a shape database and ran their own spacing check.
     - minor
     - Every cell script writes its coordinates as numbers. DRC and LVS are signoff's, and LU.b and the
       wide-metal rules stay in ``layout/rules.py``.
     - The layout Tcl fell from 1 383 to 905 lines. ``make gds rules`` and ``signoff run
       signoff/core.toml`` pass: DRC clean, LVS match, ``core_duty`` 49.67 to 49.83 %, planted fault
       ``mirror_via`` caught. Fixed.
   * - R42
     - With VREF in proportion to VDD both comparators report good at every supply, so the release came
       from the detector at 0.53 to 0.84 V.
     - serious
     - The supply guard, as in R31.
     - ``make por`` with VREF at a quarter of VDD (schematic, commit be15d19): on 1 ms ramps the release
       follows the guard, and on the 0.12 V/µs fall at ss, -40 °C the clear comes at 0.921 V. Whole
       circuit falling at the 10 µs ramp's slope from 1.08, 1.062 and 0.909 V
       (``benches/review/power_floor.sp``, schematic core, commit 1d0e70d, whose divider differs only in
       the cap across its bottom piece): the clear comes at 0.926, 0.840
       and 0.797 V at ss_cold, tt and ff_hot, with worst periods of +1.86, +2.51 and +1.75 %. With the
       clear held off the clock leaves 3 % at 0.877, 0.826 and 0.748 V there, and at 0.78 V at tt the
       V-to-I loop still regulates, so a regulation test would not guard it (circuit of da60161). Met on
       these falls; ``make power-ramp`` has not run whole (R31).
   * - R44
     - In a dip from 1.2 to 0.8 V at tt, CLK ran four periods 16.8 % slow with READY high.
     - serious
     - The supply guard's fall, each unit at half the bias current, and a 0.12 V/µs fall in the
       power-on clear's bench at every ``make por`` point.
     - Whole circuit falling at the 10 µs ramp's slope with VREF present
       (``benches/review/power_floor.sp``, schematic core): from 1.08 V at ss_cold the clear comes at
       0.949 V with a worst period of +1.48 % (commit be15d19), and from 1.0 V at tt and ff_hot at 0.951
       and 0.955 V with +0.65 and +0.34 % (commit 1d0e70d, before the larger cap across the divider's
       bottom piece). Both supply thresholds sit 1 % above the first cut's, because from
       1.10 V at ss_cold a period read +3.07 % at 0.930 V before (``doc/failures.md``). The dips of
       ``make power-ramp`` use the model and stop. Met on the falls with VREF present; the case with
       VREF at a quarter of VDD is R42.
   * - R45
     - With EN high and VREF absent the kick and the no-current flag hunted every 22 ns, 62.6 µA.
     - serious
     - The kick fires once after EN, and again only while the power-on clear reports VREF present
       (REFOK); a latch of two NOR gates remembers that current has flowed since EN.
     - ``make startup-kick`` (schematic): one kick at each corner, no late flip of the flag, kick within
       1.66, 3.94 and 0.97 ns of EN at tt, ss_cold and ff_hot, leakage into FG 0.285 nA at ff_hot. The
       block then drew 0.149 µA at tt and 0.047 µA at ss_cold but 33.7 µA at ff_hot, where the
       follower's leak at 125 °C biased PB. With PB held at VDD after the first kick while no current
       flows and REFOK is low (``make startup-kick``, schematic, 653d0c9): one kick, no late flip, 0.467,
       0.314 and 3.35 µA at tt, ss_cold and ff_hot; the whole circuit's start-up 151 to 257 ns in the CI
       run at 653d0c9 (extracted core). Fixed.
   * - R46
     - Mismatch spread the untrimmed frequency by about 2.7 % σ at tt, so a part 2σ from nominal at
       ss_cold or ff_hot could not be trimmed.
     - serious
     - ``make mismatch`` shifts each device by one σ of the kit's mismatch and prints its share. The
       comparators (2.02 % at tt) and the V-to-I converter (1.35 %) dominated. Their loads, pairs and
       mirror were enlarged (comparator loads and gain device 4 × 1 µm, pair 16 × 0.5 µm; V-to-I mirror
       4 × 4 µm, pair 20 × 2 µm). Each coarse group of the string has its own unit, 0.95 % of R at its
       first tap, and R0 is re-centred on the redrawn extracted core.
     - ``make mismatch`` (schematic): 0.94 % σ at tt, 1.05 % at ss_cold, 0.82 % at ff_hot, the mirror's
       reference device now the largest single term (0.50 % at tt). ``make mc-trim EXTRACTED=1`` at
       commit 64ea746: codes 7 to 11 at ss_cold and 50 to 55 at ff_hot, at least 7 codes to spare at
       each end for every seed (6.1 codes beyond 3σ at both corners), trimmed error within ±0.45 %.
       ``make trim-check EXTRACTED=1`` (commit 64ea746 with the REFOK wiring of 35b7cc5): the search
       takes codes 31, 10 and 53 at tt, ss_cold and ff_hot in 3 runs each, the codes of full
       four-period runs. Met.
   * - C1
     - Crossing at ss with res and cap bcs, 125 °C, 1.08 V: the clear was never released.
     - serious
     - Guard diode near weak inversion, a 1:16 pair, long pair and loads, lead caps on the divider.
     - ``por_enable_crossed`` (16 seeds) and ``startup_crossed``. Met.
   * - C2
     - EN raised again after 0.1 µs low, or 0.5 µs after a supply ramp: no CLK edge within 1 µs at
       ss_cold.
     - serious
     - pbias held at VSS and the guard tap at VDD while ENI is low.
     - The ``startup`` row's cases of every start. Met.
