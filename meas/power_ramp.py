"""Supply ramps and dips with EN tied high: READY against the supply and the CLK periods.

    python3 -m meas.power_ramp [--run DIR] [--jobs N] [--extracted] [--corner C ...]

At each corner the whole circuit (benches/review/power_ramp.sp) runs a
10 us ramp from 0 V with VREF present, at 0 V and at a quarter of VDD. The
power-on clear, start-up, V-to-I converter, mirror and logic run as
transistors around the model's timing loop (benches/review/power_ramp_model.sp,
fitted at the corner by model.fit) on 10 us (VREF late only), 100 us and
1 ms ramps with every VREF case, on falls from the supply to 0 V in 10 us,
100 us and 1 ms, and on dips to 0.8 V and back, each of those with VREF
present and at a quarter of VDD and with the model's clock slowed (SLOW).
The model's period does not follow the supply, so the whole circuit runs from just above the release of the
1 ms ramp, falling at the slope of the 10 us ramp until the clear stops
CLK (benches/review/power_floor.sp), with VREF present and at a quarter of
VDD. Whole-circuit periods are held against the period at the corner's
supply from the same deck held there, and the model's against its fitted
period. Each run prints the supply at READY's edges, the worst CLK period
while READY is high, and with VREF at 0 V the average supply current. The
exit status is 1 on any miss and on any run that is lost or stopped at a try.
"""
import argparse
import concurrent.futures
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meas import deck, raw, wave

ROOT = deck.ROOT
WHOLE = ROOT / "benches" / "review" / "power_ramp.sp"
HYBRID = ROOT / "benches" / "review" / "power_ramp_model.sp"
FLOOR = ROOT / "benches" / "review" / "power_floor.sp"
OSDI = ROOT / "build" / "model" / "agrin_tick.osdi"

CORNERS = ("tt", "ss_cold", "ff_hot")
CASES = {0: "present", 1: "0 V", 2: "0.25 VDD", 3: "late"}
PRESENT, ZERO, QUARTER, LATE = 0, 1, 2, 3

# pass: READY never rises below the lowest threshold the power-on clear may
# have with VREF present, and no CLK period while READY is high leaves the band
SUPPLY_THRESHOLD = 0.85
BAND_PCT = 3.0
DIP_LEVEL = 0.8
LATE_DELAY = 5e-6
# settled periods: at the corner's supply, once READY has been high this long
SETTLE = 0.25e-6
SETTLED_MIN = 3
# average supply current with VREF at 0 V over the last part of the run
IDLE_WINDOW = 1e-6
# falling runs of the whole circuit: start above the release of the 1 ms
# ramp, held for a first period from the reset ramps, then the slope of the
# 10 us ramp
FLOOR_MARGIN = 0.02
FLOOR_HOLD = 150e-9
FLOOR_RAMP = 10e-6
FLOOR_END = 0.6
# CLK edges after READY's rise on a rising ramp; the run stops on the last
# one before its full swing, so 3 leave one whole period after READY
UP_EDGES = 3
# READY's count after the release, with a margin
READY_PERIODS = 17
# Dips and falls run the model's clock this many times slower, because a
# fall of 1 ms passes about 3000 periods of the real clock before the clear,
# about 30 s of CPU time each. Their periods are then held against the
# slowed period, which shows a shortened or lost period but not the effect
# of the supply, and the falling whole-circuit runs show that.
SLOW = 100


class RampError(RuntimeError):
    pass


# measurement

def ready_edges(time, ready, supply, floor=0.3):
    """Times of READY's rises and falls through half the moving supply, above floor."""
    rises = wave.crossings(time, ready - 0.5 * supply, 0.0, +1)
    falls = wave.crossings(time, ready - 0.5 * supply, 0.0, -1)
    rises = rises[np.interp(rises, time, supply) > floor]
    falls = falls[np.interp(falls, time, supply) > floor]
    return rises, falls


def high_intervals(rises, falls, stop):
    """READY's high intervals from its rises and falls; one still high runs to stop."""
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        intervals.append((float(rise), float(later[0]) if len(later) else float(stop)))
    return intervals


def periods_while_ready(time, clk, supply, intervals):
    """CLK periods between full-swing rising edges that lie wholly inside a READY high interval.

    Returns the start of each period, its length and the supply at its start.
    """
    starts, lengths, levels = [], [], []
    for begin, end in intervals:
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 3:
            continue
        edges = moving_edges(time[inside], clk[inside], supply[inside])
        for first, second in zip(edges[:-1], edges[1:]):
            starts.append(first)
            lengths.append(second - first)
            levels.append(float(np.interp(first, time, supply)))
    return np.array(starts), np.array(lengths), np.array(levels)


def moving_edges(time, clk, supply):
    """Rising CLK edges that swing from below 10 % to above 90 % of a moving supply."""
    middle = wave.crossings(time, clk - 0.5 * supply, 0.0, +1)
    below = clk < 0.1 * supply
    above = clk > 0.9 * supply
    edges = []
    for moment in middle:
        at = np.searchsorted(time, moment)
        before = np.nonzero(below[:at])[0]
        after = np.nonzero(above[at:])[0]
        if len(before) == 0 or len(after) == 0:
            continue
        if np.any(above[before[-1]:at]):
            continue
        edges.append(moment)
    return np.array(edges)


def settled_period(starts, lengths, levels, intervals, corner_vdd):
    """Median period at the corner's supply, SETTLE after READY rose."""
    usable = np.zeros(len(starts), dtype=bool)
    for begin, end in intervals:
        usable |= (starts >= begin + SETTLE) & (starts < end)
    usable &= np.abs(levels - corner_vdd) < 2e-3
    if np.count_nonzero(usable) < SETTLED_MIN:
        raise wave.WaveError(f"{np.count_nonzero(usable)} settled periods at {corner_vdd:g} V, "
                             f"{SETTLED_MIN} needed")
    return float(np.median(lengths[usable]))


def figures(table, corner_vdd, vref_case, reference=None, current=True):
    """Figures of one run from its raw file's vectors.

    The periods are held against the run's own settled period at the
    corner's supply, or against reference (seconds) where given. With VREF
    at 0 V the average supply current is taken unless current is false.
    """
    time = raw.trace(table, "time")
    supply = raw.trace(table, "v(vdd)")
    clk = raw.trace(table, "v(clk)")
    ready = raw.trace(table, "v(ready)")
    rises, falls = ready_edges(time, ready, supply)
    found = {
        "ready_rises": float(len(rises)),
        "ready_rise_v": float(np.interp(rises[0], time, supply)) if len(rises) else math.nan,
        "ready_rise_min_v": float(np.min(np.interp(rises, time, supply))) if len(rises) else math.nan,
        "ready_fall_v": float(np.interp(falls[0], time, supply)) if len(falls) else math.nan,
        "ready_fall_max_v": float(np.max(np.interp(falls, time, supply))) if len(falls) else math.nan,
    }
    intervals = high_intervals(rises, falls, time[-1])
    starts, lengths, levels = periods_while_ready(time, clk, supply, intervals)
    found["periods"] = float(len(lengths))
    if len(lengths):
        if reference is None:
            reference = settled_period(starts, lengths, levels, intervals, corner_vdd)
        deviations = 100.0 * (lengths / reference - 1.0)
        worst = int(np.argmax(np.abs(deviations)))
        found["settled_ns"] = reference * 1e9
        found["period_worst_pct"] = float(deviations[worst])
        found["period_worst_v"] = float(levels[worst])
        found["ready_low_v"] = float(np.min(levels))
    else:
        found.update(settled_ns=math.nan, period_worst_pct=math.nan, period_worst_v=math.nan,
                     ready_low_v=math.nan)
    if vref_case == ZERO and current:
        if time[-1] - time[0] < 2 * IDLE_WINDOW:
            raise wave.WaveError("the run is too short for the idle current")
        drawn = -raw.trace(table, "i(vdd)")
        found["idd_ua"] = wave.average(time, drawn, time[-1] - IDLE_WINDOW, time[-1]) * 1e6
    return found


def floor_figures(table, reference=None):
    """Periods of a held or falling run of the whole circuit, up to the clear.

    Every period between full-swing rising CLK edges before PORB falls
    counts, except the first, which starts from the reset ramps. Without a
    reference the median period is the run's settled period.
    """
    time = raw.trace(table, "time")
    supply = raw.trace(table, "v(vdd)")
    clk = raw.trace(table, "v(clk)")
    porb = raw.trace(table, "v(xdut.porb)")
    cleared = wave.crossings(time, porb - 0.5 * supply, 0.0, -1)
    end = cleared[0] if len(cleared) else time[-1]
    edges = moving_edges(time, clk, supply)
    edges = edges[edges <= end]
    if len(edges) < SETTLED_MIN + 2:
        raise wave.WaveError(f"{len(edges)} full-swing rising CLK edges before the clear, {SETTLED_MIN + 2} needed")
    lengths = np.diff(edges)[1:]
    levels = np.interp(edges[1:-1], time, supply)
    if reference is None:
        reference = float(np.median(lengths))
    deviations = 100.0 * (lengths / reference - 1.0)
    worst = int(np.argmax(np.abs(deviations)))
    return {"ready_fall_v": float(np.interp(end, time, supply)) if len(cleared) else math.nan,
            "periods": float(len(lengths)), "settled_ns": reference * 1e9,
            "period_worst_pct": float(deviations[worst]), "period_worst_v": float(levels[worst]),
            "ready_low_v": float(np.min(levels))}


def misses(found, vref_case):
    """Names of the pass criteria that a run misses."""
    missed = []
    rises = found.get("ready_rises", 0)
    if vref_case == PRESENT and rises and not found["ready_rise_min_v"] >= SUPPLY_THRESHOLD:
        missed.append("READY below the supply threshold")
    if vref_case == ZERO and rises:
        missed.append("READY without VREF")
    if found["periods"] and not abs(found["period_worst_pct"]) <= BAND_PCT:
        missed.append("period out of band")
    return missed


# runs

@dataclass
class Run:
    """One simulation of the target."""

    corner: str
    engine: str
    shape: str
    ramp: float
    case: int
    params: dict = field(default_factory=dict)
    # period the run is held against, in seconds; None takes its own settled period
    reference: float = None

    @property
    def name(self):
        ramp = f"{self.ramp * 1e6:g}us" if self.ramp else "static"
        return f"{self.engine}-{self.corner}-{self.shape}-{ramp}-vref{self.case}"


def shape(kind, ramp, vdd, case, period=None):
    """Supply corners, stop time and stop counts of one run.

    up: 0 V to the supply in ramp. dip: up in 10 us, then from the supply to
    DIP_LEVEL and back at the slope of the 10 us ramp, READY high before and
    after. down: up in 10 us, then from the supply to 0 V in ramp, ending at
    READY's fall. A dip or a fall waits at the supply for READY, which rises
    on the 16th CLK period (period, in seconds) after the release.
    """
    if kind == "up":
        stop = ramp + (LATE_DELAY + 3e-6 if case == LATE else 3e-6)
        return dict(s0=0, d1=ramp, s1=vdd, d2=ramp + 1, s2=vdd, d3=ramp + 2, s3=vdd, d4=ramp + 3, s4=vdd,
                    d5=ramp + 4, s5=vdd, late=ramp + LATE_DELAY, tstop=stop, rises=1, edges=UP_EDGES)
    rise = 10e-6
    wait = READY_PERIODS * (period or 0) + 3e-6
    start = rise + wait
    if kind == "dip":
        fall = (vdd - DIP_LEVEL) / (vdd / rise)
        hold = 1e-6
        back = start + 2 * fall + hold
        return dict(s0=0, d1=rise, s1=vdd, d2=start, s2=vdd, d3=start + fall, s3=DIP_LEVEL,
                    d4=start + fall + hold, s4=DIP_LEVEL, d5=back, s5=vdd, late=rise + LATE_DELAY,
                    tstop=back + wait, rises=2, edges=1)
    if kind == "down":
        return dict(s0=0, d1=rise, s1=vdd, d2=start, s2=vdd, d3=start + ramp, s3=0, d4=start + ramp + 1e-6,
                    s4=0, d5=start + ramp + 2e-6, s5=0, late=rise + LATE_DELAY, tstop=start + ramp,
                    rises=1, edges=0)
    raise ValueError(f"unknown shape '{kind}'")


def plan(corners):
    """The runs of the target before the falling runs, the corner's held run first."""
    runs = []
    for corner in corners:
        runs.append(Run(corner, "held", "static", 0.0, PRESENT))
        for case in (PRESENT, ZERO, QUARTER):
            runs.append(Run(corner, "whole", "up", 10e-6, case))
        runs.append(Run(corner, "model", "up", 10e-6, LATE))
        for case in CASES:
            for ramp in (100e-6, 1e-3):
                runs.append(Run(corner, "model", "up", ramp, case))
        for case in (PRESENT, QUARTER):
            runs.append(Run(corner, "model", "dip", 10e-6, case))
            for ramp in (10e-6, 100e-6, 1e-3):
                runs.append(Run(corner, "model", "down", ramp, case))
    return runs


def model_parameters(corner, folder, extracted):
    """The model's parameters at the corner from model.fit's block runs, and its period from its equations."""
    from model import fit

    setting = fit.local_setting(corner, run_dir=folder, extracted=extracted)
    setting.run_dir.mkdir(parents=True, exist_ok=True)
    parameters = fit.fit(setting)
    parameters.save(setting.run_dir / "parameters.json")
    return parameters.model(28), 2.0 * parameters.half_period(28)


def simulate(run, folder, corner_vdd, extracted):
    """Run one deck with the repeats of meas.deck and return its raw table and try count."""
    deck.VIEW["name"] = "extracted" if extracted else "schematic"
    undefined = [key for key, value in run.params.items() if isinstance(value, float) and value != value]
    if undefined:
        raise RampError(f"no value for {', '.join(undefined)}, from a lost or failed run")
    params = [f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}"
              for key, value in run.params.items()]
    params.append(f"vrefcase={run.case}")
    template = {"model": HYBRID, "whole": WHOLE, "held": FLOOR, "floor": FLOOR}[run.engine]
    path = deck.write(template, folder, run.corner, params=params)
    if run.engine == "model":
        if not OSDI.exists():
            raise RampError(f"no {OSDI.relative_to(ROOT)}; run make {OSDI.relative_to(ROOT)}")
        init = folder / ".spiceinit"
        init.write_text(init.read_text() + f"osdi {OSDI}\n")
    try:
        deck.tries(folder, path.read_text())
    finally:
        tries = len(list(folder.glob("run*.log")))
    name = "power_floor.raw" if template == FLOOR else "power_ramp.raw"
    return raw.read(folder / name), tries


def execute(run, root, corner_vdd, extracted, reference=None):
    """Simulate and measure one run; a failure is returned, never raised."""
    folder = root / run.name
    if folder.exists():
        for stale in folder.iterdir():
            stale.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    result = {"run": run, "tries": 0, "figures": {}, "error": None}
    try:
        table, result["tries"] = simulate(run, folder, corner_vdd, extracted)
        if run.engine in ("held", "floor"):
            result["figures"] = floor_figures(table, reference)
        else:
            result["figures"] = figures(table, corner_vdd, run.case, reference, current=run.engine == "whole")
    except Exception as error:  # any failure of one run is reported with it, and fails the table
        result["error"] = f"{type(error).__name__}: {error}"
        result["tries"] = len(list(folder.glob("run*.log")))
    return result


COLUMNS = [
    ("ready_rise_v", "READY up V", "{:.3f}"),
    ("ready_fall_v", "READY down V", "{:.3f}"),
    ("ready_low_v", "lowest V", "{:.3f}"),
    ("settled_ns", "period ns", "{:.3f}"),
    ("period_worst_pct", "worst %", "{:+.2f}"),
    ("periods", "periods", "{:.0f}"),
    ("idd_ua", "idd uA", "{:.2f}"),
]


def row(result):
    run = result["run"]
    if run.engine == "floor":
        ramp = f"from {run.params.get('start', math.nan):.3f} V"
    else:
        ramp = f"{run.ramp * 1e6:g} us" if run.ramp else "held"
    cells = [run.corner, run.engine, run.shape, ramp, CASES[run.case]]
    found = result["figures"]
    if result["error"] or not found:
        missed = ["lost: " + (result["error"] or "no figures")]
        cells += ["-"] * len(COLUMNS)
    else:
        cells += [form.format(found[key]) if key in found and found[key] == found[key] else "-"
                  for key, _, form in COLUMNS]
        missed = misses(found, run.case)
    if result["tries"] > 1:
        missed.append(f"stopped, ran at try {result['tries']}")
    cells += [str(result["tries"]), ", ".join(missed)]
    return cells, missed


def table(results):
    head = ["corner", "engine", "shape", "ramp", "VREF"] + [label for _, label, _ in COLUMNS] + ["tries", "misses"]
    lines = []
    failed = 0
    for result in results:
        cells, missed = row(result)
        failed += bool(missed)
        lines.append(cells)
    widths = [max(len(str(line[index])) for line in [head] + lines) for index in range(len(head))]
    text = ["  ".join(cell.rjust(width) for cell, width in zip(head, widths)).rstrip()]
    text += ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text), failed


def priority(run):
    """Order of the runs after the falling ones: the whole circuit, VREF late, falls and dips, the rest."""
    if run.engine == "whole":
        return 0
    if run.case == LATE and run.ramp < 1e-3:
        return 1
    if run.shape in ("dip", "down") and run.ramp != 100e-6:
        return 2
    return 3


def slowed_period(values, period, slow):
    """The model's period with its capacitance slow times its fit; the delays stay."""
    delays = 2.0 * (values["comp_delay"] + values["latch_delay"])
    return slow * (period - delays) + delays


def floor_runs(results, corner, vdd):
    """Falling whole-circuit runs from just above the release of the 1 ms model ramp.

    One with VREF present and one at a quarter of VDD, each held against the
    corner's held run, which a missing or failed run leaves undefined. A start
    above the corner's supply (READY rising at the top of the 10 us ramp at
    ss_cold) is held to that supply: from 1.10 V at ss_cold with VREF at a
    quarter of VDD the run stopped at its first time point at every try.
    """
    held = [result["figures"].get("settled_ns", math.nan) for result in results
            if result["run"].corner == corner and result["run"].engine == "held"]
    reference = held[0] * 1e-9 if held else math.nan
    runs = []
    for case in (PRESENT, QUARTER):
        start = floor_start(results, corner, case)
        if start > vdd:
            start = vdd
        run = Run(corner, "floor", "fall", 0.0, case, reference=reference)
        run.params.update(floor_shape(start, vdd, case))
        runs.append(run)
    return runs


def floor_start(results, corner, case):
    """Just above READY's rise on the 1 ms model ramp, or on the 10 us whole-circuit ramp without it."""
    for engine, ramp in (("model", 1e-3), ("whole", 10e-6)):
        rises = [result["figures"].get("ready_rise_v", math.nan) for result in results
                 if result["run"].corner == corner and result["run"].engine == engine
                 and result["run"].shape == "up" and result["run"].ramp == ramp and result["run"].case == case]
        if rises:
            return rises[0] + FLOOR_MARGIN
    return math.nan


def floor_shape(start, vdd, case):
    """A run held at start for a first period, then falling at the slope of the 10 us ramp."""
    slope = vdd / FLOOR_RAMP
    stop = FLOOR_HOLD + (start - FLOOR_END) / slope if start == start else FLOOR_HOLD
    return dict(start=start, hold=FLOOR_HOLD, slope=slope, end=FLOOR_END, stop=stop, edges=200,
                vref_ratio=0.25 if case == QUARTER else 0)


def held_shape():
    """The corner's supply held for the settled period."""
    return dict(hold=FLOOR_HOLD, slope=0, stop=1e-6, edges=6, vref_ratio=0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "review" / "power_ramp"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--extracted", action="store_true", help="the drawn core as extracted")
    parser.add_argument("--whole-only", action="store_true",
                        help="only the whole-circuit runs, with the falling runs started from the 10 us ramps")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    root = Path(args.run)
    root.mkdir(parents=True, exist_ok=True)
    supplies = {corner: deck.corner(corner)["vdd"] for corner in corners}

    # model fits first, one corner a job
    models = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(model_parameters, corner, root / f"fit-{corner}", args.extracted): corner
                   for corner in ([] if args.whole_only else corners)}
        for future in concurrent.futures.as_completed(futures):
            corner = futures[future]
            try:
                models[corner] = future.result()
            except Exception as error:  # a failed fit loses the corner's model runs, which the table shows
                print(f"error: model fit at {corner}: {error}", file=sys.stderr)

    # the model's period does not follow the supply, so its runs are held
    # against the period from its fitted equations, and the whole circuit's
    # against its held run at the corner
    runs = plan(corners)
    if args.whole_only:
        runs = [run for run in runs if run.engine in ("held", "whole")]
    for run in runs:
        if run.engine == "held":
            run.params.update(held_shape())
            continue
        slow = SLOW if run.shape in ("dip", "down") else 1
        period = slowed_period(*models[run.corner], slow) if run.corner in models else None
        run.params.update(shape(run.shape, run.ramp, supplies[run.corner], run.case, period))
        if run.engine == "model" and run.corner in models:
            run.params["tmax"] = max(run.ramp / 5000, 20e-9) if slow > 1 else run.ramp / 5000
            run.params.update(models[run.corner][0])
            run.params["c"] = run.params["c"] * slow
            run.reference = period
    runs = [run for run in runs if run.engine != "model" or run.corner in models]
    lost = [Run(corner, "model", "fit", 0.0, PRESENT) for corner in corners
            if corner not in models and not args.whole_only]

    held = run_all([run for run in runs if run.engine == "held"], root, supplies, args)
    for run in runs:
        if run.engine == "whole":
            found = [result["figures"].get("settled_ns", math.nan) for result in held
                     if result["run"].corner == run.corner]
            run.reference = found[0] * 1e-9 if found else math.nan
    # the 1 ms rises set the start of the falling runs, which go next
    first = [run for run in runs if run.engine == "model" and run.shape == "up" and run.ramp == 1e-3
             and run.case in (PRESENT, QUARTER)]
    if args.whole_only:
        first = [run for run in runs if run.engine == "whole"]
    results = held + run_all(first, root, supplies, args)
    floors = [run for corner in corners for run in floor_runs(results, corner, supplies[corner])]
    rest = sorted((run for run in runs if run.engine != "held" and run not in first), key=priority)
    results += run_all(floors + rest, root, supplies, args)
    results += [{"run": run, "tries": 0, "figures": {}, "error": "model fit failed"} for run in lost]

    text, failed = table(results)
    print(text)
    print(f"{len(results)} runs, {failed} with a miss or lost")
    return 1 if failed else 0


def run_all(runs, root, supplies, args):
    """Every run, args.jobs at a time, each row printed to stderr as it ends."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(execute, run, root, supplies[run.corner], args.extracted,
                               run.reference) for run in runs]
        for future in concurrent.futures.as_completed(futures):
            cells, _ = row(future.result())
            print("  ".join(cells), file=sys.stderr, flush=True)
        results = [future.result() for future in futures]
    return results


if __name__ == "__main__":
    sys.exit(main())
