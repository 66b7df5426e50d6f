"""Write doc/datasheet.md and its plots from the sign-off run, model fits and own whole-circuit runs.

    python3 -m doc.datasheet [--signoff DIR] [--values CSV] [--run DIR] [--jobs N] [--replot]

The model is fitted from block runs on the extracted core (model.fit) at
every temperature and supply that a plot shows. --replot draws the pages
again from the records of the last run in the run folder.
"""

import argparse
import json
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from design import budget
from meas import deck, raw, signoff_run, wave
from meas.whole import STARTUP, Setting
from model import fit

ROOT = deck.ROOT
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "agrin_tick.limits.toml"
PENDING = ROOT / "signoff" / "pending"
GDS = ROOT / "build" / "gds" / "core.gds"
CORNERS = budget.CORNERS
TARGET_MHZ = 16.0
TRIM_TEMP = budget.TRIM_TEMP
TRIM_VDD = budget.TRIM_VDD
TEMPS = [*range(-40, 121, 10), 125]
SUPPLIES = [1.08, 1.12, 1.16, 1.2, 1.24, 1.28, 1.32]
IDD_SUPPLIES = [1.08, 1.2, 1.32]
IDD_CODE = 28
CODES = 64
MAX_JOBS = 3
STARTUP_STOP = "1.6u"
# the start-up run's settled period is the median of its last periods
SETTLED_PERIODS = 8
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
FAILURES = budget.FAILURES


class DatasheetError(RuntimeError):
    pass


# reading the sign-off run

def limits():
    with open(LIMITS, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def pending_rows(path=PENDING):
    """Rows of signoff/pending as (key, reason)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def statuses(table_path):
    """Status of each row in the sign-off run's spec/table.md, by the row's about text."""
    path = Path(table_path)
    if not path.exists():
        raise signoff_run.RunError(f"no {path}; {signoff_run.MAKE_IT}")
    found = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            found[cells[0]] = cells[7]
    if not found:
        raise signoff_run.RunError(f"{path} holds no row")
    return found


def short_status(text):
    for word in ("met", "missed", "not measured"):
        if text.startswith(word):
            return word + (" (stretch)" if "stretch" in text else "")
    raise signoff_run.RunError(f"unknown status '{text}' in the sign-off table")


# electrical characteristics: row, parameter, conditions
CHARACTERISTICS = (
    ("freq_trim", "Frequency after trim", "tt, 27 °C, 1.2 V, code of the trim search"),
    ("freq_range", "Frequency error after the 27 °C trim", "every corner at -40, 27 and 125 °C and 1.08 and 1.32 V"),
    ("freq_range_1pct", "Frequency error after the 27 °C trim (stretch)", "as above"),
    ("function", "Frequency at code 28, untrimmed", "every corner"),
    ("pushing", "Supply pushing, 1.08 to 1.32 V", "every corner at -40 and 125 °C, trimmed code"),
    ("duty", "Duty cycle", "every corner, code 28"),
    ("duty_mismatch", "Duty cycle in mismatch", "tt, 16 fixed seeds, code 28"),
    ("startup", "First full-swing CLK edge after EN", "every corner at -40 and 125 °C"),
    ("idd", "Supply current", "tt, 1.2 V, 27 °C, code 28"),
    ("pm_vtoi", "Phase margin of the V-to-I loop", "every corner"),
    ("pm_rcasc", "Phase margin of the regulated cascodes", "every corner, worst of output A and the reference side"),
    ("jitter", "Period jitter, rms, estimate from .noise (stretch)", "every corner"),
    ("model", "Model frequency against the transistors", "every corner, code 28"),
)
UNITS = {"uA": "µA", "deg": "°"}
DIGITS = {"MHz": 3, "%": 3, "%/V": 2, "ns": 0, "uA": 1, "deg": 1, "ps": 1}
# open items of the pending list that the datasheet states as limitations
DESIGN_ITEMS = ("review_", "por_")


def number(value, digits=None):
    return f"{value:.4g}" if digits is None else f"{value:.{digits}f}"


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])} {unit}"
    if "min" in row:
        return f"at least {number(row['min'])} {unit}"
    return f"at most {number(row['max'])} {unit}"


def characteristics(run, limit_rows, status_by_about, pending_keys):
    """Rows of the electrical characteristics; a missing row fails unless it is pending."""
    rows = []
    for name, parameter, conditions in CHARACTERISTICS:
        limit = limit_rows[name]
        bench = limit["figure"].partition(".")[0]
        status = short_status(status_by_about.get(limit["about"], "not measured"))
        try:
            values = run.rows(name)
        except signoff_run.RunError:
            if f"agrin_tick:spec:{name}" not in pending_keys:
                raise
            rows.append({"name": name, "parameter": parameter, "conditions": conditions, "min": "", "typ": "",
                         "max": "", "unit": UNITS.get(limit["unit"], limit["unit"]), "limit": limit_text(limit),
                         "status": "not measured (pending)", "source": "not in the sign-off run"})
            continue
        digits = DIGITS.get(limit["unit"])
        numbers = [value.value for value in values]
        typical = [value.value for value in values if value.where == "tt"]
        corners = []
        for value in values:
            corner = value.where.split()[0]
            if corner not in corners:
                corners.append(corner)
        rows.append({"name": name, "parameter": parameter, "conditions": conditions,
                     "min": number(min(numbers), digits), "typ": number(typical[0], digits) if typical else "",
                     "max": number(max(numbers), digits), "unit": UNITS.get(limit["unit"], limit["unit"]),
                     "limit": limit_text(limit), "status": status,
                     "source": f"sign-off run, {run.view(bench)}, {', '.join(corners)}"})
    return rows


# simulations

def corner_point(corner):
    point = deck.corner(corner)
    return float(point["temp"]), float(point["vdd"])


def fit_points():
    found = []
    for corner in CORNERS:
        temp, vdd = corner_point(corner)
        found.append((corner, TRIM_TEMP, TRIM_VDD))
        found += [(corner, float(step), vdd) for step in TEMPS]
        found += [(corner, temp, supply) for supply in SUPPLIES]
    return list(dict.fromkeys(found))


def point_name(temp, vdd):
    return f"{temp:g}C_{vdd:g}V"


def startup_deck(folder):
    """benches/startup.sp run on past READY: no stop at the first edge, READY saved."""
    text = STARTUP.read_text()
    changes = (
        (r"(?m)^stop when v\(clk_measured\).*\n", ""),
        (r"(?m)^tran (\S+) \S+$", rf"tran \1 {STARTUP_STOP}"),
        (r"(?m)^save v\(clk\) v\(en\) v\(vdd\) v\(clk_measured\)$", "save v(clk) v(en) v(vdd) v(ready)"),
        (r"(?m)^write startup\.raw v\(clk\) v\(en\) v\(vdd\)$", "write startup.raw v(clk) v(en) v(vdd) v(ready)"),
    )
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise DatasheetError(f"{STARTUP.relative_to(ROOT)} has {count} lines like '{pattern}', 1 expected")
    title, _, body = text.partition("\n")
    path = Path(folder) / "startup_ready.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{title}, run on past READY\n{body}")
    return path


def simulate(job):
    kind, corner, temp, vdd, folder = job
    folder = Path(folder)
    if kind == "fit":
        setting = fit.local_setting(corner, temp=temp, vdd=vdd, run_dir=folder, extracted=True)
        setting.run_dir.mkdir(parents=True, exist_ok=True)
        parameters = fit.fit(setting)
        parameters.save(folder / "parameters.json")
        return asdict(parameters)
    deck.VIEW["name"] = "extracted"
    setting = Setting.local(corner, temp, vdd, None, folder)
    if kind == "idd":
        found = setting.frequency(IDD_CODE, temp, vdd)
        return {"idd_ua": found["idd"] * 1e6, "freq_mhz": found["freq_hz"] / 1e6}
    table = setting.simulate(startup_deck(folder), folder / "run", temp, vdd, {}, "startup.raw")
    return {"raw": str((folder / "run" / "startup.raw").relative_to(ROOT)), "points": len(raw.trace(table, "time"))}


def run_all(jobs_list, jobs):
    if jobs <= 1:
        return [simulate(job) for job in jobs_list]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(simulate, jobs_list))


def records_of(run, run_dir, jobs):
    """Every simulation of the datasheet; returns the records that the pages are drawn from."""
    signoff_idd = {corner: run.figure("osc", corner, "idd_ua") for corner in CORNERS}
    whole_jobs = [("startup", "tt", *corner_point("tt"), run_dir / "startup")]
    for corner in CORNERS:
        temp, vdd = corner_point(corner)
        whole_jobs += [("idd", corner, temp, supply, run_dir / "idd" / corner / point_name(temp, supply))
                       for supply in IDD_SUPPLIES if supply != vdd]
    fit_jobs = [("fit", corner, temp, vdd, run_dir / "fit" / corner / point_name(temp, vdd))
                for corner, temp, vdd in fit_points()]
    # the long whole-circuit runs first, so that the fits fill in beside them
    results = run_all(whole_jobs + fit_jobs, jobs)
    whole = dict(zip([job[:4] for job in whole_jobs], results[:len(whole_jobs)]))
    fitted = {job[1:4]: fit.Parameters(**found) for job, found in zip(fit_jobs, results[len(whole_jobs):])}

    model = {}
    for corner in CORNERS:
        temp, vdd = corner_point(corner)
        trim = fitted[(corner, TRIM_TEMP, TRIM_VDD)]
        folder = run_dir / "model" / corner
        code, _ = budget.model_trim(trim, folder / "trim")
        curve = [fit.frequency(trim, code=step, folder=folder / "curve" / f"code{step}") / 1e6
                 for step in range(CODES)]
        temps = [fit.frequency(fitted[(corner, float(step), vdd)], code=code,
                               folder=folder / "temp" / point_name(step, vdd)) / 1e6 for step in TEMPS]
        supplies = [fit.frequency(fitted[(corner, temp, supply)], code=code,
                                  folder=folder / "supply" / point_name(temp, supply)) / 1e6 for supply in SUPPLIES]
        model[corner] = {"code": code, "curve_mhz": curve, "temp_mhz": temps, "supply_mhz": supplies}

    idd = {}
    for corner in CORNERS:
        temp, vdd = corner_point(corner)
        idd[corner] = [{"vdd": supply, "idd_ua": signoff_idd[corner] if supply == vdd else
                        whole[("idd", corner, temp, supply)]["idd_ua"], "signoff": supply == vdd}
                       for supply in IDD_SUPPLIES]
    return {"model": model, "idd": idd, "startup": whole[("startup", "tt", *corner_point("tt"))],
            "temps": TEMPS, "supplies": SUPPLIES}


# plots

def tag_figure(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100)
    size = path.stat().st_size
    if size > 120_000:
        raise DatasheetError(f"{path.relative_to(ROOT)} is {size // 1000} kB, more than 120 kB")
    return path


def plots(records, whole, tags):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    model = records["model"]
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})

    # frequency against temperature at each corner's supply, and against
    # supply at its temperature, with the range row's points
    for axis, steps, curve, label, tag, name in (
            ("temperature (°C)", records["temps"], "temp_mhz", "at {vdd:g} V", "temp", "freq_temp.png"),
            ("VDD (V)", records["supplies"], "supply_mhz", "at {temp:g} °C", "supply", "freq_supply.png")):
        figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
        for corner in CORNERS:
            temp, vdd = corner_point(corner)
            axes.plot(steps, model[corner][curve], color=COLOURS[corner],
                      label=f"{corner} {label.format(temp=temp, vdd=vdd)}, code {model[corner]['code']}")
            points = [(step if tag == "temp" else supply, TARGET_MHZ * (1 + error / 100))
                      for (held, step, supply), error in whole["range"].items()
                      if held == corner and (supply == vdd if tag == "temp" else step == temp)]
            if points:
                axes.plot(*zip(*points), "o", color=COLOURS[corner], markerfacecolor="none")
        band(axes)
        axes.set_xlabel(axis)
        axes.set_ylabel("frequency (MHz)")
        axes.legend(loc="lower center", fontsize=8)
        tag_figure(figure, tags[tag])
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        save(figure, name)
        pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        curve = model[corner]["curve_mhz"]
        code = whole["codes"][corner]
        axes.plot(range(CODES), curve, color=COLOURS[corner], label=f"{corner} (model)")
        axes.plot([code], [whole["trim_mhz"][corner]], "o", color=COLOURS[corner], markerfacecolor="none",
                  label=f"{corner}: code {code} of the trim search")
    axes.axhline(TARGET_MHZ, color="0.4", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency at 27 °C, 1.2 V (MHz)")
    axes.legend(fontsize=8)
    tag_figure(figure, tags["trim"])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "trim.png")
    pyplot.close(figure)

    table = raw.read(ROOT / records["startup"]["raw"])
    seconds = raw.trace(table, "time") * 1e9
    figure, stack = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 4.4))
    for axes, name in zip(stack, ("en", "clk", "ready")):
        axes.plot(seconds, raw.trace(table, f"v({name})"), color="tab:blue", linewidth=0.8)
        axes.set_ylabel(f"{name.upper()} (V)")
        axes.set_ylim(-0.1, 1.35)
    stack[-1].set_xlabel("time (ns)")
    tag_figure(figure, tags["startup"])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "startup.png")
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        temp, _ = corner_point(corner)
        rows = records["idd"][corner]
        axes.plot([row["vdd"] for row in rows], [row["idd_ua"] for row in rows], color=COLOURS[corner],
                  label=f"{corner} at {temp:g} °C")
        own = [row for row in rows if not row["signoff"]]
        theirs = [row for row in rows if row["signoff"]]
        axes.plot([row["vdd"] for row in own], [row["idd_ua"] for row in own], "s", color=COLOURS[corner])
        axes.plot([row["vdd"] for row in theirs], [row["idd_ua"] for row in theirs], "o", color=COLOURS[corner],
                  markerfacecolor="none")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("supply current (µA)")
    axes.legend(fontsize=8)
    tag_figure(figure, tags["idd"])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "supply_current.png")
    pyplot.close(figure)


def band(axes):
    for share in (-0.03, 0.03):
        axes.axhline(TARGET_MHZ * (1 + share), color="0.4", linestyle="--", linewidth=0.8)
    axes.axhline(TARGET_MHZ, color="0.4", linewidth=0.8)


# the page

def startup_figures(records):
    """First edge after EN, READY and the CLK edges before it, in the start-up run."""
    table = raw.read(ROOT / records["startup"]["raw"])
    seconds = raw.trace(table, "time")
    vdd = float(raw.trace(table, "v(vdd)")[0])
    enable = wave.crossings(seconds, raw.trace(table, "v(en)"), 0.5 * vdd, +1)
    if len(enable) == 0:
        raise DatasheetError("EN never rises in the start-up run")
    clk = raw.trace(table, "v(clk)")
    first = wave.first_edge(seconds, clk, vdd, enable[0])
    ready = wave.crossings(seconds, raw.trace(table, "v(ready)"), 0.5 * vdd, +1)
    ready = ready[ready > enable[0]]
    if len(ready) == 0:
        raise DatasheetError(f"READY does not rise within {STARTUP_STOP}s in the start-up run")
    edges = wave.full_swing_edges(seconds, clk, vdd, +1)
    periods = np.diff(edges[edges > enable[0]])
    if len(periods) < 2 * SETTLED_PERIODS:
        raise DatasheetError(f"{len(periods)} CLK periods in the start-up run, {2 * SETTLED_PERIODS} needed")
    return {"first_ns": first * 1e9, "ready_ns": (ready[0] - enable[0]) * 1e9,
            "edges_before_ready": int(np.sum((edges > enable[0]) & (edges < ready[0]))),
            "first_period_ns": periods[0] * 1e9,
            "settled_period_ns": float(np.median(periods[-SETTLED_PERIODS:])) * 1e9}


def core_size():
    import klayout.db as db

    if not GDS.exists():
        raise DatasheetError(f"no {GDS.relative_to(ROOT)}; run make gds")
    layout = db.Layout()
    layout.read(str(GDS))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def readable(reason):
    """A pending reason without its pointers to project files."""
    return re.sub(r"\s*\((?:doc|signoff)/[^()]*\)", "", reason).strip()


def page(records, whole, rows, provenance):
    model = records["model"]
    start = records["startup_figures"]
    width, height = records["core_um"]
    ports = [
        ("VDD, VSS", "supply", "1.08 to 1.32 V and ground"),
        ("EN", "input", "high to run. Low turns the bias off, holds CLK low and clears READY. "
                        "A falling EN takes effect at the next CLK fall"),
        ("VREF", "input", "0.3 V reference, filtered on the IP"),
        ("T5 to T0", "input", "trim code, static"),
        ("CLK", "output", "full-swing clock into 50 fF and one kit cell input"),
        ("READY", "output", "rises on the 16th CLK cycle after EN. Cleared while EN is low, while no current "
                            "flows, and while the power-on clear is asserted"),
    ]
    conditions = [
        ("Supply voltage VDD", "1.08", "1.2", "1.32", "V"),
        ("Temperature", "-40", "27", "125", "°C"),
        ("Reference VREF", "", "0.3", "", "V"),
        ("VREF source resistance", "1", "10", "50", "kΩ"),
        ("CLK load", "", "50 fF and one kit cell input", "", ""),
        ("Trim code T5 to T0", "0", "", "63", ""),
    ]
    characteristic_rows = [[row["parameter"], row["conditions"], row["min"], row["typ"], row["max"], row["unit"],
                            row["limit"], row["status"], row["source"]] for row in rows]
    codes = []
    for corner in CORNERS:
        code = whole["codes"][corner]
        at_code = model[corner]["curve_mhz"][code]
        codes.append([corner, str(code), f"{whole['trim_mhz'][corner]:.4f}", f"{at_code:.4f}",
                      f"{100 * (at_code / whole['trim_mhz'][corner] - 1):+.2f}", str(model[corner]["code"])])
    unmet = [row for row in rows if not row["status"].startswith("met")]
    gaps = [100 * (model[corner]["curve_mhz"][whole["codes"][corner]] / whole["trim_mhz"][corner] - 1)
            for corner in CORNERS]
    moved = [corner for corner in CORNERS if model[corner]["code"] != whole["codes"][corner]]
    model_note = (f"At the codes that the trim search took, the model differs from the transistors by "
                  f"{min(gaps):+.2f} to {max(gaps):+.2f} %. The model row holds it within ±1 % at code 28, and the "
                  "fit's loop runs at 0.8, 1.0 and 1.2 times the code-28 current, which spans these codes. ")
    if moved:
        model_note += (f"The model's own trim therefore takes other codes at {' and '.join(moved)}, and the model's "
                       "curves of frequency against temperature and supply are drawn at the model's own codes.")
    else:
        model_note += "The model's own trim takes the same codes."
    review = [(key, reason) for key, reason in provenance["pending"] if key.startswith(DESIGN_ITEMS)]
    idd_rows = [[corner, f"{row['vdd']:g}", f"{row['idd_ua']:.1f}",
                 "sign-off run" if row["signoff"] else "`make datasheet`"]
                for corner in CORNERS for row in records["idd"][corner]]

    limitations = []
    for row in unmet:
        limitations.append(f"- {row['parameter']}: {row['status']}"
                           + (f", {row['min']} to {row['max']} {row['unit']} against {row['limit']}"
                              if row["min"] else "") + ".")
    for item in provenance["failed"]:
        name = item["name"]
        if name.startswith("pending/"):
            limitations.append(f"- The sign-off run fails because the pending list still holds the row "
                               f"{name.partition('/')[2]}, which the run met.")
        elif name not in {row["name"] for row in rows}:
            about = provenance["limits"].get(name, {}).get("about", name)
            limitations.append(f"- {about[:1].upper()}{about[1:]}: not measured. Pending: "
                               f"{item.get('pending', item['text'])}.")
    for key, reason in review:
        limitations.append(f"- {key}: {readable(reason)}.")

    return f"""# agrin-tick datasheet

Generated by `make datasheet` (`doc/datasheet.py`) at commit {provenance['commit']}. Do not edit it by hand.

agrin-tick is a 16 MHz trimmed RC relaxation oscillator for IHP SG13G2, built from sg13_lv devices at
1.2 V. It is the free-running clock of an optical transceiver's management controller and loss-of-signal
timers, and the fallback clock when the reference crystal is absent. After one trim at 27 °C its frequency
must stay within ±3 % of 16 MHz from 1.08 to 1.32 V and from -40 to 125 °C at every process corner.

A current VREF/R, set by a V-to-I converter across a trimmed string of rppd and rhigh, is mirrored by a
symmetric regulated cascode into two 2 pF capacitors in turn. When a ramp crosses VREF its comparator
flips a reset-dominant latch, which steers the current to the other capacitor and resets the first. Each
half period is therefore R·C plus the comparator and latch delays, and VREF cancels to first order. The
6-bit code T5 to T0 sets R. Control logic, placed and routed in kit cells, decodes the code, waits for the CLK
fall before it stops the clock, and counts 16 CLK cycles before it raises READY. A power-on clear holds the
latch and the counter until the supply and VREF are present.

## Ports

{table(["port", "direction", "description"], ports)}

## Operating conditions

{table(["parameter", "min", "typ", "max", "unit"], conditions)}

The testbenches drive VREF from 10 kΩ, and `make vref-impedance` moved the frequency by at most 0.003 % at
1 and 50 kΩ. EN is driven with 1 ns edges through 1 kΩ.

## Electrical characteristics

The figures are those of the sign-off run, over the corners and points named. Typical is the tt corner's
figure where the row has one. The limits are the specification's, and the status is the sign-off's.

{table(["parameter", "conditions", "min", "typ", "max", "unit", "limit", "status", "source"],
       characteristic_rows)}

## Frequency against temperature

![Frequency against temperature](freq_temp.png)

The lines are the model after its own trim at 27 °C and 1.2 V at each corner's process, with each corner
at its own supply. The model has no temperature terms of its own, so it is fitted again from block runs of
the extracted core at every 10 °C step from -40 to 120 °C and at 125 °C ({len(records['temps'])} fits a
corner). The circles are the `range` row of the sign-off run at the same supply (extracted core, the code
of its own trim search). The dashed lines are the ±3 % limit. The frequency error budget splits the
error at each corner and point into its terms.

## Frequency against supply

![Frequency against supply](freq_supply.png)

The lines are the model after its own trim, at each corner's own temperature, fitted at every 40 mV from
1.08 to 1.32 V. The circles are the `range` row of the sign-off run at the same temperature.

## Trim

The code is found once per part at 27 °C and 1.2 V. CLK is measured at codes 0 and 63, and the period,
which is linear in the code, gives the predicted code. That code and its neighbour on the side of its error
are measured, and the other neighbour too unless the two bracket 16 MHz. The code nearest 16 MHz is kept,
and whenever a neighbour is nearer, the search moves to it and measures its other neighbour. The code is
then applied on T5 to T0 and held static. R spans 0.785 to 1.295 of its nominal value in steps of 0.81 %,
so the error left by the trim is at most about half a step.

![Trim curve](trim.png)

The lines are the model at every code at 27 °C and 1.2 V. Each circle is the code that the whole circuit's
trim search took in the sign-off run (extracted core), at the frequency that the search measured.

{table(["corner", "code of the trim search", "whole circuit (MHz)", "model at that code (MHz)",
        "model − whole circuit (%)", "model's own code"], codes)}

{model_note}

## Start-up and READY

![Start-up waveform](startup.png)

The IP starts from EN low, where CLK and READY are held low and the bias is off. In this run (extracted
core, tt, code 28, EN rising at 100 ns from the settled disabled state, at commit {provenance['commit']}) the first
full-swing CLK edge came
{start['first_ns']:.0f} ns after EN and READY rose {start['ready_ns']:.0f} ns after EN, after
{start['edges_before_ready']} full-swing CLK edges. The first edge comes as soon from any state that EN low
or a power-up leaves: from rest, with EN low again for 0.1 or 0.4 µs, and with EN raised 0.5 µs after a
100 ns supply ramp from 0 V, it came 86 to 168 ns after EN at every corner and both temperature ends
(`startup` row, `signoff sim` on the extracted core at commit be15d19). The first CLK periods after EN can
be shorter than the settled period: in this run the first period was {start['first_period_ns']:.1f} ns
against a settled {start['settled_period_ns']:.1f} ns. The start-up block kicks the V-to-I loop out of its zero-current
state. When EN falls, the clock
stops at the next CLK fall, so no runt pulse is sent, and READY is cleared at once. READY is also cleared
when the bias current is lost and when VREF is lost, where the power-on clear's VREF-present check acts
first (206 ns after the loss at tt on the extracted core), and CLK then stops.

## Power-on clear

The power-on clear holds the latch in reset and clears the READY counter until the supply has risen past
about 0.98 to 0.99 V with VREF present. `make por` (schematic, every corner at both temperature ends,
commit be15d19) released it at 0.982 to 0.992 V on 1 ms and 10 ms ramps with 23 to 29 mV of hysteresis,
and found its clear valid from a supply of 0.05 to 0.13 V up. With VREF at 0 V it is never released, and
with VREF late it is released when VREF arrives. A supply guard that does not read VREF's value holds the
clear while VREF rises in proportion to the supply, and releases it between 0.78 and 1.04 V over every
process and passive corner from -40 to 125 °C (`benches/blocks/por_dc.sp`, schematic, commit 1d0e70d). Its
bias is off while EN is low, and it settles within 79 ns of EN. With EN tied high and the supply ramped,
READY follows at least 16 CLK edges.

## Supply current

![Supply current](supply_current.png)

The supply current is the average over whole periods of free-running CLK at code 28 into its load, at each
corner's own temperature (extracted core). Circles are the `osc` runs of the sign-off run, squares are own
runs of `make datasheet`.

{table(["corner", "VDD (V)", "current (µA)", "run"], idd_rows)}

With EN low the IP drew 0.047 µA at tt, 4.83 µA at ff_hot and 1.4 nA at ss_cold in `make en-low`
(schematic, commit be15d19, CLK into 50 fF and one kit cell input). The limit of 1 µA applies at tt alone.

## Layout and integration

![Layout of the core](layout.png)

The core (mirror, steering and reset switches, both capacitors and both comparators) is drawn in Magic
with the kit's device generators and measures {width:.1f} by {height:.1f} µm (`make layout-plot`, drawn from
`make gds` at commit {provenance['commit']}). The mirror sits above the two capacitors, each capacitor over
its comparator, with the supply rails on Metal3 at both sides and the ports on Metal4 at the left and
bottom edges. The V-to-I converter, string, start-up block, latch, buffer, power-on clear and control
logic are not drawn yet and are simulated as schematic.

VREF must be a 0.3 V reference, which the IP filters itself. The trim code must be static while EN is
high. CLK is sized for 50 fF and one kit cell input. EN may be tied high, and the power-on clear then
holds READY low until the supply and VREF are present, except with a VREF that rises with the supply in
proportion to it, where READY can rise below the power-on threshold (see below).

## Views and runs

Every figure names its view. The extracted core is the drawn core (mirror, steering and reset switches,
both capacitors and both comparators) as extracted by Magic, capacitance only, with the rest of the IP as
schematic (sg13_lv transistors, the kit's resistors and capacitors, junction areas and estimated wire
loads). Model figures come from the Verilog-A model, fitted from block runs of the extracted core at the
same corner, temperature and supply. The corners are tt (1.2 V, 27 °C), ss_cold (ss with res and cap wcs,
1.08 V, -40 °C) and ff_hot (ff with res and cap bcs, 1.32 V, 125 °C).

The sign-off figures come from {provenance['signoff']}, verdict {provenance['verdict']}. The model
figures and the own whole-circuit runs come from `make datasheet` at commit {provenance['commit']}, which
took {provenance['cpu_minutes']:.1f} CPU-minutes.

## Not met or not measured

{chr(10).join(limitations) if limitations else "Every row of the sign-off run is met."}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default=str(signoff_run.FOLDER), help="folder of the sign-off run")
    parser.add_argument("--values", help="values.csv in place of the sign-off run's own")
    parser.add_argument("--run", default=str(ROOT / "build" / "datasheet"), help="run folder")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"simulations at once, at most {MAX_JOBS}")
    parser.add_argument("--replot", action="store_true", help="draw again from the last records")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        print(f"error: datasheet: --jobs must be 1 to {MAX_JOBS}", file=sys.stderr)
        return 1
    started = time.time()
    run_dir = Path(args.run)
    records_path = run_dir / "records.json"
    try:
        run = signoff_run.Run(args.signoff, args.values)
        pending = pending_rows()
        rows = characteristics(run, limits(), statuses(run.folder / "spec" / "table.md"),
                               {key for key, _ in pending})
        whole = {"codes": {corner: run.code("range", corner) for corner in CORNERS}}
        whole["trim_mhz"] = {corner: run.search_mhz("range", corner, whole["codes"][corner]) for corner in CORNERS}
        whole["range"] = {(value.where.split()[0], *point_of(value.where)): value.value
                          for value in run.rows("freq_range")}
        # the run's report is read before the long runs, which need it at the end
        run.stale_inputs()
        if args.replot:
            if not records_path.exists():
                raise DatasheetError(f"no {records_path}; run make datasheet without --replot first")
            records = json.loads(records_path.read_text())
        else:
            commit = signoff_run.commit()
            records = records_of(run, run_dir, args.jobs)
            usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
            records["cpu_minutes"] = sum(item.ru_utime + item.ru_stime for item in usage) / 60.0
            records["commit"] = commit
            records["startup_figures"] = startup_figures(records)
            records["core_um"] = core_size()
            records_path.write_text(json.dumps(records, indent=1) + "\n")
        label = run.label(records["commit"])
        tag = f"make datasheet at {records['commit']}"
        tags = {"temp": f"lines: model fitted on the extracted core ({tag}); circles: extracted core, sign-off run",
                "supply": f"lines: model fitted on the extracted core ({tag}); circles: extracted core, sign-off run",
                "trim": f"lines: model ({tag}); circles: extracted core, trim search of the sign-off run",
                "startup": f"extracted core, tt, code 28, benches/startup.sp run on ({tag})",
                "idd": f"extracted core; circles: sign-off run, squares: {tag}"}
        plots(records, whole, tags)
        report = run.report()
        failed = [item for item in report.get("checks", {}).get("spec", {}).get("items", [])
                  if item.get("status") == "fail"]
        provenance = {"commit": records["commit"], "cpu_minutes": records["cpu_minutes"], "signoff": label,
                      "verdict": report.get("verdict", "not given"), "pending": pending, "failed": failed,
                      "limits": limits()}
        (DOC / "datasheet.md").write_text(page(records, whole, rows, provenance))
    except FAILURES + (budget.BudgetError, DatasheetError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {time.time() - started:.0f} s of wall time, {records['cpu_minutes']:.1f} CPU-minutes "
          "of simulation", file=sys.stderr)
    return 0


def point_of(place):
    """(temp, vdd) of a where text such as "tt temp=-40 vdd=1.08"."""
    found = dict(re.findall(r"(temp|vdd)=([-+0-9.eE]+)", place))
    if set(found) != {"temp", "vdd"}:
        raise signoff_run.RunError(f"'{place}' names no temperature and supply")
    return float(found["temp"]), float(found["vdd"])


if __name__ == "__main__":
    sys.exit(main())
