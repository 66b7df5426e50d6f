"""Whole-circuit runs: oscillation, start-up, the trim search, the range and the pushing.

    python3 -m meas.whole osc|startup|trim|range|push [--corner C] [--temp T] [--vdd V] [--seed N] [--run DIR]

Under signoff the corner, the point and the run folder come from the
SIGNOFF_* variables, and the models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. A frequency run is benches/osc.sp at one code,
temperature and supply, and a start-up run is benches/startup.sp, each in
a folder of its own. Only figures are printed on stdout.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from meas import deck, post, raw, wave

ROOT = deck.ROOT
TEMPLATE = ROOT / "benches" / "osc.sp"
TARGET_HZ = 16e6
CODES = 64
PERIODS = post.PERIODS
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
STARTUP = ROOT / "benches" / "startup.sp"


class Setting:
    """Models and cells of one corner, from signoff or from the limits file."""

    def __init__(self, header, cells, run_dir, temp, vdd):
        self.header = header
        self.cells = cells
        self.run_dir = Path(run_dir)
        self.temp = temp
        self.vdd = vdd
        self.code = 28
        self.done = {}

    @classmethod
    def from_signoff(cls):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if not re.search(r"(?im)^\s*\.subckt\s+sg13g2_inv_1\b", cells):
            cells = f".include {deck.STDCELLS}\n" + cells
        header += deck.spice_options()
        return cls(header, cells, os.environ["SIGNOFF_DIR"],
                   float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))

    @classmethod
    def local(cls, corner_name, temp, vdd, seed, run_dir):
        point = deck.corner(corner_name)
        temp = point["temp"] if temp is None else temp
        vdd = point["vdd"] if vdd is None else vdd
        header = deck.header(point, temp, vdd, seed)
        cells = "".join(f".include {path}\n" for path in [deck.STDCELLS, *deck.leaf_cells()])
        return cls(header, cells, run_dir, temp, vdd)

    def frequency(self, code, temp, vdd):
        """Frequency, duty and supply current of one run, reused within the bench."""
        key = (code, temp, vdd)
        if key not in self.done:
            self.done[key] = self._run(code, temp, vdd)
        return self.done[key]

    def _run(self, code, temp, vdd):
        # the slowest period seen at this code is about 1.25 times the nominal
        # one (ss_cold, code 63, 27 C: 98 ns), so 1.3 leaves room for 4 periods
        period = 62.5e-9 * (0.785 + 0.0081 * code) / 1.012 * 1.3
        stop = 120e-9 + (PERIODS + 1.5) * period
        folder = self.run_dir / f"code{code}_{temp:g}C_{vdd:g}V"
        table = self.simulate(TEMPLATE, folder, temp, vdd, {"code": code, "stop": f"{stop:.4g}"}, "osc.raw")
        found = osc_figures(table, vdd)
        print(f"code {code} at {temp:g} C, {vdd:g} V: {found['freq_hz'] / 1e6:.4f} MHz", file=sys.stderr)
        return found

    def simulate(self, template, folder, temp, vdd, params, raw_name):
        """Run one deck, with the repeats of deck.tries, and read its raw file."""
        folder.mkdir(parents=True, exist_ok=True)
        header = re.sub(r"(?im)^\.temp\s+.*$", f".temp {temp:g}", self.header)
        header = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", header)
        title, _, body = Path(template).read_text().partition("\n")
        for name in params:
            body = re.sub(rf"(?im)^\.param\s+{name}\s*=.*$", "", body)
        values = "".join(f".param {name}={value}\n" for name, value in params.items())
        deck.spiceinit(folder)
        deck.tries(folder, f"{title}\n{header}{self.cells}{values}{deck.absolute_includes(body)}")
        return raw.read(folder / raw_name)


def osc_figures(table, vdd):
    found = post.osc(table, vdd)
    return {"freq_hz": found["freq_mhz"] * 1e6, "duty": found["duty_pct"] / 100.0, "idd": found["idd_ua"] * 1e-6}


def predicted_code(setting):
    """Code nearest the target from codes 0 and 63 at 27 C, 1.2 V; the period is linear in the code."""
    low = 1.0 / setting.frequency(0, TRIM_TEMP, TRIM_VDD)["freq_hz"]
    high = 1.0 / setting.frequency(CODES - 1, TRIM_TEMP, TRIM_VDD)["freq_hz"]
    if not high > low:
        raise deck.DeckError(f"period does not grow with the code ({low:.4g} s at 0, {high:.4g} s at 63)")
    exact = (CODES - 1) * (1.0 / TARGET_HZ - low) / (high - low)
    return min(max(round(exact), 0), CODES - 1)


def error_pct(freq_hz):
    return 100.0 * (freq_hz / TARGET_HZ - 1.0)


def trim(setting):
    pick = predicted_code(setting)
    tried = {}
    for code in (pick - 1, pick, pick + 1):
        if 0 <= code < CODES:
            tried[code] = setting.frequency(code, TRIM_TEMP, TRIM_VDD)["freq_hz"]
    best = min(tried, key=lambda code: abs(tried[code] - TARGET_HZ))

    # a neighbour that beats the pick means the line was off by more than a
    # step: walk on until the error grows, so the best code always has both
    # of its neighbours tried
    for _ in range(CODES):
        if best - 1 in tried and best + 1 in tried or not 0 < best < CODES - 1:
            break
        code = best + 1 if best - 1 in tried else best - 1
        tried[code] = setting.frequency(code, TRIM_TEMP, TRIM_VDD)["freq_hz"]
        best = min(tried, key=lambda code: abs(tried[code] - TARGET_HZ))
    untrimmed = setting.frequency(28, TRIM_TEMP, TRIM_VDD)["freq_hz"]
    return {"code": best, "freq_untrimmed_mhz": untrimmed / 1e6,
            "freq_mhz": tried[best] / 1e6, "err_pct": error_pct(tried[best])}


def span(setting):
    code = predicted_code(setting)
    freq = setting.frequency(code, setting.temp, setting.vdd)["freq_hz"]
    return {"code": code, "err_pct": error_pct(freq)}


def push(setting):
    code = predicted_code(setting)
    low = setting.frequency(code, setting.temp, 1.08)["freq_hz"]
    high = setting.frequency(code, setting.temp, 1.32)["freq_hz"]
    pushing = 100.0 * (high - low) / (0.5 * (high + low)) / (1.32 - 1.08)
    return {"code": code, "pushing_pct_per_v": pushing}


def oscillate(setting):
    """The whole circuit at its code (28 unless given) and the corner's own point."""
    found = setting.frequency(setting.code, setting.temp, setting.vdd)
    return {"freq_mhz": found["freq_hz"] / 1e6, "duty_pct": 100.0 * found["duty"], "idd_ua": 1e6 * found["idd"]}


def start(setting):
    """First full-swing CLK edge after EN rises, from the disabled state."""
    table = setting.simulate(STARTUP, setting.run_dir / "startup", setting.temp, setting.vdd, {}, "startup.raw")
    return post.startup(table, setting.vdd)


BENCHES = {"osc": oscillate, "startup": start, "trim": trim, "range": span, "push": push}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--code", type=int, default=28, help="trim code of an osc run")
    parser.add_argument("--run", help="run folder (default build/run/BENCH-CORNER)")
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_HEADER" in os.environ:
            setting = Setting.from_signoff()
        else:
            run_dir = args.run or ROOT / "build" / "run" / f"{args.bench}-{args.corner}"
            setting = Setting.local(args.corner, args.temp, args.vdd, args.seed, run_dir)
        setting.code = args.code
        figures = BENCHES[args.bench](setting)
    except (deck.DeckError, raw.RawError, wave.WaveError, OSError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
