"""Fit the Verilog-A model from block runs at one corner and compare it with the transistors.

    python3 -m model.fit [--corner C] [--temp T] [--vdd V] [--process P] [--passives R]
        [--extracted] [--run DIR] [--parameters]

Under signoff the corner, the point and the run folder come from the
SIGNOFF_* variables, and the models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Only model_mhz, xtor_mhz and err_pct are printed on
stdout, or the fitted parameters with --parameters, which skips the model
and the whole circuit. The model is build/model/agrin_tick.osdi, which
make builds.

From other records, the model alone at any code::

    from model import fit

    setting = fit.local_setting("ss_cold", temp=-40, vdd=1.08, run_dir="build/budget/ss_cold")
    parameters = fit.fit(setting)
    parameters.save("build/budget/ss_cold/parameters.json")
    hertz = fit.frequency(parameters, code=40, folder="build/budget/ss_cold/code40")

fit.fit makes the block runs at the setting's corner and point, and
fit.frequency runs the model at that point unless given another temperature
or supply (the model has no temperature terms of its own, so a temperature
sweep fits at each temperature). Parameters.load reads a saved fit back.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from meas import deck, loops, raw, wave
from meas.whole import Setting

ROOT = deck.ROOT
BENCHES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "agrin_tick.osdi"
VREF = 0.3
CODE = 28
PERIODS = 4
# halves of the loop run that are measured, after its first period settles
LOOP_HALVES = 4
# loop currents against the V-to-I's at code 28; codes 8 and 56, the trim
# codes at ss_cold and ff_hot, draw about 1.19 and 0.82 times its current
LOOP_SCALES = (0.8, 1.0, 1.2)
MIN_DELAY = 50e-12


class FitError(RuntimeError):
    pass


@dataclass
class Parameters:
    """Model parameters of one corner and point, in SI units."""

    r0: float
    r28: float
    r63: float
    k: float
    c: float
    vtoi_offset: float
    comp_offset: float
    comp_delay: float
    latch_delay: float
    start_level: float
    current: float
    temp: float
    vdd: float

    def resistance(self, code):
        """R at a trim code, piecewise linear through the string's runs at codes 0, 28 and 63."""
        if not 0 <= code <= 63:
            raise FitError(f"code {code} is outside 0 to 63")
        if code <= CODE:
            return self.r0 + (self.r28 - self.r0) * code / CODE
        return self.r28 + (self.r63 - self.r28) * (code - CODE) / (63 - CODE)

    def model(self, code=CODE):
        """The .model parameters of the Verilog-A module at a code."""
        return {"r": self.resistance(code), "k": self.k, "c": self.c, "vtoi_offset": self.vtoi_offset,
                "comp_offset": self.comp_offset, "comp_delay": self.comp_delay,
                "latch_delay": self.latch_delay, "start_level": self.start_level}

    def half_period(self, code=CODE):
        """The model's half period from its equations."""
        values = self.model(code)
        current = values["k"] * (VREF + values["vtoi_offset"]) / values["r"]
        swing = VREF + values["comp_offset"] - values["start_level"]
        return values["c"] * swing / current + values["comp_delay"] + values["latch_delay"]

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


# arithmetic of the fit

def vtoi_offset(current, resistance, vref=VREF):
    """Offset that gives the measured current through R: I = (Vref + vos) / R."""
    return current * resistance - vref


def mirror_ratio(voltages, ratios, threshold):
    """Ratio that charges the ramp from 0 V to threshold in the same time as k(v) does."""
    voltages = np.asarray(voltages, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if len(voltages) < 2 or voltages[0] > 0 or voltages[-1] < threshold:
        raise FitError(f"the ratio sweep does not span 0 to {threshold:.4g} V")
    if np.any(ratios <= 0):
        raise FitError("the mirror gives no current into the ramp")
    grid = np.linspace(0.0, threshold, 201)
    inverse = np.interp(grid, voltages, 1.0 / ratios)
    return float(threshold / np.trapezoid(inverse, grid))


def after(times, moment):
    later = times[times > moment]
    return float(later[0]) if len(later) else None


def halves(table, threshold, vdd, count=LOOP_HALVES):
    """Timing of the last half periods of the loop run.

    Each half starts at the comparator edge that ends the other ramp (SET or
    RST rising through vdd/2), releases its own ramp (RSTB or RSTA falling),
    crosses threshold and ends at its own comparator edge. Returns a list of
    dicts with latch_delay, ramp_time, comp_delay and start_level, the last
    being the value at release of a line fitted to the middle of the ramp.
    """
    time = raw.trace(table, "time")
    middle = 0.5 * vdd
    sides = {
        "b": ("v(set)", "v(rstb)", "v(xcore.rampb)", "v(rst)"),
        "a": ("v(rst)", "v(rsta)", "v(xcore.rampa)", "v(set)"),
    }
    found = []
    for start_name, release_name, ramp_name, end_name in sides.values():
        starts = wave.crossings(time, raw.trace(table, start_name), middle, +1)
        releases = wave.crossings(time, raw.trace(table, release_name), middle, -1)
        ends = wave.crossings(time, raw.trace(table, end_name), middle, +1)
        ramp = raw.trace(table, ramp_name)
        crossings = wave.crossings(time, ramp, threshold, +1)
        for start in starts:
            # the run ends inside the last half
            release = after(releases, start)
            cross = None if release is None else after(crossings, release)
            end = None if cross is None else after(ends, cross)
            if end is None:
                break
            low, high = release + 0.25 * (cross - release), release + 0.75 * (cross - release)
            inside = (time >= low) & (time <= high)
            if np.count_nonzero(inside) < 3:
                raise FitError(f"too few points on the ramp from {low * 1e9:.2f} to {high * 1e9:.2f} ns")
            slope, offset = np.polyfit(time[inside], ramp[inside], 1)
            if not slope > 0:
                raise FitError(f"the ramp does not rise from {low * 1e9:.2f} to {high * 1e9:.2f} ns")
            found.append({"start": start, "latch_delay": release - start, "ramp_time": cross - release,
                          "comp_delay": end - cross, "start_level": float(slope * release + offset)})
    found.sort(key=lambda half: half["start"])
    if len(found) < count + 2:
        raise FitError(f"{len(found)} half periods in the loop run, {count + 2} needed")
    return found[-count:]


def dynamic_threshold(currents, times, k, c, start_level):
    """Effective threshold and fixed delay from ramp-plus-comparator times at several currents.

    The comparator's delay shortens as the ramp steepens, as if its
    threshold sat above the DC one. A line of the time against 1/I gives
    both: t = c (threshold - start) / (k I) + delay.
    """
    currents = np.asarray(currents, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(currents) < 2 or np.ptp(1.0 / currents) <= 0:
        raise FitError("the loop times need at least two distinct currents")
    slope, delay = np.polyfit(1.0 / currents, times, 1)
    if not slope > 0:
        raise FitError(f"the loop times do not fall with the current ({slope:.4g} A s)")
    # the line's intercept fell below zero at ff_hot (-0.18 ns), where the
    # delay bends with the slope; the model's lag needs a positive delay, so
    # it is held at its floor and the threshold keeps the time at the middle
    # current
    if delay < MIN_DELAY:
        middle = len(currents) // 2
        order = np.argsort(currents)
        current, time = currents[order][middle], times[order][middle]
        delay = MIN_DELAY
        slope = (time - delay) * current
    return start_level + slope * k / c, float(delay)


def timing(measured, current, k, threshold):
    """Comparator and latch delays, start level and ramp-node capacitance from the halves."""
    mean = {name: float(np.mean([half[name] for half in measured]))
            for name in ("latch_delay", "ramp_time", "comp_delay", "start_level")}
    swing = threshold - mean["start_level"]
    if not swing > 0:
        raise FitError(f"the ramp starts at {mean['start_level']:.4g} V, above its threshold")
    mean["c"] = k * current * mean["ramp_time"] / swing
    return mean


# block runs

def local_setting(corner_name, temp=None, vdd=None, run_dir=None, process=None, passives=None,
                  extracted=True):
    """A Setting for runs outside signoff; extracted=True takes the drawn core as extracted."""
    deck.VIEW["name"] = "extracted" if extracted else "schematic"
    run_dir = run_dir or ROOT / "build" / "run" / f"model-{corner_name}"
    return Setting.local(corner_name, temp, vdd, None, run_dir, process, passives)


def probe(cells):
    """The core with its ramp nets rampa and rampb brought out as two more ports."""
    found = loops.subcircuits(loops.included(cells))
    if "core" not in found:
        raise FitError("the cells hold no subcircuit core")
    ports, lines = found["core"]
    nets = {node.lower() for line in lines for node in line.split()[1:]}
    for net in ("rampa", "rampb"):
        if net not in nets:
            raise FitError(f"the core has no net {net}")
    return f".subckt core_probe {' '.join(ports)} rampa rampb\n" + "\n".join(lines) + "\n.ends core_probe\n"


def block(setting, name, params=None, extra="", folder_name=None):
    """Run benches/model/NAME.sp at the setting's corner and point; returns its figures and folder."""
    folder = setting.run_dir / (folder_name or name)
    folder.mkdir(parents=True, exist_ok=True)
    header = re.sub(r"(?im)^\.temp\s+.*$", f".temp {setting.temp:g}", setting.header)
    header = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={setting.vdd:g}", header)
    title, _, body = (BENCHES / f"{name}.sp").read_text().partition("\n")
    params = params or {}
    for key in params:
        body = re.sub(rf"(?im)^\.param\s+{key}\s*=.*$", "", body)
    values = "".join(f".param {key}={value}\n" for key, value in params.items())
    deck.spiceinit(folder)
    output = deck.tries(folder, f"{title}\n{header}{setting.cells}{extra}{values}{deck.absolute_includes(body)}")
    return deck.figures(output), folder


def need(figures, names, bench):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise FitError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def fit(setting):
    """Parameters of the model from block runs at the setting's corner and point.

    The V-to-I converter runs at code 28 with the core as its load (the
    current, and R at codes 0, 28 and 63), the core with its ramps brought
    out takes that current (the mirror ratio and comparator A's DC
    threshold), and the core with its latch runs on it (the latch delay, the
    ramp start level and the ramp-node capacitance). The loop runs again at
    0.8 and 1.2 times the current, and the ramp and comparator times of the
    three give the comparator's effective threshold and fixed delay, which
    the model takes as its comparator offset and delay.
    """
    figures, _ = block(setting, "vtoi")
    r0, r28, r63, current_ua = need(figures, ["r0_ohm", "r28_ohm", "r63_ohm", "i_ua"], "vtoi")
    current = current_ua * 1e-6
    if not 0.7 < current * r28 / VREF < 1.3:
        raise FitError(f"the V-to-I gives {current_ua:.4g} uA through {r28:.5g} Ohm; it has not started")

    figures, folder = block(setting, "ramp", {"iref": f"{current:.6e}"}, probe(setting.cells))
    (offset_mv,) = need(figures, ["offset_mv"], "ramp")
    threshold = VREF + offset_mv * 1e-3
    sweep = np.loadtxt(folder / "ratio.txt", ndmin=2)
    if sweep.shape[1] < 2:
        raise FitError(f"{folder / 'ratio.txt'} holds no ratio column")
    k = mirror_ratio(sweep[:, 0], sweep[:, 1], threshold)

    # the loop at the V-to-I current and at the currents of codes about 20
    # codes either side, so that the comparator's delay follows the slope
    runs = {}
    for scale in LOOP_SCALES:
        loop_current = scale * current
        # the halves needed and one more, of a clock up to 1.2 times slower
        # than the estimate from 2.1 pF at this current
        period = 2.0 * (2.1e-12 * VREF / loop_current + 2.5e-9)
        stop = 1.2 * (LOOP_HALVES + 3) * period / 2.0
        name = "loop" if scale == 1.0 else f"loop-{scale:g}"
        _, folder = block(setting, "loop", {"iref": f"{loop_current:.6e}", "stop": f"{stop:.4g}"},
                          folder_name=name)
        table = raw.read(folder / "loop.raw")
        runs[loop_current] = timing(halves(table, threshold, setting.vdd), loop_current, k, threshold)
    measured = runs[current]
    effective, delay = dynamic_threshold(list(runs), [run["ramp_time"] + run["comp_delay"] for run in runs.values()],
                                         k, measured["c"], measured["start_level"])

    return Parameters(r0=r0, r28=r28, r63=r63, k=k, c=measured["c"],
                      vtoi_offset=vtoi_offset(current, r28), comp_offset=effective - VREF,
                      comp_delay=delay, latch_delay=measured["latch_delay"],
                      start_level=measured["start_level"], current=current,
                      temp=setting.temp, vdd=setting.vdd)


# the model alone

def frequency(parameters, code=CODE, temp=None, vdd=None, folder=None, periods=PERIODS):
    """Frequency in Hz of the model alone at a code, from an enable edge, over its last periods."""
    temp = parameters.temp if temp is None else temp
    vdd = parameters.vdd if vdd is None else vdd
    folder = Path(folder or ROOT / "build" / "run" / f"model-code{code}")
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.exists():
        raise FitError(f"no {OSDI.relative_to(ROOT)}; run make {OSDI.relative_to(ROOT)}")
    values = parameters.model(code)
    stop = 80e-9 + (periods + 3) * 2.0 * parameters.half_period(code)
    title, _, body = (BENCHES / "model.sp").read_text().partition("\n")
    for key in [*values, "stop"]:
        body = re.sub(rf"(?im)^\.param\s+{key}\s*=.*$", "", body)
    lines = [f".temp {temp:g}", f".param vdd={vdd:g}", f".param stop={stop:.6g}"]
    lines += [f".param {key}={value:.9g}" for key, value in values.items()]
    (folder / "run.sp").write_text(f"{title}\n" + "\n".join(lines) + "\n" + body)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I)]
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit {done.returncode}"
        raise FitError(f"the model failed ({reason}); see {folder}/run.log")
    table = raw.read(folder / "model.raw")
    return wave.clock(raw.trace(table, "time"), raw.trace(table, "v(clk)"), vdd, periods)["freq_hz"]


def error_pct(model_hz, xtor_hz):
    return 100.0 * (model_hz / xtor_hz - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    deck.point_arguments(parser, "build/run/model-CORNER")
    parser.add_argument("--parameters", action="store_true", help="print the fitted parameters only")
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_HEADER" in os.environ:
            setting = Setting.from_signoff()
        else:
            setting = local_setting(args.corner, args.temp, args.vdd, args.run, args.process, args.passives,
                                    args.extracted)
        setting.run_dir.mkdir(parents=True, exist_ok=True)
        parameters = fit(setting)
        parameters.save(setting.run_dir / "parameters.json")
        if args.parameters:
            deck.print_figures(asdict(parameters))
            return 0
        model_hz = frequency(parameters, folder=setting.run_dir / "model")
        xtor_hz = setting.frequency(CODE, setting.temp, setting.vdd)["freq_hz"]
    except (FitError, deck.DeckError, loops.NetlistError, raw.RawError, wave.WaveError, OSError,
            subprocess.TimeoutExpired, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    print(f"model at code {CODE}: {parameters.half_period() * 1e9:.4f} ns a half period from its equations",
          file=sys.stderr)
    deck.print_figures({"model_mhz": model_hz / 1e6, "xtor_mhz": xtor_hz / 1e6,
                        "err_pct": error_pct(model_hz, xtor_hz)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
