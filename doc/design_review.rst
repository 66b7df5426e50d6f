Design review
=============

The plan was reviewed before any design work by reading and hand calculation, hunting three kinds of
fault: ordinary operation, limits and mode changes, and the budgets. Each finding below was fixed in the
plan, and each is covered by a test or a run. A second reading of the plan added case P1. Status is that of
the first transistor-level cut. Every figure is from the schematic and names the bench and corner that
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
     - ``make mirror-compliance``. ss_cold: cascode gate 0.207 V (at least 0.15), sink VDS 0.206 V,
       VSD(M1) 0.397 V (at most 0.40), VSD(M2) - VSD(M1) 0.15 mV, loop DC gain 32.0 dB, ratio error
       0.002 % over 0 to 0.4 V. tt at -40 °C, 1.08 V: 0.296 V, 0.14 mV, 32.9 dB. ``lg_rcasc``: 75.3, 78.3
       and 73.2 degrees with 33.5, 31.9 and 34.9 dB at tt, ss_cold, ff_hot. Met. The margin on VSD(M1)
       at ss_cold is 3 mV.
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
       ceiling, and the whole of ``.ci/run`` on a clean clone took 17 min 24 s on 8 cores. The faults,
       the model, the logic flow and the extracted core are not built yet.
   * - R5
     - The locked rows did not reach the extracted core.
     - serious
     - Once drawn, the core is listed with its layout key, and ``signoff/core.toml`` runs DRC, LVS and
       extraction on it.
     - Not built yet: the core is not drawn. Listed in ``signoff/pending`` (``layout_core``).
   * - R6
     - READY is not cleared at power-up with EN high, and stays high when CLK stops.
     - serious
     - The start-up block's no-current flag clears the synchroniser and the counter asynchronously.
     - Logic: ``tests/rtl/osc_ctrl_tb.sv`` checks READY cleared by the no-current flag and by the
       power-on clear, from unknown flops too (passes). ``make vref-loss``: READY falls (met).
       ``make power-ramp`` with the power-on clear: met at ss_cold and ff_hot. See below.
   * - R7
     - EN low leaves the latch inputs floating, so CLK drifts and the first edge may come from a race.
     - serious
     - EN low pulls each comparator output low with an NMOS, holds the set input inactive, and the latch
       is reset-dominant.
     - ``make en-low``: CLK stays low and the first edge rises from Q = 0 in every run that finished.
       Supply current while disabled 3.79 µA at ff_hot against 1 µA: **missed**. See below.
   * - R8
     - The string's temperature drift is twice its allocation at ff_hot.
     - serious
     - ±1.0 % for the string, the mix tilted and the target centred, evaluated by ``design/budget.py``.
     - ``rstring_tc``: R(28) moves +0.27 % to -40 °C and +0.36 % to 125 °C at tt, +0.18 % and +0.46 % at
       ff_hot. The kit's rppd and rhigh keep their temperature coefficients and their thermal noise in
       ngspice (noise against 4kTR: 1.00). ``design/budget.py`` is not written yet (pending row
       ``budget``); the range row measures the whole.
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
       the crossing (tt). The sweep of the period against 1, 10 and 50 kΩ is not written yet.
   * - R11
     - Comparator input headroom at ss_cold.
     - minor
     - Input pair in its own n-well tied to the tail.
     - ``comp_delay`` prints the tail VSD at the crossing: 0.40 V at tt, 0.21 V at ss_cold.
   * - R12
     - EN falling while CLK is high sends a runt.
     - minor
     - EN falling takes effect at the next CLK fall, at once with no clock.
     - Logic: ``tests/rtl/osc_ctrl_tb.sv`` checks both cases (passes). The whole-circuit sweep over ten
       phases is not written yet.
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

Runs of the whole circuit
-------------------------

These own runs are not part of CI.

All ran with ``python3 -m meas.deck`` or ``python3 -m meas.whole`` on the schematic at commit 4316999 or
the same netlists. Where a run stopped at a switching edge and was repeated (see ``doc/failures.md``),
the try that ran is named.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Run
     - Corner
     - Result
   * - ``power_ramp``, 10 µs, EN tied high, VREF present
     - ss_cold, ff_hot
     - READY after 35 CLK edges at 10.24 µs at ss_cold (third try), after 65 at 8.05 µs at ff_hot.
       The first CLK edges came at 6.20 and 3.84 µs, before the clear was released. Met (netlists of
       commit fb5279d). Before the power-on clear, READY rose at 4.75 µs at ss_cold before any edge.
   * - ``power_ramp``, 10 µs, EN tied high, VREF at 0 V, at a quarter of VDD, and 2 µs late
     - ss_cold, ff_hot
     - READY never rises before 16 CLK edges. With VREF at 0 V there is no clock and READY stays low.
       With VREF at a quarter of VDD READY follows 25 edges at ss_cold. **Missed**: with VREF late at
       both corners, and at a quarter of VDD at ff_hot, CLK never starts once the current comes up, so
       READY stays low and the part does not run (``doc/failures.md``).
   * - ``power_ramp``, 1 ms, EN tied high
     - ss_cold, ff_hot
     - Not finished. Without repeats both runs stopped with "timestep too small", at 0.33 ms (ff_hot) and
       0.61 ms (ss_cold), before READY rose. With repeats, each first try was still running after about
       50 minutes and was stopped.
   * - ``por`` (block), ramps of 10 µs, 1 ms and 10 ms, a dip from 1.2 to 0.7 V, an EN edge
     - ss_cold, ff_hot, sf and fs at -40 and 125 °C, tt
     - With VREF present the clear is released at 0.921 to 0.932 V on the slow ramps and at 0.954 to
       0.970 V on the 10 µs ramp, asserted again at 0.876 to 0.892 V in the dip, so the hysteresis is
       42.0 to 49.2 mV. It is a valid low from 0.05 V up, from 0.158 V at sf, 125 °C and from 0.300 V at
       ss_cold, -40 °C with VREF at a quarter of VDD. It is never released with VREF at 0 V, released when
       VREF arrives, and released by the detector at 0.527 to 0.839 V with VREF at a quarter of VDD. It
       settles 113 to 272 ns after EN. The block draws 0.779 µA with EN high and 0.43 nA with EN low at
       tt (1.75 µA and 33.4 nA at ff_hot, 125 °C). Met (``make por``, netlists of commit fb5279d), except
       that one run of the 36 stopped at its first try (``doc/failures.md``).
   * - ``vref_loss``, VREF to 0 V at 2 µs
     - tt
     - READY fell 510 ns after VREF was lost. CLK still ran, more slowly, while the filtered VREF decayed.
   * - ``en_low``, 10 µs, Q and each comparator output started at each rail
     - ff_hot
     - All 8 ran (two at the third try). CLK at most 21 µV from 100 ns on, Q at most 18 µV before EN
       rises, the first edge 67.5 to 67.6 ns after EN. Supply current 3.79 µA.
   * - ``en_low``, as above
     - ss_cold
     - 6 of 8 ran (one at the second try, one at the fourth): CLK at most 0.4 µV, supply current 1.5 nA, the first edge
       140.5 ns after EN. The two runs with Q and comparator A started low stopped in the transient
       operating point at every try (listed in ``signoff/pending``).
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
