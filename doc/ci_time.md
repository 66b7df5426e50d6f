# CI time

CI runs `make test`: the logic flow, the string check, the unit tests and one whole
`signoff run signoff/agrin_tick.toml` on 8 cores. Every figure below was measured on this project's
8-core machine with one ngspice thread a run.

## One whole-circuit run

A frequency run starts from an operating point with the latch and both ramps set by `.ic` and simulates
about 5.5 periods, of which the last 4 are measured.

| run | step ceiling | time | frequency |
|---|---|---|---|
| `osc`, tt, code 28 | 20 ps | 193 s | 15.6069 MHz |
| `osc`, tt, code 28 | 1 ns | 41 s | 15.6107 MHz |
| `osc`, ss_cold, code 28 | 1 ns | 39 s | 12.8512 MHz |

The 1 ns ceiling is kept. These runs were timed with `python3 -m meas.deck` while other simulations
shared the machine.

## Whole sign-off run

| bench | runs | simulations |
|---|---|---|
| `osc` | 3 corners and 16 seeds | 20 |
| `startup` | 3 corners at 2 temperatures | 9 |
| `trim` | 1 | 6 |
| `range` | 3 corners at 6 points | 56 |
| `push` | 3 corners at 2 temperatures | 26 |
| `lg_vtoi`, `lg_rcasc`, `jitter` | 3 corners each | seconds each |

The simulations column counts the tries of the run at commit 1346861, where five runs were repeated with
a smaller step ceiling (`meas.whole`). That run took 14 min 42 s of wall time and 96 CPU-minutes. The two
earlier whole runs took 13 min 46 s (102 CPU-minutes) and 10 min 40 s (78 CPU-minutes), with some runs
lost to "timestep too small" instead of repeated. The whole of `.ci/run` on a clean clone at commit
4316999, with an empty HOME, took 17 min 24 s of wall time and 98 CPU-minutes, with the same five runs
repeated and the same figures; the sign-off run was 17 min of it. A second one at commit 7ad5a95 took
12 min 51 s (85 CPU-minutes), and a third at commit 4c4f9fd, whose frequency runs simulate about 13 %
longer, took 16 min 10 s (110 CPU-minutes). The unit tests and the logic synthesis take a few
seconds. The planted faults, the model, the logic flow and the extracted core were not built at those
commits, so the plan's 30-minute aim then had about 15 minutes left for them.

## Closing the corners

The power-on clear, the shared trim search (about 4 run equivalents a point), start-up runs stopped at
1.1 µs and the two planted faults are now in the run. The whole of `.ci/run` on a clean clone at commit
e01e95c, with an empty HOME, took 17 min 24 s of wall time and 117.2 CPU-minutes on 8 cores, as
`.ci/run` printed at its end. The sign-off of `signoff/agrin_tick.toml` took 936 s for its rows and
105 s for the faults, and 3 of its 172 whole-circuit run folders held a repeat after "timestep too
small". The run before it, at commit c182baf, took 19 min 53 s and 133.3 CPU-minutes and lost one
start-up point to an unsolved operating point (`doc/failures.md`). At 117 CPU-minutes a 2-core machine
needs about an hour. The extracted core (budgeted at 1.5 times a schematic run), the model and the
logic flow are not in the run yet.

## The drawn core

`make test` now draws the core in Magic (about 2 s), runs the own rule script and the unit tests, and
then `signoff run` on both configurations. Every whole-circuit row of `signoff/agrin_tick.toml`
simulates the extracted core, whose 164 devices and 271 wiring capacitors replace the schematic's 77
devices. `signoff/core.toml` (DRC, LVS, extraction, `core_duty` at three corners and the layout fault)
takes about 20 s.

| clean-clone `.ci/run` | wall time | CPU-minutes | repeated run folders |
|---|---|---|---|
| commit e09e1a2, trapezoidal rule first | 22 min 48 s | 150.3 | 41 of 175 |
| commit 33fe909, Gear first | 20 min 41 s | 147.5 | 2 of 175 |
| commit 1cafc74, Gear first, reltol 5e-5 | 25 min 17 s | 181.3 | 0 of 175 |
| commit 8d82c1e, the same netlists and benches | 32 min 50 s | 229.6 | 0 of 175 |
| commit 03a14c8, the same netlists and benches | 33 min 11 s | 237.6 | 0 of 175 |

All five ran on 8 cores with an empty HOME, and the figures are those `.ci/run` printed at its end.
In the run at 1cafc74 the rows of `signoff/agrin_tick.toml` took 1354 s and its faults 141 s. The
tighter reltol, which removed the last two repeats, costs about 14 % a run (60 s against 68 s for one
`osc` run at tt, sample 10, timed alone). At 181 CPU-minutes a 2-core machine needs about 91 minutes,
within CI's 120-minute limit, but the run now uses the whole aim of about 180 CPU-minutes, so the model
and the logic flow must find their time within the existing runs. The run at 8d82c1e changed only
documents and a Makefile comment, yet its rows took 1721 s and its faults 221 s, and it used 229.6
CPU-minutes: the same work ran about a quarter slower on this host than an hour before, with no other
job of this project running, and the run at 03a14c8 (documents and an unused procedure removed) took
237.6 CPU-minutes. At that speed a 2-core machine would need about 115 minutes, at CI's
limit, so the run must be made cheaper before the model and the flow are added.

## The model

The `model` bench runs three block decks (about 15 s together at tt), the model alone (under 1 s) and
one whole-circuit run at code 28 at each corner. `signoff sim signoff/agrin_tick.toml model` at commit
c1c885f, one corner at a time with no other simulation of this project running, used 64 s of CPU time
at tt, 69 s at ss_cold and 60 s at ff_hot, about 3.2 CPU-minutes for the three corners. The plan
allowed two whole-circuit runs a corner. The fit now runs its loop deck at three currents, and the
bench took about 83 CPU-seconds a corner in `signoff sim` with the three corners together.

## The logic flow

The stock OpenROAD flow of the control logic runs twice in CI, once in `make rtl` and once as the bench
`flow` of the sign-off, each time from synthesis to the final report. Each run took 63 to 65 s of wall
time and about 76 s of CPU time (user and system, two threads) at commit 82668a2, with the other run
beside it. The reset test in Icarus takes under a second.

The routed netlist costs more in every whole-circuit run than the first cut, because it holds a clock
tree of three sg13g2_buf_4 and a clock-load inverter. Port buffers would add one sg13g2_buf_1 a port, so
the flow places none. Three runs of `osc` at tt on the extracted core, started together with the RTL of
commit 7d4f59d, took:

| logic netlist | cells | time |
|---|---|---|
| first-cut Yosys synthesis | 44 | 57 s |
| routed, outputs buffered | 70 | 72 s |
| routed, no port buffers (kept) | 51 | 63 s |

The kept netlist makes a whole-circuit run about 11 % longer.

## Runs that stop at their last edge

A frequency run simulated 120 ns plus 5.5 periods of 1.3 times the nominal period at its code, and a
start-up run always 1.1 µs, though the settled clock needs far less. `benches/osc.sp` now stops its
transient at the CLK edge that closes the last measured period, after one settling period, and
`benches/startup.sp` at its first full-swing edge (`doc/failures.md`). The code-28 run at tt takes 57 s
in place of 98 s (local runs on the extracted core), and a start-up run at tt 17 s in place of the
151 s a start-up run averaged in the CI run at 03a14c8.

| clean-clone `.ci/run` | wall time | CPU-minutes | repeated run folders |
|---|---|---|---|
| commit 120ade6, stopped runs, model, logic bench and flow, routed logic | 17 min 15 s | 122.2 | 0 of 200 |
| commit f2d4a17, the three-current model fit and shared command-line options | 18 min 18 s | 129.1 | 0 of 200 |
| commit be2d9e7, the model deck's defaults and the records | 19 min 31 s | 137.4 | 0 of 200 |

All four ran on 8 cores with an empty HOME and ended SIGNOFF PASS on both configurations, with the same
sign-off table. The figures above are the 120ade6 run's. Its rows of `signoff/agrin_tick.toml` took 907 s
and its three faults 53 s (958 s and 60 s at f2d4a17, where the model's fit runs its loop deck at three
currents, and 1028 s and 69 s at be2d9e7). At 122 to 137 CPU-minutes a 2-core machine needs about an
hour, and a host a quarter slower, as seen at 8d82c1e, would bring it to about 170 CPU-minutes, within
the aim of about 180.


## Cheaper frequency runs

Each frequency run now measures two periods between falling CLK edges after the first period from its
`.ic` state and stops at the last of them, and the trim search runs code 28, the code that the string's
law gives from it and one neighbour, and moves on only while the neighbour is nearer 16 MHz
(`doc/failures.md`). `make trim-check` shows that it takes the code of full four-period runs at tt,
ss_cold and ff_hot. Timed with `signoff sim ... --samples 0 -j 1` at tt on the extracted core of the
time, before and after:

| bench at tt | before | after |
|---|---|---|
| `osc`, one run | 78 s | 39 s |
| `trim` | 293 s | 117 s |
| `range`, six points | 1431 s | 922 s |
| `push`, two temperatures | 758 s | 377 s |
| `startup` | 49 s | 43 s |
| `model` | 108 s | 67 s |

Every point of `range` and `push` then still ran the same 27 °C search of three runs before its own
runs. Frequency runs whose deck and included files are the same are now shared between the benches and
points of one build (`build/shared_runs`, keyed by a digest of the deck and of every file that it
includes, with a lock that parallel points wait on), so the search runs once a corner.

| clean-clone `.ci/run` | wall time | CPU-minutes | repeated run folders |
|---|---|---|---|
| commit 35b7cc5, the repaired circuit and the cheaper runs | 20 min 7 s | 137.6 | 0 of 186 |
| commit 053e935, frequency runs shared within a build | 13 min 7 s | 89.4 | 0 of 186 |
| commit 653d0c9, the power-on clear's caps and thresholds and the start-up hold | 13 min 59 s | 95.0 | 0 of 186 |
| commit 5a66beb, comments and records only, cloned to /tmp/x | 12 min 54 s | 88.1 | 0 of 186 |

All four ran on 8 cores with an empty HOME and ended SIGNOFF PASS on `signoff/core.toml` and SIGNOFF OPEN
on `signoff/agrin_tick.toml`, open only on the rows of the 4 MHz range; the first two gave the same
sign-off table, and so did the last two. In the clone under /tmp, with no locked set beside it to compare
against, the lock check read N/A. The figures are those `.ci/run` printed at its end. The repaired
circuit costs more a run than the one that was timed above: the new mirror adds 18 devices to the core
(95 against 77 in LVS), and one `trim` at tt on the redrawn core took 169 s alone (`python3 -m meas.whole
--extracted trim --corner tt`). Sharing the runs took 48 CPU-minutes off the whole run and left every
figure of the sign-off as it was. At 88.1 to 95.0 CPU-minutes a 2-core machine needs about 44 to 48
minutes, and the aim of about 180 CPU-minutes leaves about 85 for the 4 MHz range's benches.
## Start-up cases and unshared runs

The start-up row now runs four cases at each of its six points and at the crossing of ss transistors
with bcs passives, 125 °C, 1.08 V (`startup_crossed`): the start from rest, EN low again for 0.1 and
0.4 µs, and EN raised 0.5 µs after a 100 ns supply ramp. In the first clean-clone run with them the EN
low came after about five CLK periods of running, about 200 s of CPU a run on the extracted core.

| clean-clone `.ci/run` | wall time | CPU-minutes | repeated run folders |
|---|---|---|---|
| commit c257f93, EN low again at 0.4 µs | 51 min 18 s | 259.1 | 0 of 249 |
| commit 870429b, EN low again 20 ns after the first edge | 31 min 11 s | 168.0 | 0 of 240 |

Both ran on 8 cores with an empty HOME, cloned beside the locked set so that the lock check ran, and
ended SIGNOFF PASS on `signoff/core.toml` and SIGNOFF OPEN on `signoff/agrin_tick.toml`, open only on
the rows of the 4 MHz range. The figures are those `.ci/run` printed at its end. Summed over the run
folders of the first run (each run's wall time with eight runs at once, so about its CPU time), `range`
took 92.5 minutes in 72 runs, `startup` 54.7 in 28, `push` 38.5 in 30, the start-up fault's reruns 28.6
in 24 and `osc` 23.6 in 19. No frequency run was shared between points in either run: signoff opens
each point's header with a comment that names the point and each bench's netlist with one that names
the bench, so the deck texts that the store keys on differ, and every point of `range` and `push` runs
its own 27 °C search, against one a corner when the store last shared runs (88.1 to 95.0 CPU-minutes at
053e935 to 5a66beb). In the second run EN falls 20 ns after the first edge of the start from rest, which
runs first, and where the start from rest gives no edge, as under the planted start-up fault, the other
cases are not run. Its rows took 1286 s and its faults 478 s, against 2023 s and 939 s. At 168
CPU-minutes a 2-core machine needs about 84 minutes, within CI's 120-minute limit and the aim of about
180 CPU-minutes, but over the 30-minute aim on 8 cores by about a minute.
