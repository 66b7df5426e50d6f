# Design failures

Each entry is a failure met while building the first transistor-level cut, with its cause and the fix
that was kept. Figures name the bench and corner that showed them; all are schematic runs.

## V-to-I converter and start-up

- **Kick released early.** The ENI edge coupled through the sink device's gate into the start-up sense
  node and released the kick before current flowed. Fix: the upper sink device's gate is held at VDD.
- **Kick leaked into FG.** The first kick, a plain off PMOS stack, leaked 4.3 nA into FG at ff_hot
  (`startup_kick`). Fix: once released, the stack's middle node is pulled to VSS, so the device next to FG
  is firmly off (0.29 nA).
- **NMOS kick too weak.** An NMOS kick lifted FG only to 0.38 V at ss_cold, because the second-stage gate
  follows FG through the Miller capacitor, and the kick took 197 ns. Fix: back to a PMOS kick (3.3 ns).
- **Noise run singular.** The `.noise` run of `rstring_tc` warned of a singular matrix at ss_cold. Fix:
  the noise run uses its own resistors that carry no current.

## Mirror and timing capacitors

- **Charge switch too narrow.** A 1 um charge switch could not pass 20 uA with the ramp at 0.35 V at
  ss_cold, 1.08 V, and the mirror output rose to 0.92 V, out of compliance. Fix: 4 um at 0.13 um.
- **Cascode loop at 25 degrees.** The first regulated-cascode loop crossed at 84 MHz with 25 degrees of
  phase margin, because node X, loaded by the wide gain PMOS, puts the second pole near 60 MHz. Fix: a
  294 fF cap_cmim on each gain-stage output sets the dominant pole (`lg_rcasc`: 73 to 78 degrees).
- **Dump switch leakage.** A single 4 um dump switch leaked 11.8 nA at ff_hot while the ramp charged
  (15.5 nA in all). Fix: two 2 um devices stacked and a 0.8 um reset switch (`ramp_start`, ff_hot: 4.5 to
  4.8 nA against 5 nA).
- **Unbalanced steering charge.** A narrower dump switch unbalanced the charge moved between the two
  steering switches and the injection rose to 0.4 to 0.7 % of C·VREF. Fix: equal-resistance switches and
  an RST-gated device on RAMP that takes back the charge switch's charge.
- **Sink leakage while disabled.** With EN low the mirror drew 614 nA at ff_hot, about 250 nA in each long
  2 um sink with its gate at VSS. Fix: a short ENI-gated switch in series with each sink (47.5 nA).
- **Reference-side loop gain unreadable.** Double injection on the reference side, which is also closed
  through PB by its diode connection, gave |T| near 1 at 180 degrees over a decade. Fix: the reference side
  is judged by a current-step transient (overshoot 8 to 11 %, settles cleanly) and `lg_rcasc` breaks output
  A only.

## Comparator, latch and buffer

- **Port and net merged.** ngspice merges node names that differ only in case, so the port Q and an
  internal net q of the latch became one node with two drivers. Fix: the internal nodes are state and
  stateb.
- **Free latch while disabled.** Cutting the RSTA gate from NAND3 to NAND2 left the A line pair as a free
  latch while ENI was low. Fix: a parallel NMOS on the ENI complement pulls CHGA low.
- **Slow comparator.** With a balanced second stage the comparator took 1.64 to 1.78 ns at tt, because its
  second stage left the rail only once the first stage had caught up. Fix: the second-stage source gives
  half the current of the gain device at balance, so the comparator trips early (static threshold
  -5.5 mV at tt, delay 1.09 ns).

## Power-on clear

- **Bias switch starved at ss_cold.** The first bias placed a PMOS switch between the bias diode and its
  resistor. Its gate sat at VSS and its source at VDD - VSG, near 0.57 V at ss_cold, -40 °C, so the switch
  was barely on and the coarse detector did not release until 1.07 V (block sweep, ss_cold). Fix: the
  switch is a header that supplies the diode and every copy from a switched rail.
- **Disabled block biased itself.** With ENI low the comparator outputs were pulled to VDD, and the
  second-stage sources (gate at pbias, source at the switched rail) carried that back onto the rail, so
  the bias ran and the block drew 317 nA at tt with ENI low. Fix: the disabled outputs are pulled to VSS.
- **Release too slow after EN.** With the divider switched at its top, the sense tap rose from 0 V with
  the divider's own RC, and the clear was released 357 ns after EN at ss_cold, -40 °C (`por`). Fix: the
  switch moved to the bottom, so the taps come down from VDD (230 ns).
- **Coarse detector released at 0.4 V.** A detector whose pull-down was a long NMOS with its gate at EN
  passed the inverter threshold at 0.4 V at tt, and the first bias drew 3.5 uA, because the long devices
  carry far more than estimated (570 nA at l = 40 um). Fix: rhigh for both, sized from a characterisation
  run.
- **Detector without hysteresis.** With VREF rising in proportion to VDD only the detector releases the
  clear, and it fell back 3 mV above where it rose at sf, -40 °C (`por`). Fix: a quarter Ib more into the
  detector while the clear is released (99.7 mV of hysteresis there).
- **Timestep too small in the block bench.** The `por` bench with a 1 us step ceiling stopped at the
  release in the dip at sf, -40 °C with VREF late, at every try. The ceiling of the 11.4 ms run was too
  coarse for the release edge, whose positive feedback runs through the divider. Fix: a 0.2 us ceiling.

## Whole circuit

- **READY before CLK on a fast supply ramp.** On a 10 us supply ramp with EN tied high at ss_cold, READY
  rose at about 0.5 V of supply before any CLK edge (`power_ramp`). The counter powers up near its end
  count, and the start-up block's no-current flag is not a valid logic level at that supply, so it never
  clears the counter. Fix: the power-on clear `por`, whose release needs a supply near 0.92 V, VREF
  present and a bias detector of its own.
- **Disabled current at ff_hot.** With EN low the whole circuit draws 3.79 uA at ff_hot (`en_low`),
  mostly the off wide PMOS tails of the comparators and the latch, against 1 uA. Not fixed yet; listed.

## Benches and simulation

- **Sub-circuits hidden from signoff.** `lg_rcasc` instantiates the mirror's sides and bias, which were
  sub-circuits inside `ip/mirror.spice`, and signoff stopped with "unknown subckt", because it supplies
  only the cells that the configuration lists. Fix: `mirror_side` and `mirror_bias` are leaf cells of
  their own, and `ip/mirror.spice` is a level that the decks include.
- **A progress line read as a failure.** Repeating a stopped run first printed ngspice's own
  "timestep too small" line, and signoff voided the run that had then passed. Fix: the line stays in the
  try's log, and the command prints its own wording.
- **ngspice control language.** A `let` made before an `ac` run is lost for `echo $&` after it, `$var.node`
  inside `foreach` reads as one variable name, and after a `dc` run the transient vectors are out of scope.
  Fix: figures are echoed before the next analysis, and the meas lines are written out in full.

- **Parameters inside `.control`.** `{vdd}` and `{stop}` are not substituted inside `.control`, and the
  first `osc` run stopped with "TSTOP is invalid". Fix: `.csparam` passes the stop time, and supplies are
  read from `v(vdd)`.
- **Whole-circuit run too slow.** With a 20 ps step ceiling one `osc` run took 193 s at tt. A 1 ns ceiling
  took 41 s and moved the frequency by +0.025 % (15.6107 against 15.6069 MHz), far below the 0.81 % trim
  step. Kept: 1 ns.
- **Timestep too small.** The trim search at tt stopped at code 26 with "timestep too small" on the VREF
  node at 409.6 ns. The same deck ran with `rshunt=1e12` (1 pA at 1.2 V per node). Kept in the sign-off
  options for every run.
- **Gear stops at switching edges.** The first whole `signoff run` lost five of its whole-circuit runs to
  "timestep too small" with `method=gear reltol=1e-4`: `osc` at ss_cold at 1.7 ns, and `range` and `push`
  at 1.08 V at a CLK edge (tt at 27 and -40 °C, ss_cold at 27 °C). Raising itl4 to 50 did not help, and the
  failures came and went with unrelated option changes. The same decks ran with the trapezoidal method.
  Kept: `reltol=1e-4 rshunt=1e12` with the default (trapezoidal) integration.
- **Disabled mirror floated.** With EN low, node X of each mirror side sat between two off devices, and the
  `startup` operating point at ss_cold, -40 °C converged only by ngspice's transient fallback. Fix: a
  0.3 um PMOS holds X at VDD while ENI is low, as a 0.5 um one already holds the gain output.
- **Stops at switching edges remain.** With the trapezoidal method the second whole `signoff run` still
  lost four runs to "timestep too small" (`range` and `push` at ff_hot, -40 °C, 1.32 V; `startup` at tt and
  ff_hot, 125 °C), always at a latch edge, and each named the VREF or EN pin node. Changes to rshunt,
  gmin, abstol or the step ceiling each cleared one failing deck and broke another. Six decks that
  stopped (range, two start-ups, two EN-low runs, a supply ramp) all ran once the two charge-cancelling
  devices of `tcap` were taken out, which are the only MOS devices with drain and source on one node
  (the half dummy on RAMP gated by CHG and the balance device gated by RST). The named pin node is
  therefore not where the trouble lies. The devices are kept, because they set the injection, and every
  whole-circuit run goes through `meas.deck.tries`, which repeats a run that stopped early with a 0.7 ns
  and a 0.5 ns ceiling and then with Gear, keeps each try's deck and log, and says which try ran. The
  ceiling moves the frequency by about 0.025 %. Redrawing the cancellation without a drain-to-source short
  is left to the closing of the corners.
