# agrin-tick

agrin-tick is a 16 MHz trimmed RC relaxation oscillator IP for IHP SG13G2, built from sg13_lv devices.
It is the free-running clock of an optical transceiver's management controller and loss-of-signal
timers, and the fallback clock when the reference crystal is absent. After one trim at 27 °C it must stay
within ±3 % of 16 MHz from 1.08 to 1.32 V and from -40 to 125 °C at every process corner.

A current I = VREF/R, set by a V-to-I converter across a trimmed resistor string, is mirrored into two
2 pF capacitors in turn. When a ramp crosses VREF its comparator flips the latch, which steers the
current to the other capacitor and resets the first, so each half period is R·C plus the comparator and
latch delays. VREF cancels to first order. The mirror is a symmetric regulated cascode: every side,
the reference included, has its own common-gate gain device, biased one replica VSG below VDD, that
holds the mirror device's VSD near 1.6 VDS(sat), so the charging current holds while the ramp climbs and
the supply sags.

```
 VREF ─[RC]─┬──────────────[RC]──────────┬───────────────┐
            │ +                          │ -             │ -
      ┌─────┴─────┐  FG   ┌─────────┐ ┌──┴─────┐      ┌──┴─────┐
      │ vtoi_amp  ├──────►│ startup │ │ comp A │      │ comp B │
      │ +follower │◄──────┤         │ └──▲──┬──┘      └──▲──┬──┘
      └──┬─────▲──┘  PB   └────┬────┘    │  │SET         │  │RST
   FORCE │     │ SENSE         │NOCUR    │RAMPA     RAMPB│  │
      ┌──▼─────┴──┐  IIN  ┌────┴──────────┴──────────────┴┐ │  ┌─────────┐
      │ rstring   ├──────►│ mirror, steering, tcap A and B │◄┴──┤ srlatch ├─► outbuf ─► CLK
      │ 64 codes  │       │ (symmetric regulated cascode)  │    │ +drivers│
      └─────▲─────┘       └────────────────────────────────┘    └────▲────┘
            │ C[7:0] F[7:0]                                          │ ENI
      ┌─────┴───────────────────────────────────────────────────────┴───┐
 EN ─►│ osc_ctrl: string decoders, enable, synchroniser, READY counter  ├─► READY
 T ──►└──────────────────────────────────────────────────────────────────┘
```

## Results

The core (mirror, steering and reset switches, both capacitors and both comparators) is drawn and every
locked row of `signoff/agrin_tick.toml` simulates its extracted netlist (capacitance only), with the
rest of the IP as schematic (sg13_lv transistors, the kit's resistors and capacitors, junction areas
and estimated wire loads, and the routed netlist of the logic as kit cells). The column "now" comes from
`.ci/run` on a clean clone at commit 870429b, which ended SIGNOFF PASS on `signoff/core.toml` and
SIGNOFF OPEN on `signoff/agrin_tick.toml`, open only on the rows of the 4 MHz range, which is not built
yet. Its `signoff run signoff/agrin_tick.toml` covers the three corners (tt: 1.2 V, 27 °C; ss_cold: ss
with res and cap wcs, 1.08 V, -40 °C; ff_hot: ff with res and cap bcs, 1.32 V, 125 °C), the points each
row names, and 16 fixed mismatch seeds at tt. The column "before" is the clean-clone run at commit
120ade6, before the repairs of the mirror, the string, the comparator and the power-on clear and before
the core was redrawn.

| row | limit | before (120ade6) | now (870429b) | status |
|---|---|---|---|---|
| function_typ: frequency at code 28, tt | 15.2 to 16.8 MHz | 16.11 MHz | 16.46 MHz | met |
| function: frequency at code 28, each corner | 12 to 21 MHz | 13.31 to 19.81 MHz | 13.66 (ss_cold) to 20.05 MHz (ff_hot) | met |
| freq_trim: after the trim search, tt | 15.92 to 16.08 MHz | 15.974 MHz at code 29 | 16.034 MHz at code 31 (+0.21 %) | met |
| freq_range: after the 27 °C trim, -40/27/125 °C, 1.08/1.32 V | ±3 % | -0.49 to +0.38 % | -0.53 to +0.38 % | met |
| freq_range_1pct (stretch) | ±1 % | -0.49 to +0.38 % | -0.53 to +0.38 % | met |
| pushing at -40 and 125 °C | ±2 %/V | +0.01 to +1.61 %/V | -0.58 to +1.07 %/V | met |
| duty | 45 to 55 % | 49.64 to 49.77 % | 49.62 to 49.76 % | met |
| duty_mismatch, 16 seeds | 45 to 55 % | 47.86 to 50.87 % | 49.16 to 50.32 % | met |
| startup: first full-swing edge after EN, the latest of the start from rest, EN low again for 0.1 and 0.4 µs, and EN 0.5 µs after a 100 ns supply ramp | at most 1000 ns | 167 to 278 ns (from rest alone) | 86 to 168 ns | met |
| pm_vtoi, the whole core as the load | at least 55° | 82.0 to 91.1° | 72.5 to 85.2° | met |
| pm_rcasc, worst of output A, the reference side and PB | at least 55° | 77.3 to 83.6° (PB not opened) | 70.0 to 78.6° | met |
| vsd_ratio, smallest VSD/VDS(sat) of the mirror devices, -40 and 125 °C (project row) | at least 1.3 | | 1.573 to 1.587 | met |
| vsd_ratio_max, largest VSD/VDS(sat) (project row) | at most 2.5 | | 1.683 to 1.749 | met |
| por_enable, por_enable_once: the power-on clear alone, released once within 300 ns of an EN step, -40 and 125 °C (project rows) | at most 300 ns, one release | | 32.6 to 78.9 ns, one | met |
| por_enable_crossed: the same at ss with res and cap bcs, 125 °C, 1.08 V, nominal and 16 seeds (project rows) | at most 300 ns, one release | | 94.5 ns; 88.1 to 99.1 ns | met |
| startup_crossed: the start-up row's cases at that crossing (project row) | at most 1000 ns | | 124.5 ns | met |
| idd at tt | at most 400 µA | 198.7 µA | 226.4 µA | met |
| model: Verilog-A model against the whole circuit at code 28, each corner | ±1 % | -0.030 to -0.016 % | -0.089 to -0.019 % | met |
| logic_bench: misses of the logic bench around the model | 0 | 0 in 112 checks | 0 | met |
| logic_reset: unknown outputs after reset, RTL and routed netlist | 0 | 0 | 0 | met |
| slack_setup, slack_hold: routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | 22.13 ns, 0.125 ns | 22.13 ns, 0.125 ns | met |
| route_clean: detailed route violations | 0 | 0 | 0 | met |
| jitter (stretch), estimate from .noise | at most 20 ps rms | 48.4 to 51.4 ps | 38.8 to 43.3 ps | missed |
| core_duty, drawn core with its latch (`signoff/core.toml`) | 45 to 55 % | 49.65 to 49.82 % | 49.67 to 49.83 % | met |
| DRC, LVS of the drawn core (`signoff/core.toml`) | none, match | no violation, 77 devices and 12 ports match | no violation, 95 devices and 12 ports match | met |
| own rules LU.b and wide-metal spacing (`make rules`) | none | no violation | no violation | met |
| faults string_base, startup_sense, logic_clear (`agrin_tick.toml`) | each fails its row | all three caught | 15.02 MHz, no first edge at three start-up points, 4 misses: all three caught | caught |
| fault mirror_via (`core.toml`) | fails lvs | caught | caught | caught |
| the 4 MHz range (rows ending in `_4m`, `range_switch`) | | | not built yet | open |

`trim`, `range` and `push` run one trim search, which takes codes 31, 10 and 53 at tt, ss_cold and
ff_hot on the extracted core. The store of shared frequency runs (`build/shared_runs`) shared no run in
the CI runs at c257f93 and 870429b: signoff opens each point's header with a comment that names the
point, and each bench's netlist with one that names the bench, so the deck texts differ, and every point
runs its own 27 °C search. `make trim-check EXTRACTED=1` shows that
it picks the code of a search of full runs at each corner, and `make mc-trim EXTRACTED=1` that every one
of 16 seeds at ss_cold and at ff_hot trims with at least 7 codes to spare. In the run at 870429b none of
the 240 whole-circuit run folders held a repeat after "timestep too small" (the count is printed at the
end of the sign-off), and `.ci/run` took 31 min 11 s and 168.0 CPU-minutes on 8 cores
(`doc/ci_time.md`). The
pushing figure at ff_hot, 125 °C moved from -0.24 to -0.59 %/V between the runs at 053e935 and 653d0c9
through the settling that a two-period run keeps (`doc/failures.md`). Pushing is positive at -40 °C and
negative at 125 °C at tt and ff_hot: the comparator and latch delays fall as the supply rises, and the 9
fF compensation in `tcap` takes most of that back. The jitter estimate is dominated by the charging
current's noise and the comparator's input noise. The error budget (`doc/budget.md`) and the datasheet
(`doc/datasheet.md`) were generated at commit 736ead0 with local changes, from the sign-off run of the CI
at 120ade6, and have not been regenerated for the repaired circuit (`datasheet_regenerated` in
`signoff/pending`). The figures of the design-review benches are in `doc/design_review.rst`, those of the
power-on clear there and in `doc/failures.md`.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V and ground |
| EN | input | high to run. Low gives zero current, CLK low and READY low. A falling EN takes effect at the next CLK fall |
| VREF | input | 0.3 V reference, filtered on the IP. The testbenches drive it from 10 kΩ |
| T5 to T0 | input | trim code, static |
| CLK | output | full-swing clock into 50 fF and one kit cell input. It starts once the power-on clear releases (supply above about 0.98 to 0.99 V on a slow ramp, with VREF present) and stops while the clear is asserted. The first CLK periods after EN can be shorter than the settled period |
| READY | output | rises on the 16th CLK cycle after EN. Cleared while EN is low, while no current flows, and while the power-on clear is asserted |

## Blocks

Each block is a hand-written SPICE subcircuit in `ip/`, with the reason for each size beside its device.
`ip/rstring.spice` is written by `ip/gen_rstring.py`, and `build/rtl/osc_ctrl.spice` by
`flow/spice_netlist.py` from the routed netlist of `rtl/osc_ctrl.sv` (see Logic). `design/size.py` prints each device's inversion level,
gm/ID and VDS(sat) from the all-region inversion-level model, for the devices listed in
`design/devices/`.

| block | file | circuit |
|---|---|---|
| V-to-I | `ip/vtoi_amp.spice` | two-stage Miller op-amp, PMOS inputs in their own well, NMOS follower in weak inversion |
| string | `ip/rstring.spice` | rppd with an rhigh share, Kelvin sensed; R0 9.84 kΩ at typical, and one trim unit for each group of 8 codes at 0.95 % of R at the group's first tap (steps of 0.89 to 0.95 %, R(63)/R0 1.78); every piece at -112 ppm/K |
| start-up | `ip/startup.spice` | kicks the follower gate once after EN, and again only while REFOK reports VREF present; raises the no-current flag while no current flows; after the first kick, while no current flows and REFOK is low, holds PB at VDD so that no copy of PB draws current |
| mirror | `ip/mirror.spice`, `ip/mirror_side.spice`, `ip/mirror_bias.spice` | symmetric regulated cascode, reference and two outputs, each with a common-gate gain device folded onto the cascode gate; a replica at 2.7 times the mirror device's current density sets the gain devices' gate (VBG) |
| capacitor | `ip/tcap.spice` | 2 pF cap_cmim, NMOS steering pair into the ramp or a dump node, reset switch, 9 fF supply compensation from the reset line |
| comparator | `ip/comp.spice` | continuous-time two-stage comparator, PMOS inputs in their own well |
| latch | `ip/srlatch.spice` | reset-dominant latch, held reset while disabled or while the power-on clear is asserted, reset winning when both comparator outputs are active, one make-before-break driver pair a capacitor |
| buffer | `ip/outbuf.spice` | two inverters |
| power-on clear | `ip/por.spice` | rhigh divider against VREF (supply good) and VREF against a lower tap (VREF present, also sent to the start-up block as REFOK), a supply guard that compares a PMOS VSG with a tap at 0.515 VDD and does not read VREF, and a self-biased detector that only asserts the clear; the release needs both comparators and the guard. While ENI is low the bias is held at VSS and the guard tap at VDD, so that every enable starts from rest. A clamp holds READY low |
| control | `rtl/osc_ctrl.sv` | string decoders, the enable that waits for the CLK fall, two-flop synchroniser, READY counter |
| levels | `ip/core.spice`, `ip/agrin_tick.spice` | the core (drawn, see Layout) and the whole IP |

## Layout

The core (mirror, steering and reset switches, both capacitors, both comparators) is drawn in Magic by
`layout/core.tcl`, which places one cell for each block. Each cell is drawn by its own script with the
kit's device generators and the procedures of `layout/lib.tcl`, and every coordinate is written in the
script as a number. Every MOS device has its own guard ring. Its strips leave on Metal2 and Metal3 to
tracks in the channels between the rows, and its gate rises on Metal1. The mirror joins a net's tracks in
different channels with Metal4 risers, and the cells are joined on Metal3 and Metal4 in the channels
between them.

| cell | script | placement |
|---|---|---|
| mirror | `layout/mirror.tcl` | from the bottom: one n-well a side on its X node (A, reference, B), each holding the cascode and the common-gate gain device, whose four fingers have a dummy finger at each end; the main devices in one active area of 14 fingers, D A B R R B A D, with the bias device and the small PMOS devices beside it; the NMOS fold, sink and cut devices of each side and the bias diode and sink; the three compensation capacitors and the VBG bypass on top |
| tcap | `layout/tcap.tcl` | the 2 pF capacitor over the switches and the dump resistor, whose VSS bottom plate screens them from the ramp; the 9 fF compensation beside it |
| comp | `layout/comp.tcl` | input pair A B B A of 8/0.5 µm units in one n-well on the tail, with a dummy at both ends; load pair and gain device, 4/1 µm in two fingers, side by side; a VSS line between the pair and the second stage |

A dummy finger has its gate, drain and source on one net, so LVS drops it, and every matched finger of
the mirror has the same drain area. Side B's well is drawn mirrored, so that OUTA and OUTB leave the
mirror at mirror-image places. The mirror sits above the two capacitors with its axis of symmetry on the
axis of their IOUT pins, so that OUTA and OUTB reach them along mirror-image paths. The capacitors sit
side by side in one orientation, each with its comparator below it and its ramp dropping straight into
the comparator's input. The switch lines of capacitor B run down the channel between the capacitors, away
from both ramps. The supply rails run on Metal3 at both sides, and the ports are on Metal4 at the left
and bottom edges.

Magic writes no EXTBlock layer over an rppd body, so `layout/extblock.py` adds it to the GDS that signoff
reads. `layout/rules.py` measures LU.b and the wide-metal spacing rules on the GDS, with the values read
from the kit's rule deck. `doc/layout.png` is drawn from the GDS by `layout/plot.py` (`make layout-plot`),
with the cells, ports, ramps and mirror outputs labelled.

The drawn core covers 16 328 µm² and carries 654 fF of extracted wiring capacitance (signoff's
`core.area_um2` and `core.wiring_fF` in `signoff run signoff/core.toml` at commit 61f9e76). In
`signoff extract` of the same layout the ramps carry 15.28 and 15.36 fF of wiring, of which 10.51 fF on
each is to VSS.

![layout of the core](doc/layout.png)

## Model

`model/agrin_tick.va` describes the timing loop by its equations as the module `agrin_tick_model`,
compiled by OpenVAF (`make build/model/agrin_tick.osdi`). It is written in continuous time only, with
`ddt` and smooth functions, because OpenVAF gives wrong results for event functions. Each ramp obeys
C·dv/dt = k·(VREF + vos)/R while it charges and is held at its start level by a reset conductance
otherwise. Each comparator is a tanh of its ramp against VREF plus its offset, followed by a first-order
lag whose half-swing delay is the comparator delay. The latch is a reset-dominant bistable state,
τ·dq/dt = f(q, s, r) − q, whose half-swing delay is the latch delay, and ramp B charges while q is high.
A half period is therefore C·(VREF + comp_offset − start_level)/(k·I) + comp_delay + latch_delay, with
I = (VREF + vtoi_offset)/R.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| eni | input | internal enable. Below vdd/2 there is no current, both ramps are held, the latch is reset and clk is low |
| vref | input | 0.3 V reference. The charging current follows it |
| clk | output | the clock, from vss to vdd with edges of clk_edge (10 to 90 %) |
| nocur | output | high while the current is below nocur_fraction of its nominal value (eni low or VREF lost), after nocur_delay |
| porb | output | power-on clear, high (released) once vdd is above por_rise, until it falls por_hysteresis lower, with vref above vref_present·vdd. Low while eni is low, and the latch is held reset while it is low |

The defaults of the timing parameters are the fit at tt. The oscillator has no stable operating point,
so a testbench should start it from eni low.

| parameter | default | meaning | block run |
|---|---|---|---|
| r | 13.87 kΩ | R at the trim code | `vtoi`: the string at codes 0, 28 and 63 with 20 µA each |
| vtoi_offset | −0.68 mV | I·R − VREF at code 28 | `vtoi`: the V-to-I converter at code 28, the core as its load, ramps in reset |
| k | 1.0 | mirror ratio, time-weighted from 0 V to the threshold | `ramp`: DC sweep of ramp A with the core's ramps brought out as ports |
| comp_offset | +14.23 mV | effective threshold of the comparator less VREF: the DC threshold (−5.73 mV, from `ramp`) plus the overdrive that its delay needs at the ramp's slope | `loop` at 0.8, 1.0 and 1.2 times the `vtoi` current |
| comp_delay | 0.218 ns | the part of the comparator delay that does not depend on the slope | `loop` at the three currents: the ramp and comparator time against 1/I |
| latch_delay | 0.21 ns | comparator output to the release of the other ramp (its reset line at vdd/2) | `loop` |
| start_level | 1.95 mV | ramp at its release, on a line fitted to the middle half of the ramp | `loop` |
| c | 2.115 pF | ramp-node capacitance, k·I times the ramp time over the swing | `loop` |
| nocur_fraction, nocur_delay | 0.5, 30 ns | no-current flag | |
| por_rise, por_hysteresis, vref_present, por_delay | 0.92 V, 40 mV, 0.15, 50 ns | power-on clear, within the ranges of the transistor block | |
| vref_nominal, clk_edge, reset_conductance, comp_width | 0.3 V, 0.1 ns, 2 mS, 0.5 mV | reference of the flag, edges and switches | |

`model/fit.py` is the `model` bench. It runs the three block decks of `benches/model/` at the corner on
the cells under sign-off, the drawn core as extracted, and takes every parameter from them. The `loop`
deck runs at three currents, because the comparator's delay falls as the ramp steepens: 2.18 ns at the
code-28 current at tt, as if its threshold sat about 20 mV above the DC one. A line of the ramp and
comparator time against 1/I gives the effective threshold and the fixed delay, so the model follows the
current at other codes. Taken from one current, the model was 1.28 % slow at code 8 at ss_cold and
1.32 % fast at code 56 at ff_hot (the trim codes there), and with the three currents it is within
−0.07 and +0.12 % of the whole circuit at those codes. It then runs the model alone at code 28
(`benches/model/model.sp`, at reltol 1e-5) and the whole circuit at code 28 (`meas.whole`), and prints
model_mhz, xtor_mhz and err_pct. R at other codes is interpolated through the string's three runs. The
model has no temperature or supply terms, so a sweep fits at each point. The use from Python
(`fit.fit`, `fit.frequency` and `Parameters`) is in the module's docstring.

| corner | model_mhz | xtor_mhz (extracted core) | err_pct |
|---|---|---|---|
| tt | 16.107 | 16.110 | −0.016 % |
| ss_cold | 13.302 | 13.305 | −0.023 % |
| ff_hot | 19.804 | 19.809 | −0.030 % |

These come from `signoff sim signoff/agrin_tick.toml model --corner tt,ss_cold,ff_hot` with the
three-current fit of commit 4e16061 (extracted core), and the clean-clone CI runs at 120ade6 and f2d4a17
gave the same figures. The bench takes about 83 CPU-seconds a corner, most of it the whole-circuit run.
At code 8 at ss_cold the model gives 15.943 MHz against 15.953 MHz, and at code 56 at ff_hot 15.950 MHz
against 15.931 MHz (`python3 -m model.fit --parameters` and `fit.frequency`, against `python3 -m
meas.whole osc --code N --extracted`, both on the extracted core with the fit of commit 4e16061). With the string-base fault applied to a clean clone of commit ca258ad,
`python3 -m model.fit --corner tt --extracted` gives 15.0138 MHz from the model and 15.0158 MHz from the
transistors (−0.013 %), because R at code 28 rises from 13.87 to 14.90 kΩ in the `vtoi` run, so the
model's figure moves with the fault.

## Logic

`rtl/osc_ctrl.sv` is placed and routed by the kit's stock OpenROAD-flow-scripts, called by
`flow/run.py` with `flow/config.mk` and `flow/constraint.sdc`. The die is fixed at 160 µm by 160 µm
with a core of 100 µm by 100 µm, because a die sized by utilisation leaves the power grid no room. The
flow reads the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty and repairs timing at
both, with a hold margin of 0.1 ns. `flow/run.py` then times the routed design with its extracted parasitics at each
corner in a session of its own, with a derate of 0.95 early and 1.05 late, and prints the worst slack
of the two corners and the violation count of the detailed router's report.

The SDC clocks CLK at 40 ns, faster than the fastest untrimmed clock (21 MHz). The trim code is static
and EN, the no-current flag and the power-on clear are asynchronous to CLK, so paths from them are
false paths. ENI and ENIB are levels to the analog blocks that no register captures, and READY has 16 ns
of output delay. The ports get no buffers, because they face the IP's own blocks and every cell of the
routed netlist is simulated as transistors in each whole-circuit run (see `doc/ci_time.md`). `make rtl` runs the flow into `build/flow` and writes the routed netlist as the
subcircuit `osc_ctrl` in `build/rtl/osc_ctrl.spice`. Cells whose kit SPICE subcircuit has only supply
pins (fill and decap) are left out of it, and antenna diodes are kept.

| figure (bench `flow`, `signoff sim signoff/agrin_tick.toml flow` at commit 82668a2) | slow | fast |
|---|---|---|
| setup slack | 22.13 ns | 23.16 ns |
| hold slack | 0.29 ns | 0.12 ns |
| detailed route violations | 0 | |
| cells | 51 and 2497 fill | |

The flow took 65 s of wall time and about 77 s of CPU time.

The bench `logic` (`meas/logic.py`) runs the RTL in Icarus through ngspice's d_cosim against the
oscillator model (`benches/logic.sp`, the model at its tt defaults). Over 27 µs it ramps the supply
from 0 V with EN tied high, takes EN low and high, lets EN fall at eight phases of CLK 8 ns apart,
loses VREF for 2 µs with the supply good, and dips the supply to 0.7 V. The waveforms are then
checked: READY low under every clear (EN low, the no-current flag or the power-on clear, within 3 ns),
low while the supply is below 0.85 V (within 300 ns) and while VREF is lost (within 1 µs), READY rising
at the 16th rising CLK edge after each release, ENI falling at the first CLK fall after EN falls, no CLK
high pulse shorter than 80 % of the typical one, no CLK edge while ENI is low, and a first CLK edge
within 1 µs of each EN rise. In the model, as in the transistors, a lost VREF also trips the
VREF-present comparison of the power-on clear, so the bench runs a second case in which that threshold
is 1 % of the supply and VREF falls to 50 mV, where the no-current flag alone must clear READY. Each
miss is printed and counted in `failures`. The bench found a runt CLK pulse where EN fell just before a
CLK rise, which the enable at the CLK fall removed (`doc/failures.md`).

The same bench runs the reset test (`meas/reset.py`, also `python3 -m meas.reset`): `benches/logic/reset_tb.sv` in Icarus on the RTL and on the
routed netlist with the kit's cell models. EN is high from time zero, every flop starts unknown, and
CLK runs while the power-on clear is asserted and the no-current flag is raised. Once both are
released, every output (READY, ENI, ENIB and the decoder outputs) is sampled after each CLK edge for
40 cycles and each unknown bit (x or z) is counted in `unknown_outputs`. The self-checking testbench
`tests/rtl/osc_ctrl_tb.sv` runs on the RTL in the unit tests.

The planted fault `logic_clear` (`tests/faults/logic_clear.patch`) drops the no-current flag from the
clear of the synchroniser and counter, and must fail `logic_bench`.

## Use

On a fresh machine with the tools below:

    make typ      # whole oscillator at typical, 1.2 V, 27 °C: frequency, duty cycle, supply current
    make test     # what CI runs: logic build, string check, unit tests, signoff run, pending list

More targets: `make point CORNER=ss VDD=1.08 TEMP=-40`, `make trim CORNER=ff`, `make mc` (16 fixed
mismatch seeds), `make mc-trim` (16 seeds trimmed at ss_cold and at ff_hot, with each code's margin to
both ends of the string), `make mismatch CORNER=C` (each device's share of the untrimmed frequency's
mismatch), and the design-review benches (`make review`, or each of `mirror-compliance`,
`mirror-headroom`, `vsd`, `lg-rcasc`, `latch-delay`, `ramp-start`, `latch-powerup`, `en-low`, `power-ramp`, `vref-loss`,
`duty-ends`, `en-fall`, `both-inputs`, `vref-impedance`), `make push-terms` (each term of the supply
pushing), `make trim-check CORNER=C` (the trim search against full runs), `make crossings` (the blocks at
the crossings of the corners, slow transistors with bcs passives and fast ones with wcs passives among them) and `make por` for the power-on clear. A corner is one of tt, ss_cold and ff_hot, or its process name.
`python3 -m meas.deck DECK --corner tt --process sf --temp -40 --vdd 1.2` runs the skewed processes (sf
and fs) with typical resistors and capacitors. `make layout` draws the core (`make gds`), measures it
with the own rule script (`make rules`), runs `signoff run signoff/core.toml` (DRC, LVS, extraction and
`core_duty`) and reruns `osc` at tt on the extracted core. `make layout-plot` writes `doc/layout.png`.
`EXTRACTED=1` runs the whole-circuit targets on the extracted core (after `make gds` and `signoff extract
signoff/core.toml core`); `make mirror-headroom` probes the mirror's inner nodes by their schematic names
and stays on the schematic. `make model CORNER=C` runs the model bench through `signoff sim`, and
`python3 -m model.fit --corner C --extracted` runs it outside signoff (`--parameters` prints the fit
alone). `make rtl` runs the logic flow and writes the logic's SPICE netlist, `python3 -m meas.logic`
runs the logic bench around the model and the reset test, and `python3 -m meas.reset` the reset test
alone.

`make budget` fits the model on the extracted core at every corner and at each point of the `range` row,
splits the frequency error after the 27 °C trim into signed terms, and writes `doc/budget.md` beside the
figures of the last `signoff run signoff/agrin_tick.toml` (in `build/signoff/agrin_tick`, which it needs).
`make datasheet` writes `doc/datasheet.md` and its plots under `doc/` from the same run, model fits at
every 10 °C and 40 mV, and own whole-circuit runs, and needs matplotlib. Each runs at most three
simulations at once.

The project needs ngspice with the kit's OSDI models, OpenVAF, Yosys with `read_slang`, Icarus Verilog,
Magic, netgen, KLayout, OpenROAD and OpenSTA, OpenROAD-flow-scripts with the ihp-sg13g2 platform under
`$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with NumPy, pytest and the `klayout` module, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of
`signoff/agrin_tick.limits.toml`
and `signoff/core.limits.toml`. Only a run that ends SIGNOFF PASS is signed off. Rows not
yet met, and parts not yet built, are listed in `signoff/pending` with their reasons, and CI prints that
list.

## Documents

- `doc/design_review.rst`: the findings of the design review, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met, with causes and fixes.
- `doc/ci_time.md`: measured simulation and CI times.
- `doc/budget.md`: the frequency error budget after trim, generated by `make budget`.
- `doc/datasheet.md`: the datasheet with its plots, generated by `make datasheet`.
