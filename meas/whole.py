"""Whole-circuit runs: oscillation, start-up, the trim search, the range and the pushing.

    python3 -m meas.whole osc|startup|trim|range|push|trim-check|trimmed [--corner C] [--temp T] [--vdd V]
        [--seed N] [--process P] [--passives R] [--param NAME=VALUE] [--run DIR]

Under signoff the corner, the point and the run folder come from the
SIGNOFF_* variables, and the models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. A frequency run is benches/osc.sp at one code,
temperature and supply, and a start-up run is benches/startup.sp, each in
a folder of its own. Only figures are printed on stdout.
"""

import argparse
import fcntl
import hashlib
import importlib.util
import json
import math
import os
import re
import sys
from pathlib import Path

from meas import deck, post, raw, wave

ROOT = deck.ROOT
TEMPLATE = ROOT / "benches" / "osc.sp"
TARGET_HZ = 16e6
NOMINAL_PERIOD = 1.0 / TARGET_HZ
CODES = 64
CODE = 28
# every frequency run measures this many periods, between falling CLK edges,
# after the period from its .ic state, and the full runs of trim-check twice
# as many
PERIODS = 2
FULL_PERIODS = 4
# delays of one period that do not follow R, at tt on the schematic core
LOOP_DELAY = 2.6e-9
# code 28 at ss_cold, 27 C, 1.2 V, the slowest of the corners
SLOWEST_PERIOD = 1.0 / 13.3e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
# frequency runs shared between the benches and points of one build, keyed
# by the deck's text and the files that its own .include and .lib lines name.
# The files those name in turn (the kit's model cards) and the OSDI models of
# .spiceinit are not in the key, so after a change of the kit or of ngspice
# the store goes with `make clean`.
SHARED = ROOT / "build" / "shared_runs"
STARTUP = ROOT / "benches" / "startup.sp"


class Setting:
    """Models and cells of one corner, from signoff or from the limits file."""

    def __init__(self, header, cells, run_dir, temp, vdd):
        self.header = header
        self.cells = cells
        self.run_dir = Path(run_dir)
        self.temp = temp
        self.vdd = vdd
        self.code = CODE
        self.params = {}
        self.done = {}

    @classmethod
    def from_signoff(cls):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if os.environ.get("SIGNOFF_PASSIVES"):
            header = with_passives(header, os.environ["SIGNOFF_PASSIVES"])
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if not re.search(r"(?im)^\s*\.subckt\s+sg13g2_inv_1\b", cells):
            cells = f".include {deck.STDCELLS}\n" + cells
        header += deck.spice_options()
        return cls(header, cells, os.environ["SIGNOFF_DIR"],
                   float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))

    @classmethod
    def local(cls, corner_name, temp, vdd, seed, run_dir, process=None, passives=None):
        point = deck.with_passives(deck.with_process(deck.corner(corner_name), process), passives)
        temp = point["temp"] if temp is None else temp
        vdd = point["vdd"] if vdd is None else vdd
        header = deck.header(point, temp, vdd, seed)
        cells = "".join(f".include {path}\n" for path in [deck.STDCELLS, *deck.leaf_cells()])
        return cls(header, cells, run_dir, temp, vdd)

    def frequency(self, code, temp, vdd, periods=PERIODS):
        """Frequency, duty and supply current of one run, reused within the bench."""
        key = (code, temp, vdd, periods)
        if key not in self.done:
            self.done[key] = self._run(code, temp, vdd, periods)
        return self.done[key]

    def osc_params(self, code, periods):
        # the deck stops at the falling edge that closes the last period,
        # after the settling period from its .ic state; stop only bounds a
        # clock that is too slow, at 1.3 times the period of code 28 at
        # ss_cold scaled by the string's law
        period = SLOWEST_PERIOD * string_ratio(code) * 1.3
        stop = 120e-9 + (periods + 1) * period
        return dict(self.params, code=code, stop=f"{stop:.4g}", edges=periods + 1)

    def osc_deck(self, code, temp, vdd, periods):
        return self.deck_text(TEMPLATE, temp, vdd, self.osc_params(code, periods))

    def _run(self, code, temp, vdd, periods):
        # every point of range and push repeats the same 27 C trim search, so
        # a run whose deck and files match one already made is read back
        text = self.osc_deck(code, temp, vdd, periods)
        name = f"code{code}_{temp:g}C_{vdd:g}V_{periods}p"

        def run():
            table = self.simulate(TEMPLATE, self.run_dir / name, temp, vdd, self.osc_params(code, periods), "osc.raw")
            return osc_figures(table, vdd, periods)

        found, shared = shared_run(SHARED, text, run)
        print(f"code {code} at {temp:g} C, {vdd:g} V, {periods} periods: {found['freq_hz'] / 1e6:.4f} MHz"
              f"{' (shared)' if shared else ''}", file=sys.stderr)
        return found

    def deck_text(self, template, temp, vdd, params):
        """A deck of this setting at one point, with the template's .params replaced by params."""
        header = re.sub(r"(?im)^\.temp\s+.*$", f".temp {temp:g}", self.header)
        header = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", header)
        title, _, body = Path(template).read_text().partition("\n")
        for name in params:
            body = re.sub(rf"(?im)^\.param\s+{name}\s*=.*$", "", body)
        values = "".join(f".param {name}={value}\n" for name, value in params.items())
        return f"{title}\n{header}{self.cells}{values}{deck.absolute_includes(body)}"

    def simulate(self, template, folder, temp, vdd, params, raw_name):
        """Run one deck, with the repeats of deck.tries, and read its raw file."""
        folder.mkdir(parents=True, exist_ok=True)
        deck.spiceinit(folder)
        deck.tries(folder, self.deck_text(template, temp, vdd, params))
        return raw.read(folder / raw_name)


def with_passives(header, passives):
    """Signoff's header with its resistor and capacitor sections at another passive corner.

    A row reaches a crossing of the corners (slow transistors with bcs
    passives, say) by a passives entry in its points, which signoff passes
    as SIGNOFF_PASSIVES and as a .param line that ngspice cannot read.
    """
    if passives not in deck.PASSIVES:
        raise deck.DeckError(f"unknown passive corner '{passives}'; the passive corners are {', '.join(deck.PASSIVES)}")
    for library in ("RES", "CAP"):
        pattern = rf"(?im)^(\s*\.lib\s+\S*corner{library}\.lib\s+{library.lower()}_)(typ|bcs|wcs)(?=_mismatch\b|\s*$)"
        header, count = re.subn(pattern, rf"\g<1>{passives}", header)
        if count != 1:
            raise deck.DeckError(f"the header holds {count} corner{library}.lib sections, 1 expected")
    return re.sub(r"(?im)^\s*\.param\s+passives\s*=.*\n?", "", header)


def run_key(text):
    """Digest of a deck and of every file that its .include and .lib lines name."""
    digest = hashlib.sha256(text.encode())
    for path in re.findall(r"(?im)^\s*\.(?:include|lib)\s+(\S+)", text):
        digest.update(path.encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def shared_run(store, text, run):
    """(figures, shared): run() once for each key, under a lock that parallel benches wait on."""
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    key = run_key(text)
    result = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            try:
                found = json.loads(result.read_text())
            except ValueError as error:
                raise deck.DeckError(f"garbled shared run {result}") from error
            if not isinstance(found, dict) or set(found) != {"freq_hz", "duty", "idd"} or not all(math.isfinite(value) for value in found.values()):
                raise deck.DeckError(f"garbled shared run {result}")
            return found, True
        found = run()
        part = result.with_suffix(".part")
        part.write_text(json.dumps(found))
        part.rename(result)
        return found, False


def osc_figures(table, vdd, periods=PERIODS):
    found = post.osc(table, vdd, periods, edge=-1)
    return {"freq_hz": found["freq_mhz"] * 1e6, "duty": found["duty_pct"] / 100.0, "idd": found["idd_ua"] * 1e-6}


def string_law():
    """R at each code over R at code 28, from ip/gen_rstring.py."""
    spec = importlib.util.spec_from_file_location("gen_rstring", ROOT / "ip" / "gen_rstring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    resistance = module.law()
    if len(resistance) != CODES or any(not upper > lower for lower, upper in zip(resistance, resistance[1:])):
        raise deck.DeckError("the string's law does not rise over 64 codes")
    return [value / resistance[CODE] for value in resistance]


LAW = string_law()


def string_ratio(code):
    """R at a code over R at code 28."""
    return LAW[code]


def predicted_code(freq_hz, code=CODE):
    """Code nearest the target from one run at code, by the string's law; the delays do not follow R."""
    if not freq_hz > 0:
        raise deck.DeckError(f"no frequency at code {code}")
    ramp = 1.0 / freq_hz - LOOP_DELAY
    if not ramp > 0:
        raise deck.DeckError(f"{freq_hz / 1e6:.4g} MHz at code {code} leaves no ramp time")
    wanted = LAW[code] * (NOMINAL_PERIOD - LOOP_DELAY) / ramp
    return min(range(CODES), key=lambda candidate: abs(math.log(LAW[candidate] / wanted)))


def search(measure):
    """Trim code nearest 16 MHz, with measure(code) giving the frequency in Hz.

    One run at code 28 gives the code from the string's law. That code and
    its neighbour on the side of its error run next, and while the
    neighbour is the nearer of the two and does not bracket 16 MHz with it,
    the search moves on to the next code the same way. With the frequency
    falling along the string, the code taken is then the nearest of all.
    Returns the code and the frequencies of the codes run.
    """
    tried = {CODE: measure(CODE)}
    pick = predicted_code(tried[CODE])

    def run(code):
        if code not in tried:
            tried[code] = measure(code)
        return tried[code]

    run(pick)
    for _ in range(CODES):
        # a fast code needs more resistance, so its error points up the string
        step = 1 if tried[pick] > TARGET_HZ else -1
        neighbour = pick + step
        if not 0 <= neighbour < CODES:
            break
        run(neighbour)
        if brackets(tried[pick], tried[neighbour]):
            break
        pick = neighbour
    falling(tried)
    best = min((code for code in (pick, pick + 1, pick - 1) if code in tried),
               key=lambda code: (abs(tried[code] - TARGET_HZ), code))
    return best, tried


def brackets(first_hz, second_hz):
    return (first_hz - TARGET_HZ) * (second_hz - TARGET_HZ) <= 0


def falling(tried):
    codes = sorted(tried)
    for lower, upper in zip(codes, codes[1:]):
        if not tried[upper] < tried[lower]:
            raise deck.DeckError(f"frequency does not fall with the code ({tried[lower] / 1e6:.4f} MHz at "
                                 f"{lower}, {tried[upper] / 1e6:.4f} MHz at {upper})")


def full_search(measure, centre, reach=2):
    """Code nearest 16 MHz among full runs from centre - reach to centre + reach, widened past an edge."""
    tried = {}
    low, high = max(centre - reach, 0), min(centre + reach, CODES - 1)
    for code in range(low, high + 1):
        tried[code] = measure(code)
    for _ in range(CODES):
        best = min(tried, key=lambda code: (abs(tried[code] - TARGET_HZ), code))
        if best == low and low > 0:
            low -= 1
            tried[low] = measure(low)
        elif best == high and high < CODES - 1:
            high += 1
            tried[high] = measure(high)
        else:
            break
    falling(tried)
    return best, tried


def at_trim_point(setting, periods=PERIODS):
    def measure(code):
        return setting.frequency(code, TRIM_TEMP, TRIM_VDD, periods)["freq_hz"]

    return measure


def trimmed_code(setting):
    return search(at_trim_point(setting))


def error_pct(freq_hz):
    return 100.0 * (freq_hz / TARGET_HZ - 1.0)


def trim(setting):
    code, tried = trimmed_code(setting)
    return {"code": code, "freq_untrimmed_mhz": tried[CODE] / 1e6,
            "freq_mhz": tried[code] / 1e6, "err_pct": error_pct(tried[code])}


def span(setting):
    code, _ = trimmed_code(setting)
    freq = setting.frequency(code, setting.temp, setting.vdd)["freq_hz"]
    return {"code": code, "err_pct": error_pct(freq)}


def push(setting):
    code, _ = trimmed_code(setting)
    low = setting.frequency(code, setting.temp, 1.08)["freq_hz"]
    high = setting.frequency(code, setting.temp, 1.32)["freq_hz"]
    pushing = 100.0 * (high - low) / (0.5 * (high + low)) / (1.32 - 1.08)
    return {"code": code, "pushing_pct_per_v": pushing}


def trim_check(setting):
    """The search's code against the code of full runs around it, both at 27 C and 1.2 V."""
    code, tried = trimmed_code(setting)
    full_code, full = full_search(at_trim_point(setting, FULL_PERIODS), code)
    return {"code_search": code, "freq_search_mhz": tried[code] / 1e6,
            "code_full": full_code, "freq_full_mhz": full[full_code] / 1e6,
            "runs_search": len(tried), "codes_agree": float(code == full_code)}


def oscillate(setting):
    """The whole circuit at its code (28 unless given) and the corner's own point."""
    found = setting.frequency(setting.code, setting.temp, setting.vdd)
    return {"freq_mhz": found["freq_hz"] / 1e6, "duty_pct": 100.0 * found["duty"], "idd_ua": 1e6 * found["idd"]}


def trimmed(setting):
    """The whole circuit at the code of the 27 C trim search, run at the corner's own point."""
    code, _ = trimmed_code(setting)
    found = setting.frequency(code, setting.temp, setting.vdd)
    return {"code": code, "err_pct": error_pct(found["freq_hz"]), "freq_mhz": found["freq_hz"] / 1e6,
            "duty_pct": 100.0 * found["duty"], "idd_ua": 1e6 * found["idd"]}


# start-up cases after the start from rest: EN low again for 0.1 and 0.4 us
# right after the first CLK edge, and EN 0.5 us after a 100 ns supply ramp
# from 0 V
START_AGAIN = {"again_100ns": "100n", "again_400ns": "400n"}
START_TON = 20e-9
# EN falls this long after the first edge of the start from rest, so that
# ENI follows at the next CLK fall with the clock running
START_AFTER_EDGE = 20e-9
START_POWERUP = {"tramp": "100n", "ton": "600n"}


def start(setting):
    """First full-swing CLK edge after the last EN rise of each start-up case, and the latest of them.

    The start from rest runs first. EN falls again shortly after its first
    edge, so that each case has the clock running for about one period
    before EN low. Where the start from rest gives no edge the other cases
    cannot meet the row either, so they are not run and print no value.
    """
    def run(case, params):
        table = setting.simulate(STARTUP, setting.run_dir / f"startup_{case}", setting.temp, setting.vdd,
                                 params, "startup.raw")
        return post.startup(table, setting.vdd)["t_first_edge_ns"]

    figures = {"t_first_edge_rest_ns": run("rest", {})}
    rest = figures["t_first_edge_rest_ns"]
    if rest != rest:
        print("startup: no edge from rest, so the other cases are not run", file=sys.stderr)
        for case in [*START_AGAIN, "powerup"]:
            figures[f"t_first_edge_{case}_ns"] = float("nan")
    else:
        low = START_TON + rest * 1e-9 + START_AFTER_EDGE
        for case, toff in START_AGAIN.items():
            figures[f"t_first_edge_{case}_ns"] = run(case, {"ton": f"{START_TON:.4g}", "tlow": f"{low:.4g}",
                                                            "toff": toff})
        figures["t_first_edge_powerup_ns"] = run("powerup", START_POWERUP)
    return {"t_first_edge_ns": latest(figures.values()), **figures}


def latest(delays):
    """The latest first edge of the start-up cases, or nan where any case did not start."""
    delays = list(delays)
    if not delays:
        raise wave.WaveError("no start-up case to pick from")
    if any(delay != delay for delay in delays):
        return float("nan")
    return max(delays)


BENCHES = {"osc": oscillate, "startup": start, "trim": trim, "range": span, "push": push,
           "trim-check": trim_check, "trimmed": trimmed}


def setting_of(args):
    """The setting of a command line: signoff's where it runs the bench, else the point asked for."""
    if "SIGNOFF_HEADER" in os.environ:
        setting = Setting.from_signoff()
    else:
        run_dir = args.run or ROOT / "build" / "run" / f"{args.bench}-{args.corner}"
        setting = Setting.local(args.corner, args.temp, args.vdd, args.seed, run_dir, args.process, args.passives)
    for param in args.param:
        name, equals, value = param.partition("=")
        if not equals or not name.strip():
            raise deck.DeckError(f"--param wants NAME=VALUE, not '{param}'")
        setting.params[name.strip()] = value.strip()
    return setting


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    deck.point_arguments(parser, "build/run/BENCH-CORNER")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--code", type=int, default=CODE, help="trim code of an osc run")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, a .param of the osc deck")
    args = parser.parse_args(argv)
    if args.extracted:
        deck.VIEW["name"] = "extracted"
    try:
        setting = setting_of(args)
        setting.code = args.code
        figures = BENCHES[args.bench](setting)
    except (deck.DeckError, raw.RawError, wave.WaveError, OSError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
