"""Signed frequency error after the 27 C trim, split into the model's terms.

    python3 -m design.budget [--signoff DIR] [--values CSV] [--run DIR] [--jobs N] [--out doc/budget.md]

The model is fitted from block runs on the extracted core (model.fit) at
each corner's trim point (27 C, 1.2 V) and at the points of the range row.
Each term is the frequency change that one parameter's move from the trim
point to the point gives, first order from the model's half-period
equation. The whole-circuit figures come from the sign-off run's
spec/values.csv.
"""

import argparse
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from meas import deck, loops, raw, signoff_run, wave
from model import fit

ROOT = deck.ROOT
TARGET_HZ = 16e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.32)
CODES = 64
STRING_CODES = (4, 28, 60)
MAX_JOBS = 3
# step of the central difference, as a share of each parameter's move
STEP = 1e-4

# term: the fields of model.fit.Parameters that it moves; R at the code
# follows r0, r28 and r63 together
TERMS = (
    ("R", ("r0", "r28", "r63")),
    ("C", ("c",)),
    ("comparator delay", ("comp_delay",)),
    ("comparator offset", ("comp_offset",)),
    ("V-to-I offset", ("vtoi_offset",)),
    ("mirror ratio", ("k",)),
    ("start level", ("start_level",)),
    ("latch delay", ("latch_delay",)),
)

FAILURES = (fit.FitError, deck.DeckError, loops.NetlistError, raw.RawError, wave.WaveError,
            signoff_run.RunError, OSError, subprocess.TimeoutExpired, ValueError)


class BudgetError(RuntimeError):
    pass


# arithmetic

def frequency_hz(parameters, code):
    return 1.0 / (2.0 * parameters.half_period(code))


def moved(trim, point, fields, share):
    """trim with the given fields moved by share of the way to point."""
    return replace(trim, **{name: getattr(trim, name) + share * (getattr(point, name) - getattr(trim, name))
                            for name in fields})


def term_pct(trim, point, fields, code, step=STEP):
    """Signed frequency change in % from moving fields from trim to point, first order."""
    rising = moved(trim, point, fields, step).half_period(code)
    falling = moved(trim, point, fields, -step).half_period(code)
    slope = (rising - falling) / (2.0 * step)
    return -100.0 * slope / trim.half_period(code)


def split(trim, point, code):
    """Every term at a point, in the order of TERMS."""
    return {name: term_pct(trim, point, fields, code) for name, fields in TERMS}


def change_pct(trim, point, code):
    """The model's own frequency change from trim to point, from its equation."""
    return 100.0 * (trim.half_period(code) / point.half_period(code) - 1.0)


def error_pct(hertz):
    return 100.0 * (hertz / TARGET_HZ - 1.0)


def drift_pct(error, trim_mhz):
    """Change from the trim point, from the error after trim at the point and the frequency at trim."""
    return 100.0 * ((1.0 + error / 100.0) * TARGET_HZ / (trim_mhz * 1e6) - 1.0)


def nearest_code(parameters):
    """Code nearest 16 MHz by the model's equation."""
    return min(range(CODES), key=lambda code: (abs(frequency_hz(parameters, code) - TARGET_HZ), code))


def string_drift_pct(trim, point, code):
    return 100.0 * (point.resistance(code) / trim.resistance(code) - 1.0)


def worst(values):
    """The value farthest from zero, signed; the first of equals."""
    values = list(values)
    if not values:
        raise BudgetError("no values to pick the worst of")
    return max(values, key=abs)


# runs

@dataclass
class Point:
    corner: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.temp:g}C_{self.vdd:g}V"

    @property
    def trim(self):
        return self.temp == TRIM_TEMP and self.vdd == TRIM_VDD


def points():
    found = []
    for corner in CORNERS:
        found.append(Point(corner, TRIM_TEMP, TRIM_VDD))
        found += [Point(corner, temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
    return found


def fit_point(job):
    point, folder = job
    setting = fit.local_setting(point.corner, temp=point.temp, vdd=point.vdd, run_dir=folder, extracted=True)
    setting.run_dir.mkdir(parents=True, exist_ok=True)
    parameters = fit.fit(setting)
    parameters.save(setting.run_dir / "parameters.json")
    return parameters


def fit_all(jobs_list, jobs):
    if jobs <= 1:
        return [fit_point(job) for job in jobs_list]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(fit_point, jobs_list))


def model_trim(parameters, folder):
    """Code nearest 16 MHz among the model's runs, starting from the equation's code."""
    tried = {}

    def run(code):
        if 0 <= code < CODES and code not in tried:
            tried[code] = fit.frequency(parameters, code=code, folder=folder / f"code{code}")

    best = nearest_code(parameters)
    for _ in range(CODES):
        run(best - 1)
        run(best)
        run(best + 1)
        pick = min(tried, key=lambda code: (abs(tried[code] - TARGET_HZ), code))
        if pick == best:
            return best, tried
        best = pick
    raise BudgetError("the model's trim did not settle")


# report

def signed(value, digits=3):
    return f"{value:+.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def render(results, trims, whole, provenance):
    term_names = [name for name, _ in TERMS]
    main_rows = []
    for result in results:
        point = result["point"]
        main_rows.append([point.corner, f"{point.temp:g}", f"{point.vdd:g}",
                          *[signed(result["terms"][name]) for name in term_names],
                          signed(result["sum"]), signed(result["change"]), signed(result["whole_change"]),
                          signed(result["model_error"]), signed(result["range"])])

    trim_rows = []
    for corner in CORNERS:
        trim = trims[corner]
        trim_rows.append([corner, str(trim["code"]), f"{trim['hertz'] / 1e6:.4f}", signed(trim["residual"]),
                          str(whole["codes"][corner]), f"{whole['trim_mhz'][corner]:.4f}",
                          signed(error_pct(whole["trim_mhz"][corner] * 1e6)),
                          "same" if trim["code"] == whole["codes"][corner] else
                          f"model {trim['code'] - whole['codes'][corner]:+d}"])

    differ = [corner for corner in CORNERS if trims[corner]["code"] != whole["codes"][corner]]
    code_note = ""
    if differ:
        code_note = (f"\nAt {' and '.join(differ)} the two codes differ, so the errors after trim of the model and of "
                     "the whole circuit are taken at different codes there. The changes from the trim point do "
                     "not depend on the residual and are compared at each code's own trim point.\n")

    summary_rows = []
    for corner in CORNERS:
        mine = [result for result in results if result["point"].corner == corner]
        summary_rows.append([corner, signed(worst(result["sum"] for result in mine)),
                             signed(worst(result["change"] for result in mine)),
                             signed(worst(result["whole_change"] for result in mine)),
                             signed(worst(result["model_error"] for result in mine)),
                             signed(worst(result["range"] for result in mine))])

    string_rows = []
    for result in results:
        point = result["point"]
        string_rows.append([point.corner, f"{point.temp:g}", f"{point.vdd:g}",
                            *[signed(result["string"][code]) for code in STRING_CODES]])

    text = f"""# Frequency error budget

Generated by `make budget` (`design/budget.py`) at commit {provenance['commit']}. Do not edit it by hand.

Each term is the signed frequency change, in %, that one parameter of the model gives when it moves from
its value at the trim point (27 °C, 1.2 V, the same corner) to its value at the point. It is taken to
first order from the model's half-period equation

    T/2 = C·(VREF + comparator offset − start level) / (k·(VREF + V-to-I offset)/R)
          + comparator delay + latch delay

at the model's trimmed code of the corner. The parameters come from block runs through `model.fit` at each
corner and point, with the drawn core as extracted. C is the ramp node's whole capacitance, wiring
included, R is the string at the trimmed code and k is the mirror ratio. The comparator offset is its
effective threshold, the DC one plus the overdrive that its delay needs at the ramp's slope, and its delay
is the part that does not depend on the slope, both from loop runs at three currents, so the two terms
partly take each other's share, and their sum is the comparator's whole term. The model column is the model's
own change from its trim point, run as the model alone at that code, so that it shows what the first-order
split leaves out. The whole-circuit change is the same change of the transistors, from the frequency of
the trimmed code in the trim search at 27 °C and 1.2 V (3 periods) to the `range` run at the point
(4 periods). The last two columns are errors against 16 MHz after the trim: the model's, with its own
code, and the `range` row of the whole circuit, with the code of its own trim search.

The whole-circuit figures are from {provenance['signoff']}. The model figures are from `make budget` at
commit {provenance['commit']}.

## Trim at 27 °C and 1.2 V

The model's code is the one nearest 16 MHz among the model's runs at the code that its equation gives and
at the neighbours of the best run. The whole-circuit code is the one that `range` printed at every point of
the corner.

{table(["corner", "model code", "model (MHz)", "model residual (%)", "whole-circuit code",
        "whole circuit (MHz)", "whole-circuit residual (%)", "codes"], trim_rows)}
{code_note}
## Terms at each point

Every figure is a frequency change or error in %.

{table(["corner", "temp (°C)", "VDD (V)", *term_names, "sum", "model", "whole circuit",
        "model after trim", "whole circuit after trim"], main_rows)}

## Worst case at each corner

The figure farthest from zero in each column over the six points of the corner, signed. The
specification's limit after trim is ±3 %.

{table(["corner", "sum of terms", "model", "whole circuit", "model after trim", "whole circuit after trim"],
       summary_rows)}

## String drift at codes 4, 28 and 60

R at each code against its value at the trim point, in %, from the string runs of the same fits. The model
takes R as linear between the string's runs at codes 0, 28 and 63.

{table(["corner", "temp (°C)", "VDD (V)", *[f"code {code}" for code in STRING_CODES]], string_rows)}

The block runs and the model runs of this page took {provenance['cpu_minutes']:.1f} CPU-minutes.
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default=str(signoff_run.FOLDER), help="folder of the sign-off run")
    parser.add_argument("--values", help="values.csv in place of the sign-off run's own")
    parser.add_argument("--run", default=str(ROOT / "build" / "budget"), help="run folder")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"fits at once, at most {MAX_JOBS}")
    parser.add_argument("--out", default=str(ROOT / "doc" / "budget.md"))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        print(f"error: budget: --jobs must be 1 to {MAX_JOBS}", file=sys.stderr)
        return 1
    started = time.time()
    run_dir = Path(args.run)
    try:
        signoff = signoff_run.Run(args.signoff, args.values)
        whole = {"codes": {corner: signoff.code("range", corner) for corner in CORNERS}}
        whole["trim_mhz"] = {corner: signoff.search_mhz("range", corner, whole["codes"][corner])
                             for corner in CORNERS}
        whole["range"] = {(point.corner, point.temp, point.vdd):
                          signoff.value("freq_range", signoff_run.where(point.corner, point.temp, point.vdd)).value
                          for point in points() if not point.trim}
        commit = signoff_run.commit()
        label = signoff.label(commit)

        every = points()
        parameters = fit_all([(point, run_dir / point.corner / point.name) for point in every], args.jobs)
        fitted = {(point.corner, point.temp, point.vdd): found for point, found in zip(every, parameters)}

        trims = {}
        for corner in CORNERS:
            trim = fitted[(corner, TRIM_TEMP, TRIM_VDD)]
            code, tried = model_trim(trim, run_dir / corner / "trim")
            trims[corner] = {"code": code, "hertz": tried[code], "residual": error_pct(tried[code]),
                             "parameters": trim}

        results = []
        for point in every:
            if point.trim:
                continue
            trim = trims[point.corner]
            code = trim["code"]
            found = fitted[(point.corner, point.temp, point.vdd)]
            hertz = fit.frequency(found, code=code, folder=run_dir / point.corner / point.name / "model")
            terms = split(trim["parameters"], found, code)
            results.append({"point": point, "terms": terms, "sum": sum(terms.values()),
                            "change": 100.0 * (hertz / trim["hertz"] - 1.0),
                            "model_error": error_pct(hertz),
                            "range": whole["range"][(point.corner, point.temp, point.vdd)],
                            "whole_change": drift_pct(whole["range"][(point.corner, point.temp, point.vdd)],
                                                      whole["trim_mhz"][point.corner]),
                            "string": {string_code: string_drift_pct(trim["parameters"], found, string_code)
                                       for string_code in STRING_CODES}})
    except FAILURES + (BudgetError,) as error:
        print(f"error: budget: {error}", file=sys.stderr)
        return 1

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage) / 60.0
    text = render(results, trims, whole, {"commit": commit, "signoff": label, "cpu_minutes": cpu})
    Path(args.out).write_text(text)
    print(text)
    print(f"budget: {time.time() - started:.0f} s of wall time, {cpu:.1f} CPU-minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
