# Design failures

Each entry is a failure met while building the transistor-level design and the layout of its core,
with its cause and the fix that was kept. Figures name the bench and corner that showed them. They are
schematic runs, except in the layout sections and under "Drawn core", where they name the layout check
or the extracted core.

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
- **Kick and flag hunted without VREF.** With EN high and VREF at 0 V the amplifier turned each kicked
  current off again, the flag rose and the kick fired again, every 22 ns at 1.2 V and tt, and the
  supply drew 62.6 uA on average with peaks of 134 uA (runs kept outside the project, on the netlists of
  commit 3cc2f67). Fix: the kick fires once after EN, and again only while the power-on clear reports
  VREF present (REFOK). A latch of two NOR gates remembers that current has flowed since EN.
- **Supply current without VREF at ff_hot.** With the single kick the flag holds still at every corner
  (`make startup-kick`: one kick, no late flip), and the block draws 0.149 uA at tt and 0.047 uA at
  ss_cold 1 us after the kick, but 29.5 uA at ff_hot, where the flag ends at 1.256 V of 1.32 V. With
  every node saved (`benches/blocks/startup_novref.sp`, ff_hot) the cause is the follower: with VREFA at
  0 V the amplifier holds FG at 35 mV, 1 mV below FORCE, the 60 um follower leaks 3.1 uA at 125 C, that
  current biases the amplifier's source device and tail through PB, which keeps FG from falling further,
  and every copy of PB draws its share, 33.7 uA in all from the bench's supply. Fix: after the first
  kick, while no current flows and REFOK is low, a 1 by 0.5 um PMOS holds PB at VDD. `make startup-kick`
  at 653d0c9: one kick, no late flip, the flag at the full supply, and 0.467, 0.314 and 3.35 uA at tt,
  ss_cold and ff_hot (the follower's leak, now through the hold); kick and settling as before. With VREF
  lost at 2 us and back at 4 us at tt (`make vref-loss`) the first CLK edge comes 418 ns after the return
  (406 ns without the hold) and READY 1.41 us after it (1.34 us).
- **V-to-I offset moved every charging current.** The 1 × 1 um first-stage mirror (3.9 mV sigma) and the
  10 × 1 um pair gave 1.35 % sigma of the untrimmed frequency at tt (`make mismatch`). Fix: a 4 × 4 um
  mirror and a 20 × 2 um pair, 0.37 %. `lg_vtoi` then gives 74.4 to 85.0 degrees and `startup` 159 to
  267 ns over the three corners (`signoff sim --schematic`).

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
  through PB by its diode connection, gave |T| near 1 at 180 degrees over a decade, and the side was
  judged for a while by a current-step transient (overshoot 8 to 11 %). Fix: `lg_rcasc` opens the reference
  side at its cascode gate, between its gain stage and the cascode, with the diode connection closed. The
  gate carries no dc current and is off the PB path, so the cascode loop is read alone: 72.5 to 81.8
  degrees and 31.8 to 35.1 dB over tt, ss_cold and ff_hot, against 73.2 to 78.3 degrees on output A. A
  break at the cascode drain instead reads the diode loop and the cascode loop together (DC gain 84 to
  101 dB from the ideal bench sink, 57.6 to 59.6 degrees), in line with the overshoot of the step.

- **Mirror VSD over the period at ss_cold.** `mirror_headroom` at ss_cold gave a peak VSD of 0.4076 V
  on the mirror output at the trimmed code 2 and 0.4034 V at code 28, against 0.40 V over the whole
  period, and at ss, -40 C, 1.32 V the DC VSD alone was 0.4028 V (`mirror_compliance`). VSD of the
  mirror device is the VSG of the gain stage, which sits at gm/id near 38 at ss_cold (26.6 mV per
  e-fold of current) and carried 1.45 uA there, and its sink current grows with VDD because the sink
  leaves its triode edge. At code 2 the DC level with the output on the dump node was already
  0.4004 V, and each switching edge adds 7 to 11 mV. The output that steps down drags its cascode gate
  down through the cascode's gate-drain overlap, X follows as a source follower, and the loop takes
  several nanoseconds to restore it. Three attempts, all on the sink bias:
  - Sink bias device 1.2 um in place of 2.4 um (half the current). DC VSD 0.3815 V at ss_cold and
    0.3872 V at 1.32 V; whole period 0.3919 V at code 2 and 0.3863 V at code 28, and 0.3963 V and
    0.3920 V at ss, -40 C, 1.32 V (`mirror_headroom`); `lg_rcasc` at ss_cold 82.8 degrees at 12.4 MHz;
    first edge after EN 156.2 ns against 140.9 ns before (`startup`, ss_cold, -40 C). Dropped for the
    third, because 3.7 mV was left at 1.32 V.
  - The same with the compensation capacitor cut from 14 to 10.5 um square, to bring the crossing back
    to 19.5 MHz. The edge kick on the cascode gate grew with the smaller capacitor, and the peak rose to
    0.3956 V at code 2 (0.63 ns after CLK rises). Dropped: the capacitor is kept at 14 um.
  - Sink bias device 1.0 um (0.76 uA at tt, 0.69 uA at ss_cold). Kept, with the figures below.

  With the kept change, `mirror_headroom` at ss_cold gives 0.3881 V at code 2 (3.3 ns after CLK falls,
  the reference side 0.3816 V) and 0.3817 V at code 28, and 0.3925 V at code 2 at ss, -40 C, 1.32 V.
  `mirror_compliance` at ss_cold gives VSD 0.3775 V, cascode gate 0.228 V, ratio error 0.0022 % and
  loop DC gain 31.7 dB, and at 1.32 V a VSD of 0.3831 V. `lg_rcasc` gives 81.6, 83.6 and 78.6 degrees at
  tt, ss_cold and ff_hot, crossing at 12.4, 10.7 and 14.5 MHz. `osc` at ss_cold, code 28, gives
  12.6615 MHz (12.6705 MHz before, -0.07 %) and 49.64 % duty, and the first edge after EN comes at
  161.3 ns (`startup`, ss_cold, -40 C). The run at code 2 at ss_cold ran at the second try, the stop at
  a switching edge listed below.

- **Mirror devices in triode at 125 C.** VSD of each mirror device was the VSG of its weak-inversion
  gain stage, which follows the threshold and not VDS(sat). `vsd` on that mirror gave VSD/VDS(sat) of
  0.77 at ff_hot, 125 C, with a quarter of the code-28 current, 0.98 at tt, 125 C, and up to 3.63 at
  ss_cold, -40 C. Fix: a common-gate gain device whose gate sits one replica VSG below VDD, so VSD is the
  difference of two gate voltages at different current densities, folded onto the cascode gate. `vsd`
  gives 1.57 to 1.74 at every corner and both temperature ends, at codes 0 and 63 and a quarter current.
- **Reference side out of reach at ff, 125 C.** With the replica at four times the current density of
  the mirror device (1 um at 1/8 of the current) VSD was near 2.1 VDS(sat), and at ff_hot, 125 C the
  reference side could not follow: 0.406 V against 0.470 V on the outputs at code 0, 0.274 V against
  0.349 V at a quarter current, where the outputs carried 0.6 and 0.8 % more than the reference (`vsd`).
  The reference cascode has VSG of the mirror device less its VSD across it, and VSG was only 0.41 and
  0.27 V there. Fix: the replica at 2.7 times the density, VSD near 1.6 VDS(sat). At ff_hot, 125 C, a
  quarter current, the reference is now within 0.4 mV of the outputs, with 24 mV across its cascode.
- **VSD followed the supply.** With plain NMOS sinks the ratio rose 9 % from 1.08 to 1.32 V (`vsd` at
  ss_cold: lowest 1.75 at 1.08 V, 1.91 at 1.32 V), so ff_hot read 14 % above ss_cold at -40 C (1.75
  against 2.00). The replica's 16/4 um sink gained 15 % of current from 0.3 to 0.6 V of VDS and the
  fold's 2/1 um devices 17 % from 0.4 to 0.6 V (ss, -40 C). Fix: each of them a self-cascode pair, which
  changes by 3 % over the same span. The lowest ratio is now 1.57 to 1.59 at every corner and end.
- **Gain devices coupled through VBG.** VBG, one node for the gates of the three gain devices, is only
  the replica's 1/gm near the loops' crossing, so each side's X reached the other two through the gate
  capacitance. With 32/2 um gain devices and the 14 um compensation the reference loop read 49.6 degrees
  at tt and 47.8 at ss_cold (`lg_rcasc`), and the circuit as kept reads 63.5 and 62.7 degrees without
  the bypass. Fix: a 0.6 pF cap_cmim from VBG to VDD, with which it reads 71.9 and 71.8 degrees.
- **Output current sagged over each ramp.** With the 14 um compensation the output cascode's current
  fell from 1.003 to 0.987 of the reference's over a ramp at ff, 27 C, 1.08 V, code 59, and the
  frequency there was 0.26 % below the previous mirror's (15.9736 against 16.0144 MHz, the run of
  `range`), 0.35 % below at -40 C. A 10 um capacitor made it 0.56 % below, and a cascode of 1 um length
  moved it by 0.05 %. Fix: the compensation 20 um square, about 0.6 pF, which gives 0.05 % above the
  previous mirror at ff, 27 C and 0.01 % above at -40 C, with the loops crossing at 4.4 to 5.3 MHz.
- **Gain device's current set PB.** The gain device draws 1/32 of the current from X, so the mirror
  device carried that much more than its cascode and every copy of PB followed: at tt, code 0, 29.47 uA
  in the reference device against 28.39 uA in its cascode, and a comparator tail at 2.13 times the
  current against 2.05 before (`vsd` operating point), with 12.5 uA more supply current (`osc`, tt). Fix:
  a 1/32 copy of PB feeds X at the mirror device's own VSD: 28.41 uA, a tail at 2.05 times the current.
- **Sink leakage while disabled, again.** The fold's 2/1 um sink leaked 106 nA at ff_hot with EN low
  (`vsd` deck with EN low). Fix: the ENI-gated switch in series, as before. The disabled supply of the
  `vsd` deck, two copies of the current path, is 4.323 uA at ff_hot against 4.113 uA with the previous
  mirror, 61.4 against 59.8 nA at tt.
- **Loop gain at PB through the ramp choke.** Ramp A was held through a 1 H choke, which resonates with
  the 2 pF ramp at 112 kHz. In the break at PB the loop gain dipped there to a notch that passed 0.26
  from -1, with a unity crossing at 15 degrees (`lg_rcasc`, tt, the previous mirror). Fix: 100 H damped
  by 1 MOhm, a Q of 0.14 near 11 kHz. The break then reads 74.9 degrees at tt on the previous mirror fed
  by the follower, and 79.0 degrees with an ideal 20 uA sink in its place, against the 57.6 to 59.6
  degrees recorded above for a break at the cascode drain.
- **Three opened copies in one deck.** With the break at PB added, the deck that held all three opened
  copies of the core had no operating point at ss_cold: gmin and source stepping failed, while any two
  of the copies solved. Fix: `meas.loops` runs the deck once for each cut.

## Comparator, latch and buffer

- **Both comparator outputs active.** With both ramps above VREF, SET and RST both high left state and
  stateb both low in the first cut's latch, which turns on both charge switches and neither reset
  switch, and nothing left that state. It held after a late VREF on a supply ramp (`power_ramp`) and
  from a start with both ramps at 0.45 V (`both_inputs`, tt: no CLK edge). Fix: the set side's enable
  `run` also falls while RST is high, so reset wins outright and capacitor B is reset, which releases
  RST. `both_inputs` at tt then runs at 16.039 MHz with 49.72 % duty. The latch is also held reset
  until the power-on clear releases (see "No clock when VREF comes after the supply").
- **Port and net merged.** ngspice merges node names that differ only in case, so the port Q and an
  internal net q of the latch became one node with two drivers. Fix: the internal nodes are state and
  stateb.
- **Free latch while disabled.** Cutting the RSTA gate from NAND3 to NAND2 left the A line pair as a free
  latch while ENI was low. Fix: a parallel NMOS on the ENI complement pulls CHGA low.
- **Slow comparator.** With a balanced second stage the comparator took 1.64 to 1.78 ns at tt, because its
  second stage left the rail only once the first stage had caught up. Fix: the second-stage source gives
  half the current of the gain device at balance, so the comparator trips early (static threshold
  -5.5 mV at tt, delay 1.09 ns).
- **Comparator offset set the untrimmed frequency.** The first-cut loads and gain device (1 × 0.25 um,
  a threshold sigma of 7.8 mV in the kit's mismatch library) and input pair (8 × 0.25 um, 1.6 mV) gave
  each comparator an input offset of about 5.7 mV sigma. An offset moves the threshold of its own ramp,
  so the two comparators spread the untrimmed frequency by 2.0 % sigma at tt, the largest share of
  2.5 %, while the duty saw only their difference (`make mismatch`, schematic core). Fix: loads and gain
  device 4 × 1 um and input pair 16 × 0.5 um, 0.58 % at tt and 0.59 % at ss_cold. The delay from a
  10 mV/ns ramp rose from 1.09 to 2.91 ns at tt (`comp_delay`), its change from 1.08 to 1.32 V at
  ss_cold, -40 C stayed at 0.10 ns, and the kickback onto VREFC rose from 1.0 to 2.4 mV (1.5 mV at the
  crossing). A 32 × 0.5 um pair gave 3.06 ns and 4.3 mV, and with a 2 × 0.5 um gain device 2.69 ns
  and 5.1 mV, so both were dropped. The slower comparator drifts the other way with temperature: with
  the first string, code 28 at tt ran 0.55 % fast at -40 C and 1.10 % slow at 125 C against 27 C (whole
  circuit, 1.2 V), which the string's tilt now takes up (see "Untrimmed frequency against the trim
  range").

## Supply pushing

The first cut gave 2.93 %/V at ss_cold, -40 C (`push`). The terms below are the change of each half
period from 1.08 to 1.32 V, positive where the half period shortens, from `make push-terms`: the
comparator from a 10 mV/ns ramp to SET (`comp_delay`), the latch and drivers from SET or RST to the
falling RST line of the capacitor that starts (`latch_delay`, the mean of both edges), and the ramp
start as the extrapolated start over the slope (`ramp_start`). The entries follow the order in which
the remedies were tried.

- **Reset lines waited for the latch's heavy nodes.** A capacitor starts when its RST line falls, three
  stages after the comparator output (stateb, then CHG, then RST). Each RST line also waited for state
  or stateb, which rise through two series PMOS devices and drive most of the latch, so the last stage
  alone took 0.19 ns (`latch_delay`, ss_cold, -40 C, 1.08 V: SET to RSTB 0.412 ns). Widening the line
  drivers alone gave 0.373 ns, because state was still late. Fix: each RST line waits for a light
  inverter copy of state or stateb, the set and reset pull-downs are 4 um, the CHGB pull-up 4 um and
  the CHGA pull-up 8 um. SET to RSTB is now 0.250 ns at 1.08 V and 0.149 ns at 1.32 V, and the latch
  term fell from 0.148 to 0.099 ns at ss_cold, -40 C. Three stages remain, because a line may only
  turn off once its partner is on.
- **Reset switch released ahead of its line.** A gate in `tcap` that pulled the reset switch's gate low
  as soon as CHG rose let the switch go 0.03 to 0.05 ns earlier (`latch_delay` at the switch gate), but
  `push` gave 1.28 %/V at ss_cold, -40 C against 1.24 %/V without it, and 0.35 against 0.34 %/V at
  ff_hot, -40 C. The ramp takes the whole current only once the dump side lets go with RST. Dropped.
- **More current in the comparator's second stage.** Twice the current (a 32 um source and a 2 um gain
  device) changed the delay by 0.108 ns over the supply against 0.098 ns (`comp_delay`, ss_cold,
  -40 C). Most of the change is static: the threshold moves by -0.67 mV, 0.48 mV of it because the
  output inverter's trip point on x rises by 0.14 V with the supply against a gain of about 300, and
  the rest because the tail, at a VSD of 0.29 V at 1.08 V, carries more current as the supply rises.
  A second-stage source at L = 0.5 or 0.25 um did not move it. A tail of 128 um at L = 2 um gave
  0.086 ns for twice the gate area on PB, gain devices and loads at L = 0.5 um gave 0.092 ns at a delay
  of 1.64 ns, and a 1.5 um output pull-down gave 0.087 ns at 1.29 ns. All dropped, and the comparator
  is unchanged.
- **Switch charge against the supply.** Once the two dummies of `tcap` were gone (next entry), the
  switches' own injection changed by only 0.006 to 0.034 % of C·VREF over the supply (`ramp_start`), at
  most 0.003 ns, so there was nothing left to gain there. The larger part of the start term is the
  mirror output's charge, held at the dump level and shared into the ramp at release. The dump level
  falls as the stacked dump switches' resistance falls with the supply, which lengthens the half
  period by about 0.05 ns at ss_cold and opposes the delays. Kept as it is.
- **Injection cancelled by devices with drain and source on one node.** The half dummy on RAMP gated by
  CHG and the balance device gated by RST are removed (R19). Without them the switch injection
  (`ramp_start`, the release step less that of the bare coupling capacitor) is +0.12 to +0.25 % of
  C·VREF (first cut -0.12 to +0.13 %) and its change over the supply 0.006 to 0.034 % (first cut
  0.062 to 0.089 %). The change meets 0.05 %, the level does not. The level is mostly the charge
  switch's channel charge, which holds with the supply and is trimmed out with the rest of the start
  level. A cap_cmim that cancelled it would sit on the same RST edge as the compensation
  below, so the two are one capacitor.
- **Supply compensation at release.** With the faster latch the block terms still summed to about
  0.14 ns at ss_cold against 0.105 ns. Fix: a 9 fF cap_cmim from RST onto RAMP. RST falls by VDD at
  release, so the ramp starts lower in proportion to VDD, by 0.36 to 0.40 % of VREF over the supply
  at every corner (`ramp_start`, push_pct, about -1.6 % at 1.08 V and -2.0 % at 1.32 V). Both
  capacitors are cap_cmim, so the step is a fixed share of the swing, and its time is the same share
  of the trimmed half period. A first try of 12.5 fF with the first-cut latch
  gave 1.13 %/V at ss_cold, -40 C and 0.72 %/V at ff_hot, 125 C (`push`). The 5.4 mV step at 1.2 V
  also takes back most of the mirror output's charge, so code 28 at tt now runs at 15.36 MHz (15.61
  before) and the trim picks code 2 at ss_cold (3 to 4 before).

| term, ns | ss_cold, -40 C | ss_cold, 125 C | ff_hot, -40 C | ff_hot, 125 C |
|---|---|---|---|---|
| comparator, first cut | 0.098 | 0.102 | 0.060 | 0.058 |
| comparator | 0.099 | 0.103 | 0.063 | 0.061 |
| latch and drivers, first cut | 0.148 | 0.121 | 0.081 | 0.067 |
| latch and drivers | 0.099 | 0.081 | 0.054 | 0.045 |
| ramp start, first cut | -0.074 | -0.062 | -0.056 | -0.045 |
| ramp start, with the compensation | -0.186 | -0.174 | -0.137 | -0.128 |
| sum, first cut | 0.173 | 0.161 | 0.085 | 0.079 |
| sum | 0.012 | 0.010 | -0.020 | -0.023 |

The comparator's figures after the change include the heavier latch input. The whole circuit sees
about 0.05 ns more at ss_cold than the sum of these terms in the first cut and about 0.08 ns more
now, which leaves the mirror, the V-to-I converter and the reference's kickback above their 0.01 ns.

- **Trimmed codes near the end of the string.** The compensation lowered every frequency by about
  1.6 %, and the trim search took code 2 at ss_cold, 23 at tt and 50 at ff_hot (`trim`, 27 C, 1.2 V),
  with 16 MHz between codes 1 and 2 at ss_cold. Fix: R0 is 5.3 units shorter, 10.90 kOhm against
  11.53 kOhm at tt (`rstring_tc`). Its rppd segments and its rhigh piece are shortened together, so its
  temperature coefficient stays at -12.9 ppm/K and R(28) still moves +0.26 % to -40 C and +0.36 % to
  125 C at tt. The string now spans 0.742 to 1.252·Rn in steps of 0.81 %.

The schematic runs of `range`, `push` and `trim` at each corner took code 28 at tt, 7 at ss_cold and
56 at ff_hot, each bench the same code. One step is then 1.0 % of R at ss_cold and 0.8 % at ff_hot,
with seven codes to spare at either end.

| figure (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| trimmed code | 28 | 7 | 56 |
| frequency after trim, 27 C, 1.2 V (`trim`) | 16.038 MHz | 16.049 MHz | 15.957 MHz |
| code 28, 27 C, 1.2 V, untrimmed (`trim`) | 16.038 MHz | 13.293 MHz | 19.719 MHz |
| pushing at -40 C (`push`) | 0.76 %/V | 1.25 %/V | 0.34 %/V |
| pushing at 125 C (`push`) | 0.41 %/V | 1.05 %/V | 0.07 %/V |
| error after trim, worst of six points (`range`) | +0.32 % | +0.58 % | -0.55 % |

The worst error after trim is +0.58 % at ss_cold, 125 C, 1.32 V. `osc` at tt (function_typ) runs
at 16.04 MHz. Pushing meets the design target of 1.5 %/V everywhere, with the least margin at
ss_cold, -40 C.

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
- **Timestep too small at the release, again.** With the 0.2 us ceiling, one or two of the 36 `por`
  runs of each full set still stopped at the first try, always at a release on the 1 ms or 10 ms ramp:
  sf, -40 °C with VREF present (at every try in one set), fs, 125 °C with VREF at a quarter of VDD, and
  sf, 125 °C with VREF present (three tries). From the first rejected step on, ngspice reports NaN node
  voltages, so the step does not recover at any smaller size. The device that returns the NaN is not
  found yet. Any change of the step history (one saved node more, one load less, ideal resistors in
  place of the rhigh pieces) moves or removes the stop, so single changes prove nothing. Two suspects
  were ruled out, because the stops went on with each of them driven: READY, which floated in the bench
  once the clamp released it (now driven by the logic's NOR2), and the source of the detector's extra
  current, which floated while the clear was asserted (now held at det). The stops look like those of
  the whole circuit at a comparator edge (below): a regenerative edge entered with a step at the
  ceiling. Not fixed yet; listed.
- **Timestep too small at the release, with the model around it.** The supply-ramp testbench with the
  model's timing loop (`benches/review/power_ramp_model.sp`) stopped at the release at every try: at
  tt on a 100 us ramp all five tries stopped at 81.26 to 81.55 us, within a CLK period of the first
  CLK edges, and on a 10 us ramp with VREF late the first try stopped at the tenth CLK fall, each time
  with "trouble with node" on a different node (en, vref, xpor.holdb). With the model's clock held
  off (its clear input at VSS) the same deck went through the release without a stop, so the stops
  come with the clock. A 0.5 mV comparator width and a 0.1 ns CLK edge in the model are the steepest
  parts of the deck. With a 5 mV width, or with a 0.3 ns edge, the runs went through the release and
  21 CLK periods (100 us ramp) and READY (10 us ramp with VREF late). A reltol of 1e-3, which cut the
  steps per CLK period from 510 to 143, stopped again (at 81.55 and 81.36 us, also with 20 fF on EN).
  Fix: the testbench sets a 5 mV width and a 0.3 ns edge. The block-bench stops (above) have no model
  in them, so this is not their cause. In the present set of 36 `por` runs, ff, 125 C with VREF
  present stopped once more at the first try.
- **Guard late on a fast fall at ss_cold.** With VREF at a quarter of VDD the whole circuit falling at
  0.12 V/us from 1.10 V at ss_cold ran until the clear at 0.787 V, against a static fall of the guard
  at 0.915 V (`por`), and its periods passed +3 % of the 73.41 ns held at 1.08 V below 0.887 V and
  reached +41.1 % at 0.808 V (`make power-ramp WHOLE_ONLY=1 RAMP_CORNERS=ss_cold`, schematic). The
  guard's Ib/8 units carry too little current at ss, -40 C to follow that slope. With VREF present
  the same fall ended at 0.925 V with the worst period +2.91 % at 0.937 V, inside the band. A block
  bench falling at 0.12 V/us showed two causes at ss, -40 C. The bias and every copy lose about a
  third of their current over the fall, so gy drops about 40 mV with it, and the pair's output gdb
  follows the input with a gain of only about 20, so the gain device needs about 0.5 us to outrun
  its sink. Units of Ib/2 (tail Ib, gy at Ib/4, sink Ib/2), a short pair and a wide, short gain
  device moved the clear from 0.774 to 0.857 V against a static fall at 0.939 V. The rest of the lag
  is the pair's, so the tap was lowered to 0.549 VDD for a release just below 1.00 V at ss, -40 C.
  The gy side, eight times wider, then put the release at 1.026 V at ss, 125 C, so it is now twice
  as wide and the guard is highest at -40 C. The detector runs at Ib through 8.2 Mohm, which pays
  for the guard's current, and the guard's NMOS bias is a quarter copy into two units in series.
  Fix: in `make por` the fall now clears at 0.906 V at ss, -40 C with VREF at a quarter of VDD and
  at 0.924 V with VREF present. The whole circuit falling at 0.108 V/us from 1.015 V at ss_cold
  ran until the clear at 0.914 V with the worst period +2.03 % at 0.925 V (VREF at a quarter of VDD)
  and until 0.926 V with +2.75 % at 0.942 V (VREF present), and at ff_hot from 0.990 V with VREF
  present until 0.939 V with +0.36 % (`benches/review/power_floor.sp`, schematic). The same run at
  ff_hot with VREF at a quarter of VDD, from 0.76 V and from 0.80 V, asserted the clear within 1 ns
  of its start, before any CLK edge, and is not resolved.
- **Guard below the clock's band at tt after the fix above.** With the tap at 0.549 VDD the whole
  circuit falling at 0.12 V/us from 0.92 V at tt with VREF at a quarter of VDD ran until the clear at
  0.793 V, and its worst period was +4.92 % at 0.803 V against 59.23 ns held at 1.2 V
  (`benches/review/power_floor.sp`, schematic). The guard moves about 110 mV from tt to ss, -40 C
  (1 ms release 0.881 V against 0.993 V in `make por`), more than the supply at which the clock
  leaves its band (about 0.81 V at tt, 0.887 V at ss_cold). A higher tap would put the release at
  ss, -40 C above 1.00 V. Not fixed. A guard that follows the clock's own limit, such as one on the
  V-to-I loop's regulation (FG against the amplifier's top rail), is the next thing to try.
- **Where the clock leaves its band, and a regulation test.** The same fall at 0.12 V/us with VREF at a
  quarter of VDD, run with PORB held high by a source so that the clear never comes
  (`benches/review/power_floor.sp` with that source added, schematic, circuit of da60161), passes +3 % of
  the period held at the corner's supply at 0.877 V at ss_cold, 0.826 V at tt and 0.748 V at ff_hot. The
  unchanged bench from fixed starts (1.015, 0.92 and 0.92 V) cleared at 0.907, 0.793 and 0.782 V with
  worst periods of +1.61, +4.55 and +2.45 %, so ss_cold and ff_hot keep about 30 mV and tt misses by 33
  mV. Held at 0.78 V at tt (`benches/osc.sp` with VREF at a quarter of VDD and PORB held), the V-to-I
  loop still regulates (SENSE 1.9 mV from VREFA, FG 0.29 V below VDD), while the periods are 3.3 % long:
  the clock leaves its band through delays and the smaller VREF, not through the loop, so a test of FG
  against the amplifier's top rail would trip only below the point it must guard. Not built.
- **A faster guard and a higher supply threshold.** On the 0.12 V/us fall at tt, pbias lags its slow-fall
  value by 10 mV, because the kit's model puts about 100 fF at each end of the 6.5 Mohm bias resistor, so
  each copy loses about a quarter of its current and gy sits 10 mV low; the guard tap lags 3.5 mV. About
  150 fF from VDD to pbias and 40 fF from VDD to the guard tap moved the fast fall at tt from 0.794 to
  0.809 V and the 10 us release at ss, -40 C from 1.043 to 1.027 V (VREF at a quarter of VDD, block runs
  on shortened stimuli). The same cap from vsw instead of VDD stretched the settling after EN to 650 ns
  at ss, -40 C, because pbias then starts at vsw. A third of the guard's hysteresis current and a tap 1 %
  lower then gave 0.831 V at tt, but a 1.0015 V release on a 100 us ramp at ss, -40 C with 17 mV of
  hysteresis there, so that part was not kept. The guard's static release moves 0.12 V between ss, -40 C
  and tt, 27 C, which leaves no room between the 1.00 V rise, 20 mV of hysteresis, the remaining lag of
  about 30 mV and the 0.826 V at which the clock leaves its band at tt; the guard pair's mismatch (0.5
  and 1 um by 0.5 um NMOS) is not in `make por` either. Kept: both caps. This is the third recorded
  attempt on the tt fall with VREF at a quarter of VDD, which stays missed.
- **Supply-good fall below the clock's band at ss_cold.** With VREF present, the whole circuit falling at
  0.108 V/us from 1.10 V at ss_cold (`make power-ramp WHOLE_ONLY=1`, schematic, the circuit of commit
  b9e6967 with the start-up hold of the first section) cleared at 0.926 V, and its last whole period was
  +3.07 % at 0.930 V against 71.377 ns held at 1.08 V (+3.55 % as the target measures it); the same deck
  on the circuit without the hold gave the same periods. The earlier record of +2.75 % (above) came from
  a start at 1.015 V on an earlier circuit; the difference was not traced. Fix: the sense tap at 0.306
  VDD (0.313 VDD with the top piece shorted), so that both supply thresholds are 1 % higher, with the two
  caps above (commit 653d0c9). `make por`: release on 1 ms ramps 0.982 to 0.993 V with VREF present, fast
  fall at ss, -40 C 0.942 V. The same fall then cleared near 0.94 V with a worst period of +1.80 % at
  0.946 V (`benches/review/power_floor.sp`, schematic), +0.66 % at tt and +0.27 % at ff_hot. With VREF at
  a quarter of VDD the worst periods were +1.77 % at ss_cold (from 1.08 V), +1.85 % at ff_hot (from 0.909
  V) and +3.65 % at 0.812 V at tt (from 1.062 V), where the tt fall stays missed. From 1.10 V at ss_cold
  with VREF at a quarter of VDD the run stopped at its first time point at every try, on the circuit
  before these changes too; from 1.08 V it ran. `meas.power_ramp` now starts a fall no higher than the
  corner's supply.
- **Release on the 10 us ramp above 1.00 V.** With VREF present the release on the 10 us ramp comes
  at 1.046 V at ss, -40 C, 1.028 V at ss, 125 C, 1.010 V at fs, -40 C and 1.001 V at fs, 125 C
  (`make por`). At ss, -40 C the guard lags by about 0.5 us on either slope, so the 10 us release sits
  about 50 mV above the 1 ms one (0.993 V) and the fast fall about 70 mV below the slow one. Both
  targets (1.00 V on the rise, 0.89 V on the fall) can hold together only with a faster guard. Not
  fixed.
- **Stops in `make por` after the guard change.** In the set of 36 runs with the present guard, sf, -40 C
  with VREF present stopped once, at 33.7 us on the fall after the 10 us ramp ("trouble with node eni"),
  and tt with VREF at 0 V stopped three times at 1.2365 ms, in the rise out of the dip ("trouble with
  node en"). Each ran at a later try. Both show the 2.5e-19 s step of the NaN stops above. With the
  guard's caps and the higher supply thresholds (commit 653d0c9), 5 of the 36 runs stopped at the first
  try: ff, 125 C and fs, -40 C with VREF at a quarter of VDD, ss, -40 C with VREF at 0 V and at a quarter
  of VDD, and tt with VREF present (at 5.2 us to 1.21 ms, "trouble with node" en, eni, vref or the enable
  buffer's inner node), and each ran at its second try. With the caps alone 7 of 36 stopped. Since any
  change of the step history moves these stops, the count does not single out the caps. Not fixed.
- **Supply-ramp target too slow and not robust.** Every CLK period with transistors costs about 10 s of
  CPU, in the whole circuit and with the model alike, because the steps cluster at the edges (510 steps a
  period at tt with the model). A rising run needs about 20 periods (16 for READY), so the full list of
  `make power-ramp` (23 runs a corner) comes to roughly 100 CPU-minutes a corner, not the 20 that an hour
  on two cores allows. Dips and falls therefore run the model's clock 100 times slower. With the model,
  the 1 ms ramp at ss_cold with VREF present stopped at four tries in a row, at 0.561 ms (0.606 V) and at
  0.900 ms (the release), so the model runs are not yet usable at ss_cold. `make power-ramp WHOLE_ONLY=1`
  runs the whole-circuit part alone. Not fixed. With the circuit of commit 653d0c9 (`python3 -m
  meas.power_ramp --corner tt --corner ss_cold --jobs 8`, stopped after 35 minutes), the 1 ms ramps with
  the model ran at tt with VREF present at the third try (READY at 0.983 V, worst period +0.19 %) and at
  ss_cold with VREF at a quarter of VDD at the first (0.994 V, +1.34 %); at ss_cold with VREF present all
  five tries stopped, at 0.776 to 0.920 ms ("trouble with node" vref, nocur or en, 2.5e-19 s steps), the
  last at the release. The run of tt with VREF at a quarter of VDD had taken 31 CPU-minutes without
  ending when the target was stopped, so the rest of the list did not run.

- **Released by the detector with VREF following the supply.** With VREF at a quarter of VDD the sense
  tap (0.326 VDD) is always above VREF and VREF always above the present tap, so both comparators
  read good at every supply and the coarse detector alone released the clear, at 0.527 to 0.839 V over
  the `por` points, and READY rose at 0.839 V on a 10 us ramp at ss_cold on the extracted core. Fix:
  the detector only asserts the clear, and the release also needs a guard that compares a PMOS VSG
  (gy) with a tap of the divider and does not read VREF.
- **Guard below the clock's range at tt.** With the guard tap at 0.644 VDD and VREF at a quarter of
  VDD, the whole circuit falling at 0.12 V/us from 0.91 V at tt ran until the clear at 0.770 V, and
  the periods before it rose from 61.3 ns to 65.0 ns, 4.5 % above 62.2 ns, below about 0.79 V
  (`benches/review/power_floor.sp`, schematic). Fix: the guard tap at 0.610 VDD.
- **Guard late on fast ramps.** On a 10 us ramp gy charges from 0 V with Ib/8 through about 80 fF, so
  with VREF at a quarter of VDD the guard read good from 0.63 V at ss, -40 C, and the clear was
  released from 0.728 to 0.774 V, for 0.43 us (`por`), before the guard caught up. That is shorter
  than the 16 CLK cycles that READY waits. Later in the same ramp gy rose about 25 mV above its settled
  value while the pair's output gdb swung up, likely through the wide gy device's gate-drain
  capacitance, and the guard held the clear until 1.053 V (block with internal nodes saved, ss, -40 C,
  VREF present). So with VREF present the release on the 10 us ramp came at 1.024 to 1.057 V at fs and
  ss, above the 1.00 V target, while every 1 ms and 10 ms release stayed within 0.971 to 0.974 V
  (`make por`). A 4 um diode at Ib/2 and a pair of 0.3 and 2.4 um settle gy within about 0.3 us and
  removed the early release (0.996 V at ss, -40 C on the 10 us ramp with VREF at a quarter of VDD), but
  the fall on a 10 us slope then came at 0.715 V at tt against 0.791 V on a 1 ms fall, below the
  clock's range. The long diode is kept, because the fall decides the clock's periods. Not fixed.

- **No release at 1.08 V with slow transistors and bcs passives.** At ss with res and cap bcs, 125 °C,
  1.08 V the clear was released for a moment 100 ns after EN and then held (`por_enable_crossed`), 11 of 16
  mismatch seeds were never released (`por_enable_crossed_mismatch`), and the whole circuit gave no CLK
  edge (`startup_crossed`). In DC sweeps of the clear alone the guard released at 1.051, 1.071 and
  1.091 V at -40, 27 and 125 °C there. gy is the VSG of a PMOS fed from a copy of Ib = (VDD - VSG)/R, so
  low-resistance rhigh raises Ib by a third and slow PMOS raise the VSG, and the diode ran near its
  zero-temperature-coefficient point, where its VSG follows Ib most, so at 125 °C the 2:1 pair's offset
  left nothing. The project's corners pair ss only with wcs passives, and `make crossings` crossed the
  passives with typical transistors alone. A sensitivity run (each device shifted by one sigma of the
  kit's threshold mismatch) put the release's spread at 31 mV (sigma) at ss with bcs passives, 125 °C:
  21 and 15 mV from the 0.25 and 0.5 um2 NMOS pair, 9 mV from the 0.3 um2 bias diode, whose threshold
  every copy takes in full, and 8 and 9 mV from the loads; 20 seeds spread from 1.037 to 1.145 V. Fix:
  the gy diode at a quarter of its copy's current density (0.6 by 8 um against a 0.3 by 16 um copy), the
  pair 1 by 4 um against 6 by 1.5 um (16 times the W/L on the gy side, for the temperature offset), the
  loads 0.5 by 4 um, the bias diode and unit copies 0.3 by 4 um, and the guard tap at 0.515 VDD. DC
  sweeps of the guard alone with VREF at a quarter of VDD, over tt, ss, ff, sf and fs with typ, bcs and
  wcs passives at -40, 27 and 125 °C, now release between 0.749 V (ff, wcs, 125 °C) and 1.039 V (ss, bcs,
  27 °C), against 0.711 to 1.091 V before, and 20 seeds at ss with bcs passives give 7.8 mV (sigma) at
  27 °C and 8.9 mV at 125 °C, highest seed 1.053 V (schematic).
- **Slower guard and a race on enable after the repair above.** The long pair slowed the guard: in a
  short block bench the 0.12 V/us fall at ss, -40 °C with VREF at a quarter of VDD cleared at 0.905 V
  against 0.924 V before. A 180 fF lead cap from VDD to the guard tap took that back, but on enable its
  charge ran down through the present tap and held the VREF-present test off: `make por` settled 430 ns
  after EN at ss, -40 °C with VREF at a quarter of VDD (324 ns with 75 fF), against 300 ns. With the old
  40 fF the settling held, but the start raced at ss with bcs passives, 125 °C: gy overshoots while pbias
  settles through the bias resistor's own RC (about 1 us), the tap came down first, and the clear was
  released at 110 ns, asserted again at 330 ns and released for good at 1.0 us. Fix: the 180 fF lead cap
  and 340 fF across the divider's bottom piece, which takes the present tap down with the switch.
  `make por` then settles within 82 ns of EN, clears the fast fall at ss, -40 °C at 0.923 V with VREF at
  a quarter of VDD, and releases on the 10 us ramp at 0.987 to 1.037 V with VREF present (1.001 to
  1.038 V at ss and fs before). The whole circuit falling at the 10 us ramp's slope with VREF at a
  quarter of VDD (`benches/review/power_floor.sp`, schematic core, from 1.08, 1.062 and 0.909 V) now
  clears at 0.926, 0.840 and 0.796 V at ss_cold, tt and ff_hot, with worst periods of +1.85, +2.51 and
  +1.75 %, so the fall at tt, missed at +3.65 % before, holds; with VREF present ss_cold clears at
  0.954 V with +1.31 %.

- **Slow start after a short EN low or soon after power-up.** The start-up row's cases of EN low again
  for 0.1 and 0.4 us and of EN raised 0.5 us after a 100 ns supply ramp from 0 V (`startup`, extracted
  core) gave no CLK edge within 1 us of EN after the ramp at ss_cold, -40 and 125 °C, 848 ns at tt, and
  472 ns after 0.1 us low at ss_cold, -40 °C, against 168 ns from rest. The clear's self-bias starts fast
  only from pbias near VSS, where the diode first carries several times Ib, and with ENI low only the
  6.5 Mohm bias resistor discharged pbias, while a supply ramp lifted it through xcbias. Fix: an NMOS
  holds pbias at VSS while ENI is low. The whole circuit then still took 532 ns after 0.1 us low at
  ss_cold, 125 °C and gave no edge within 1 us at ss with bcs passives, 125 °C: the clear was released,
  asserted again and released for good near 1 us, because the guard tap had not risen back to VDD while
  gy overshoots on every enable (a block bench of ENI held low for 30 ns to 0.4 us showed the same at
  ss, 125 °C). A PMOS now holds the guard tap at VDD while ENI is low. An NMOS holding gy at VSS as well
  was tried and dropped: at ff with wcs passives, 125 °C its leakage pulled gy low enough that a 100 us
  ramp with VREF at a quarter of VDD released the clear at 0.43 V instead of 0.75 V. With the two holds
  every start-up case comes within 86 to 168 ns of EN at every corner and both temperature ends and
  within 124 ns at ss with bcs passives, 125 °C (`signoff sim signoff/agrin_tick.toml startup`, extracted
  core). The clear alone still gave a release, a second clear and a final release 280 to 470 ns after
  ENI low for 0.1 and 0.2 us at ff, -40 C, because the present tap rose to 0.304 V, past VREF, while
  the guard tap's charge ran down through it; 490 fF across the divider's bottom piece in place of
  340 fF holds it below, and the clear alone then releases once within 27 to 94 ns after ENI low for
  30 ns to 0.4 us at ss, tt and ff at both temperature ends (`meas.block por_enable` with tlow and
  toff, commit be15d19). The pbias hold's leakage lifts the guard's release on that 100 us ramp at ff, 125 °C from 0.752 to 0.778 V with
  wcs passives and from 0.817 to 0.838 V with bcs passives. A 1 us supply ramp with EN tied high, which
  no row binds, was not run again.

## Whole circuit

- **READY before CLK on a fast supply ramp.** On a 10 us supply ramp with EN tied high at ss_cold, READY
  rose at about 0.5 V of supply before any CLK edge (`power_ramp`). The counter powers up near its end
  count, and the start-up block's no-current flag is not a valid logic level at that supply, so it never
  clears the counter. Fix: the power-on clear `por`, whose release needs a supply near 0.92 V, VREF
  present and a bias detector of its own. READY now follows 35 CLK edges at ss_cold and 65 at ff_hot.
- **No clock when VREF comes after the supply.** With EN tied high and VREF arriving 2 us after a 10 us
  supply ramp, the current came up (NOCUR low, PB at 0.557 V at ss_cold) and the clear was released, but
  CLK never started (`power_ramp` with VREF late at ss_cold and ff_hot, and with VREF at a quarter of
  VDD at ff_hot). The internal enable follows the supply, so the latch ran from the start of the ramp
  while VREF was still 0 V. Both ramps charged from the mirror outputs above the filtered VREF, to
  0.669 V at ss_cold and 1.160 V at ff_hot, so both comparators held SET and RST high. The
  reset-dominant latch then leaves state and stateb both low, which turns on both charge switches and
  neither reset switch, and this state holds itself after VREF arrives. Fix: the latch is enabled by
  ENI and PORB together, so it is held reset with both ramps empty until the power-on clear releases,
  and it starts from an enable edge in every order of arrival. The clear keeps its bias from ENI. CLK
  now starts only after the clear is released, also after an EN edge, and stops when VREF is lost.
  With VREF late READY followed 16 CLK edges at ss_cold (first edge at 12.41 us, READY at 13.57 us)
  and at ff_hot (12.28 us, 13.10 us). The ff_hot run with VREF at a quarter of VDD stopped once with "timestep too small"
  at 6.888 us, at a latch edge as comparator B tripped, and ran at the second try (see the
  comparator-edge stop below). With VREF lost at 2 us and back at 4 us at tt (`vref_return`), CLK stops,
  restarts 347 ns after the return, and READY follows 16 edges.
- **Disabled current at ff_hot.** With EN low the whole circuit draws 3.79 uA at ff_hot (`en_low`),
  mostly the off wide PMOS tails of the comparators and the latch, against 1 uA. Not fixed yet; listed.
  With the tail hold below, `make en-low` gave 3.92 uA at ff_hot and 0.041 uA at tt on the circuit of
  that time, against 1 uA at tt; on the circuit of commit be15d19 it gives 4.83 uA at ff_hot and
  0.047 uA at tt (schematic). Recorded, not fixed: the limit applies at tt alone.
- **Disabled operating point unsolved at ss_cold.** Two `en_low` runs at ss_cold (latch reset,
  comparator A output low) stopped in ngspice's transient operating point at every try, and the other
  ss_cold runs reached their start only through that fallback. The tail node of each mirror side sits
  between the long sink, whose gate is at VSS, and the cut switch, whose gate is ENI, so at -40 C only
  femtoamps of leakage set it. Without the bench's initial conditions the disabled circuit had no
  operating point with `rshunt=1e12`, and it had one with a 1 GOhm resistor on that node alone or with
  `rshunt=1e11`. Fix: a 0.3 um PMOS holds each tail at VDD while ENI is low, as X and the gain output
  already are (15 nA more at ff_hot, through the cut switch). A second cause lies in the bench. The first
  Newton pass from zero ends with NaN on every node at ss_cold, and with the `.ic` clamps on the latch
  and the comparator outputs the gmin and source stepping that follow fail as well, while gmin stepping
  alone converges. Fix: `en_low` sets `noopiter`, so its operating point starts at gmin stepping. All
  24 runs of `make en-low` (tt, ff_hot, ss_cold) now reach a DC operating point by gmin stepping and
  run at the first try.

- **Untrimmed frequency against the trim range.** The 16 mismatch seeds of the sign-off run spread code 28
  from 15.43 to 17.18 MHz at tt (about 2.7 % sigma), and a part 2 sigma from nominal at ss_cold or
  ff_hot could not be trimmed, with 8 and 7 codes left at the ends. `make mismatch` shifts every MOS
  device of the V-to-I converter, the string and the schematic core by one sigma of the kit's threshold
  and mobility mismatch and reads both charging currents and both comparator thresholds. At tt the
  comparators gave 2.02 %, the V-to-I converter 1.35 %, the mirror 0.63 % and the string 0.15 %, 2.51 % in
  all. With the comparator and V-to-I areas above, the table gives 0.94 % at tt (mirror 0.61 %,
  comparators 0.58 %, V-to-I 0.37 %, string 0.18 %), 1.05 % at ss_cold and 0.82 % at ff_hot, and the
  16 seeds of `osc` at tt span 15.97 to 16.42 MHz (0.84 % sigma, `signoff sim --schematic`). The mirror's
  reference device is now the largest single term (0.50 % at tt, 0.61 % at ss_cold, 0.38 % at ff_hot). Four seeds with
  MOS mismatch alone ran within 0.18 % of the table's sum over their drawn values. A fixed unit could
  not then reach process and three sigma with two codes to spare at both ends, because its step at the
  bottom of the string must stay within 1 % of R, which held the span from code 2 to 61 to 1.59. Fix:
  each coarse group of the string has its own unit, 0.95 % of R at the group's first tap, so the span
  is 1.72 with steps of 0.89 to 0.95 % (1.78 from code 0 to 63). Every unit is 0.8 um long, where its
  rppd heads give it the base's -112 ppm/K, so R has the same tilt at every code, and the tilt takes up
  the slower comparator's drift. In `signoff sim --schematic` the trim takes code 30 at tt, 9 at
  ss_cold and 52 at ff_hot (`trim`, 15.977, 15.931 and 16.014 MHz), the error after trim stays within
  -0.89 and +0.06 % (`range`, worst at ss_cold, -40 C, 1.08 V), and pushing within -0.15 and
  +1.04 %/V (`push`). `make mc-trim` trimmed its 16 seeds at codes 7 to 10 at ss_cold and 50 to 53 at
  ff_hot, at least 7 codes from either end, and the spread of the codes (0.96 codes sigma at both)
  leaves 5.3 and 8.8 codes to spare at three sigma.

## Benches and simulation

- **Start-up cases too costly for CI.** With EN low again at 0.4 us, after about five CLK periods, each
  of the start-up row's re-enable runs cost about 200 s of CPU on the extracted core, and the clean-clone
  CI at c257f93 took 51 min 18 s and 259.1 CPU-minutes, more than a 2-core machine finishes in 120
  minutes. Fix: EN falls 20 ns after the first edge of the start from rest, which runs first, and the
  other cases are skipped where the start from rest gives no edge; CI at 870429b took 31 min 11 s and
  168.0 CPU-minutes (`doc/ci_time.md`).
- **Both capacitors charging from the `.ic` state.** `make mc-trim EXTRACTED=1` stopped with "frequency
  does not fall with the code": seed 14 at ff_hot read 21.44 MHz at code 53 against 19.94 MHz at 28.
  The `.ic` set Q and both ramps but not the switch lines, whose cross-coupled pairs hold their own
  state, and the operating point left both capacitors charging. Both ramps reached VREF within a
  nanosecond of each other, CLK gave a 0.17 ns runt, and the first measured period was 30.35 ns. With
  two periods measured after one settling period the runt reached the figure. Fix: the `.ic` also sets
  CHGA and RSTB high and RSTA and CHGB low in `osc`, `mirror_headroom`, `core` and the model's loop
  deck. The same run then reads 63.0 ns for both periods, 15.87 MHz.
- **Compliance sweep's first point.** `make mirror-compliance` read a ratio error of 0.19 % at tt,
  -40 C, 1.08 V, all of it at the ramp's 0 V point, which is the sweep's operating point: swept from
  0.4 V down, the same point read 0.006 %. At the deck's reltol of 5e-5 the operating point left the ramp
  current 43 nA off. Fix: the bench runs at reltol 1e-5, and reads 0.005 % at ss_cold and 0.006 % at tt,
  -40 C.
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

- **Range and pushing off the trimmed code.** `range` and `push` took their code from the line through
  codes 0 and 63 without running its neighbours, and at ss_cold used code 4 (-1.29 % at -40 °C, 1.08 V)
  where the trim search takes code 3. Fix: `trim`, `range` and `push` share one search (codes 0 and 63 for
  two periods, then the line's code and its neighbours for three). `make trim-check` runs it against full
  four-period runs of the codes around it, and both took code 25 at tt (15.9888 MHz), 3 at ss_cold
  (16.077 MHz) and 53 at ff_hot (15.975 MHz), at 27 °C and 1.2 V.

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
- **A stop at a comparator edge remains.** With the dummies of `tcap` gone, one of 31 whole-circuit
  runs still stopped: `push` at ff_hot, 125 C, code 50, 1.32 V, at 154.9 ns, as comparator B tripped,
  with the 1 ns and the 0.7 ns ceilings (ngspice named VREF). It ran at the third try. The same deck
  ran to its end with trtol=1, with xmu=0.45, with Gear, with either capacitor of `tcap` written as an
  ideal capacitor, or with the first-cut latch, while without the compensation capacitor it stopped
  at 30.2 ns.
- **Current ringing on the ramp.** The trapezoidal method left an alternating current that never
  decayed in both cap_cmim on RAMP, whose 55 mOhm series resistance puts a mode far below any step:
  ±6.9 uA in the 2 pF and ±2.5 uA in the 9 fF of capacitor A between 125 and 150 ns of the stopped
  deck, set off at each RST edge through the compensation capacitor. Fed through a 22 kOhm rhigh,
  the compensation cut this to ±1.5 and ±0.11 uA, and the stopped deck ran. Yet with the re-centred
  string 5 of 30 distinct whole-circuit runs of `range` and `push` still stopped, the same share as
  without the resistor. Dropped.
- **Stops follow the compensation capacitor.** Those 30 decks were run again with the compensation
  changed and nothing else. They stopped in 5 of 30 with the 22 kOhm resistor, in 3 of 30 through
  210 kOhm with a CHG-gated pull-down (a slow rise at the tripping edge and a fast fall at release),
  in 2 of 30 with the plates swapped, and in 1 of the first 6, 7 and 9 with the direct capacitor,
  with 210 kOhm and with an ideal 9 fF. Without the capacitor none of the 30 stopped. Every stop
  comes as a comparator's second stage swings, after a step near the ceiling, and the retries shrink
  the step to 1e-21 s without once converging, which points to a Newton iterate that does not recover
  rather than to a step too long for the edge. With ngspice's debug output, the operating point
  shows NaN node voltages in its first Newton iterations before gmin stepping recovers. A repeat of
  the step gives no such output, because the warnings stop after ten. Not fixed. The schematic runs
  of `range`, `push`, `trim` and `osc` at the three corners repeated 5 of 50 distinct simulations
  (the trim search's code 56 at ff_hot, ff_hot at 125 C and 1.08 V, ss_cold at -40 C and 1.08 V, tt
  at 125 C and 1.08 V, and one mismatch sample of `osc`), and every one ran at its second or third
  try.
- **The comparator-edge stop again.** `en_low` at ff_hot with Q low and comparator B's output started
  at VDD stopped at 10.415 us, 415 ns after EN, as comparator B tripped (timestep 1.25e-21 s, ngspice
  named VREF), and ran at the second try. VREF is the first node of the deck that is not a source, and
  the same run's first Newton pass at the operating point left NaN on every node, so a device model
  returning NaN at a switching edge is the likelier trigger than the node named. The bench needs only
  the first edge after EN, which comes within 150 ns at every corner, so it now ends 300 ns after EN.
- **Repeats in the mismatch and crossing runs.** Of 16 `mc` seeds at ss_cold, four stopped at the first
  try (at 121 to 559 ns, timestep 1.25e-21 s, ngspice named VREF or EN) and ran at the second. At
  ff_hot three ran at the second try and one at the third. In `make crossings` the trimmed run at
  ss_cold (code 2, -40 C, 1.08 V) ran at the second try and the one at ff, 125 C, 1.08 V (code 50) at
  the third, and `mirror_headroom` at ss_cold, code 2, at the second. The same stop at a switching
  edge, so the comparator-edge stop is not yet removed.
- **Latch started between its states.** The frequency benches set only Q with `.ic`, so the operating
  point left the latch's own nodes at 0.52 V (state) and 0.55 V (stateb) at ss_cold, both ramps charged
  together, both comparators tripped at once and the first-cut latch never resolved. With Gear the
  crossing run at ss_cold, code 2 gave one CLK edge in 474 ns, and with the trapezoidal method it stopped
  at 220 ns (ngspice named VREF) and ran at the second try only because the integration noise broke the
  tie. Setting state and stateb by `.ic` as well made that deck run at its first try with either method
  (15.8850 and 15.8852 MHz), and so did the repeated ff_hot mismatch seed 1 and the crossing at ff,
  125 °C, 1.08 V. Seed 6 at ff_hot still stopped at 104.8 ns. It ran at the first try with Gear
  (18.9544 MHz against 18.9539 MHz from the repeated run) and with ideal resistors in place of the two
  rhigh of the VREF filter, which carry almost no current, so the remaining stops are laid to the kit's
  r3_cmc resistor model near zero current, which every kit resistor shares. The repeat stays as the
  fallback and CI counts it. Fix: the latch is now reset-dominant with both inputs active (see
  "Both comparator outputs active"), so it leaves such a start by itself.
- **Operating point unsolved with the power-on clear.** Once the power-on clear was wired in, the
  operating point of `osc` at ss_cold failed at code 0 and, with state and stateb clamped, at code 28
  (gmin and source stepping failed, then the transient operating point). With ideal PORB tied to VDD in
  place of the block it converged. Nodesets on the clear's output and its internal logic nodes solved
  code 0 but not code 28. Fix: the whole-circuit benches that start with EN high hold PORB released
  with `.ic` while the operating point is found and start at gmin stepping (`noopiter`), and state and
  stateb are left free. Codes 0, 7, 28 and 63 at ss_cold, code 0 at ff_hot and code 28 at tt then
  converged at once.
- **Start-up operating point at ss_cold.** The clean-clone CI run at commit c182baf lost `startup` at
  ss_cold, -40 °C in all five tries: the disabled circuit's operating point failed in gmin and source
  stepping after a first Newton pass from zero. Fix: `startup` starts at gmin stepping (`noopiter`), as
  `en_low` does. All five start-up points then found their operating point at once.

- **Whole-circuit runs longer than they measure.** A frequency run simulated 120 ns plus 5.5 periods
  of 1.3 times the nominal period at its code, 567 ns at code 28 and 667 ns at code 56, to measure 4
  periods. The first period after the `.ic` start already lies within 0.02 % of the settled one, so most
  of the run was margin, and the runs took 181 to 238 CPU-minutes of CI. Fix: `benches/osc.sp` stops
  its transient with `stop when` at the CLK edge that closes the last measured period, after one
  settling period, and `benches/startup.sp` at its first full-swing edge. The code-28 run at tt then
  ends at 342 ns and takes 57 s against 98 s, with 16.1098 MHz against 16.1107 MHz from the long
  run (local runs on the extracted core), and a range point at ss_cold, -40 °C, 1.08 V took 203 s
  with its trim search. ngspice names the first stop of such a run "Too many iterations without
  convergence" and the later ones "pause requested"; the run goes on from the stop. A counter of
  XSPICE gates in place of the repeated stops doubled the time points of the run.

- **Trim search too costly for CI.** The shared trim search ran codes 0 and 63 for two periods and the
  line's code and its neighbours for three, and every frequency run measured four periods after one
  and a half from its `.ic` state, so `.ci/run` took 122 to 137 CPU-minutes and left no room for the
  4 MHz range. Fix: the search runs code 28, then the code that the string's law gives from it and the
  neighbour on the side of its error, and moves on only while the neighbour is nearer 16 MHz without
  bracketing it. Each frequency run measures two periods between falling CLK edges after the first
  period from its `.ic` state, and stops at the last of them. `make trim-check` took the code of full
  four-period runs at tt, ss_cold and ff_hot on the schematic and on the extracted core, with three runs
  of the search, and four on the extracted core at ff_hot. One `osc` run at tt on the extracted core
  took 39 CPU-seconds against 78 (`signoff sim ... osc --corner tt --samples 0`), `trim` 118 against
  295, `range` 926 against 1436 for its six points, `push` 378 against 760, `model` 67 against 109 and
  `startup` 43 against 50.

- **Two-period runs keep some of their settling.** After the power-on clear's caps and the start-up hold
  (commit 653d0c9) the sign-off's `pushing` at ff_hot, 125 °C moved from -0.24 to -0.59 %/V (clean-clone
  CI runs at 053e935 and 653d0c9), because code 53 at 1.08 V read 16.0476 and then 16.0602 MHz. Run on
  for six periods at that point (`benches/osc.sp`, extracted core, `edges=7`), the periods after the
  first were 62.377, 62.252, 62.244, 62.244, 62.250 and 62.247 ns before the change and 62.287, 62.244,
  62.248, 62.252, 62.250 and 62.251 ns after it: the first measured period still carries up to 0.2 % of
  settling, which enters a pushing figure over 0.24 V at up to 0.8 %/V. The slow part is likely the
  comparators' filtered reference VREFC, whose RC of about 80 ns takes the kickback's average over
  several periods; this was not isolated. Measuring after two settling periods would cost about a quarter
  more CPU on every frequency run and take `.ci/run` above its 110 CPU-minutes. Not fixed; the worst
  pushing, +1.09 %/V at ss_cold, -40 °C, leaves 0.9 %/V to the limit.

- **Mismatch bench passed singular matrices.** Every operating point and every threshold sweep of
  `make mismatch` started from the deck's few nodesets and needed gmin stepping (1192 times in the run
  at tt), which warned of a singular matrix at the mirror's cascode gate four times on the way, and
  the bench passed those runs because the stepping completed. Fix: the bench first runs the nominal
  operating point and sets every node from it as a nodeset of the shifted runs, and any singular
  matrix now fails the run. The run at tt then needed no gmin stepping after the nominal point and gave
  the same table (0.939 % sigma, `python3 -m meas.mismatch --corner tt`, schematic core).

## Device wiring and top level of the core layout

- **Gate too close to the ring's implant.** The first wiring scheme of `layout/lib.tcl` left out the
  kit generator's lower gate bar (botc 0) so that the strips could leave downwards in Metal1. The
  generator then drew the ring's bottom side nearer the gate, and the kit's deck found pSD within
  0.30 um of the gate (pSD.i, pSD.j). Fix: both gate bars stay, the ring has no contacts on its top side
  only, the gate rises through it in Metal1, and the strips leave downwards through vias on Metal2
  (sources) and Metal3 (drains).
- **Metal2 under its minimum area.** The drains' Metal2 pads between via1 and via2 were 0.06 um²
  (M2.d, 0.144 um²). Fix: each is drawn up its strip to 0.146 um².
- **Rail taps.** The first taps of the block pads onto the 1.2 um supply rails had three vias 0.4 um
  apart (V3.b, 0.22 um space) and Metal4 pieces between them (M4.b, M4.d). Fix: two vias 0.6 um apart
  on a Metal4 pad as wide as the rail.

## Comparator layout

- **Metal1 under the minimum area on short devices.** The kit's KLayout deck found 23 Metal1 shapes
  under 0.09 um² (M1.d): the lower gate bar of every one-finger 0.13 um device (0.08 um²) and both
  strips of every 0.3 um wide device, which the gate bars hold to 0.22 um in height. Fix: the bar is
  drawn out to 0.28 um inside the ring, and each strip of a 0.3 um device grows sideways to 0.415 um
  under its via, 0.18 um from the ring and from the other strip.
- **Shield tie too close to a widened strip.** The Metal1 run that ties the VSS shield line to the
  outer NMOS rings was 0.2 um wide on a 0.16 um ring side and left 0.16 um to the widened drain strip
  (M1.b). Fix: the run is as wide as the ring side.

## Ramp capacitor layout

- **Dump resistor not seen.** The first EXTBlock added to Magic's GDS covered only the GatPoly that
  touches the resistor body, but Magic writes the rppd body on PolyRes (128/0) alone and GatPoly only at
  the two heads, so the body stayed bare and LVS found no rppd. Fix: EXTBlock is drawn over the body and
  the heads together, grown by 0.18 um, as the kit's own cell has it.
- **Small Metal1 and via pads.** The lower gate bar of a single-finger device at l = 0.13 um is 0.03 um²,
  under Metal1's minimum area (M1.d, 0.09 um²), and the inner Metal3 and Metal4 pads of a via stack are
  0.06 um², under 0.144 um² (Mn.d). Fix: in the ramp cell the bar is drawn out under the strips, and the
  inner pads of every stack are 0.4 um square (0.39 um now that `lay::stack` in `layout/lib.tcl` draws
  them for every block).
- **Two wide lines side by side passed.** A wide-spacing check written as in the kit's deck (the metal
  against its own wide parts, shielded) saw no space between two lines that are both wide, such as two
  12 um plates 0.5 um apart on Metal1, because each wide part's edges lie on the metal's and shield the
  space. Fix: the project's rule script runs that check unshielded.

## Mirror layout

- **Via4 on the MIM bottom plates.** The first cut reached each compensation capacitor's bottom plate
  through a Via4 in the plate's margin outside the MIM, and Magic's rules refuse any Via4 that touches a
  bottom plate (MIM.i). Fix: each plate has a Metal5 tab below its lower edge that holds the Via4.
- **Metal1 area of the short switches.** A single finger of l=0.13 um from the kit generator has a bottom
  gate bar of 0.51 x 0.16 um, and a strip of w=0.3 um holds 0.26 x 0.16 um of Metal1 even with its via
  pad, both under the 0.09 um² of M1.d. Leaving out the bottom bar (botc 0) brought the gate within
  0.3 um of the ring (pSD.i), so the bars stay. Fix: the bottom bar is drawn out to 0.18 um from the ring
  sides, the drain pad of a 0.3 um strip is drawn out towards the left ring side, and the source strip,
  which is the body, is joined to the right ring side in Metal1.
- **N-well gaps between switches.** PMOS switch rings placed 1 um apart left 0.08 um between their
  n-wells, under the 0.62 um of NW.b. Fix: the rings are 0.8 um apart, so the wells of one net merge, and
  the X pull-ups keep more than 0.62 um of well space to the main row.
- **End dummies on the shared gate bar were kept by LVS.** In the first cut of the replica-biased
  mirror the dummy fingers at the ends of the main row and of each gain device were under the
  generator's joined gate bars (conn_gates 1), so their drain and source were on one net (VDD, or the
  side's X) but their gate was on PB or VBG. `signoff extract` of the mirror alone counted 26 PMOS
  devices against 22 in the schematic, one extra for the main row and one for each well. Fix: these two
  devices are generated with separate gate pads, a Metal1 bar joins the inner fingers' pads, and each
  dummy's pad is joined to its outer strip, so that every terminal of a dummy is on one net.
- **Total width drawn per finger.** The bias diode and sink (16 um in two fingers) and the bias device
  (8 um in two fingers) were first given their total width as the width of each finger, and the same
  match found 16 um fingers. Fix: the device procedure of `layout/lib.tcl` that wires each strip takes
  the width of one finger, as the kit generator does.

## Drawn core

- **Frequency low on the extracted core.** With the core drawn and extracted (capacitance only), code
  28 ran at 15.71 MHz at tt against 16.11 MHz on the schematic without wire estimates, and the trim
  search took codes 26, 5 and 53 at tt, ss_cold and ff_hot (`signoff sim signoff/agrin_tick.toml trim`),
  which left ss_cold five codes from the end of the range. Each ramp carries about 14 fF of wiring, and
  the mirror's and comparators' inner nodes more. Fix: R0 shortened by 3.4 % in `ip/gen_rstring.py`
  (both its rppd segments and its rhigh piece, so its temperature coefficient is kept), about 0.717·Rn.
  The same search then took codes 29, 8 and 56 (15.976, 16.037 and 15.955 MHz), and code 28 runs at
  16.11 MHz at tt. The string-base fault was written again for the new lengths.
- **Repeats after "timestep too small" with the extracted core.** The first clean-clone CI run with the
  extracted core (commit e09e1a2) repeated 41 of its 175 whole-circuit run folders, against 3 of 172 on
  the schematic: 12 of the 16 mismatch samples of `osc` at tt, most `range` and `push` points, and
  five start-up points. Each stop left the step at 1.25e-21 s with ngspice naming one of the bench's
  first nodes (VREF, EN), which points to a NaN in the solution rather than to one slow node. On one stopped deck (tt,
  sample 4) the run went through with the schematic core, with the extracted core's coupling
  capacitors left out, and with only its capacitors to the rails or only its floating ones. It stopped
  again with either half of the floating ones, with the end dummies left out, with ideal resistors in
  place of the VREF filter's rhigh or of the op-amp's zero resistor, and with `itl4`, `xmu` or `gmin`
  changed. The stop moves with every small change of the netlist, and no single element was found as
  its cause. Each of the 40 stopped decks (the 41st lay in a planted fault's copy, which was gone) ran
  at the first try with Gear at the same 1 ns step ceiling. Fix:
  every whole-circuit run starts with Gear (`meas/deck.py`), and the trapezoidal rule is kept for the
  last two tries.
- **Two stops left with Gear.** With Gear first, the clean-clone CI run at commit 33fe909 still repeated
  2 of its 175 run folders (`osc` at tt, sample 15, and `range` at tt, 27 °C, 1.32 V), each stopped
  with Gear at the 1 ns ceiling and ran at 0.7 ns. Both ran at the first try with reltol 5e-5 in place of
  1e-4, and so did one of them with the end dummies left out. Fix: every simulation uses reltol 5e-5.
  The clean-clone CI run at commit 1cafc74 repeated none of its 175 run folders, and took 181.3
  CPU-minutes against 147.5.

## Model

- **Latch flipped early.** With the comparators' lagged outputs fed straight into the latch, whose
  bistable state has a soft threshold, the state began to move at about 0.4 of the comparator's swing,
  and the model at its tt defaults ran at 16.34 MHz against 16.10 MHz from its own equations. Fix: each
  comparator output is sharpened by a narrow tanh before the latch (0.1 % fast).
- **Model off at the trim codes.** The fit took the comparator delay from one loop run at the code-28
  current, as a fixed time. The real delay falls as the ramp steepens, so the model was 1.28 % slow at
  code 8 at ss_cold (19 % more current) and 1.32 % fast at code 56 at ff_hot (18 % less), the codes the
  trim takes there, while the locked row at code 28 held. Fix: the loop runs at 0.8, 1.0 and 1.2 times
  the current, and a line of the ramp and comparator time against 1/I gives an effective threshold and a
  fixed delay. The model is then within -0.07 and +0.12 % at those codes. At ff_hot the line's fixed
  delay came out at -0.18 ns, so it is held at 50 ps and the threshold keeps the middle run's time.
- **Model fast at the default reltol.** At ngspice's default reltol the model's half period came out
  about 30 ps short of its equations (0.1 %). Fix: `benches/model/model.sp` runs at reltol 1e-5, where
  the model is within 0.003 % of its equations.

## Control logic

- **Runt CLK pulse at an EN fall.** The internal enable fell at once when EN fell with CLK low, and
  waited for the CLK fall only when CLK was high. The logic bench around the model let EN fall at
  eight phases of CLK, and at 6.70 µs EN fell about 1.5 ns before a CLK rise: the comparator had
  already set the latch, and the enable reset it 0.7 ns into the rise, a runt pulse on CLK. Fix: the
  hold flop follows EN at each CLK fall, and the internal enable is EN or hold, so a falling EN takes
  effect at the next CLK fall whatever the CLK level, half a period before the next rise.
- **No-current clear not reached by VREF loss.** In the transistors at tt (extracted core, 3.5 µs run
  with VREF lost at 2 µs) the power-on clear's VREF-present comparison asserts the clear 206 ns after
  the loss and READY falls with it, while the no-current flag rises only 528 ns after the loss and then
  toggles every 25 to 55 ns as the start-up kick repeats. So VREF lost does not reach the no-current
  clear of the counter on its own there. The logic bench therefore runs a second case in which the
  model's VREF-present threshold is 1 % of the supply and VREF falls to 50 mV, a sixth of the current,
  where the no-current flag alone must clear READY.

## Logic flow

- **Open output on a clock-tree load.** The first conversion of the routed netlist to SPICE stopped at
  `clkload0`, an inverter that the clock-tree builder adds as a dummy load with its output left open,
  because `flow/spice_netlist.py` took every unconnected pin as an error. Fix: it reads each cell's
  outputs from the kit's Verilog models and gives an open output a node of its own. An open input still
  fails.
- **Clock-tree crash without port buffers.** With the RTL of that time, in which ENI was EN or (CLK and
  hold), `DONT_BUFFER_PORTS = 1` stopped the clock-tree step with signal 11 in
  `TritonCTS::initOneClockTree`, and the outputs kept their buffers. Once ENI became EN or hold, with
  the hold flop clocked at the CLK fall, CLK no longer reached an output and the flow ran without port
  buffers, with no violation and the same slack. The cause inside the tool was not looked into.
- **Reset testbench rejected.** Icarus did not compile an unpacked array parameter of output names
  ("sorry: unpacked array parameters are not supported yet"). Fix: a function returns each name.
