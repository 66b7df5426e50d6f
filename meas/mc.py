"""The whole oscillator in mismatch, 16 fixed seeds.

    python3 -m meas.mc [--corner C] [--jobs N] [--extracted] [--run DIR]
    python3 -m meas.mc --trim [--corners C ...] [--jobs N] [--extracted] [--run DIR]

Each seed runs benches/osc.sp in a folder of its own with one ngspice
thread. The first form runs code 28 at the corner's own point and prints
each seed's frequency and duty cycle, the spread of both over the seeds,
then the worst duty against the duty_mismatch limits. With --trim each seed
is trimmed at 27 C and 1.2 V at each corner (ss_cold and ff_hot unless
given), and its code and its margin in codes to both ends of the string are
printed. It fails when a seed has fewer than MARGIN codes to spare.
"""

import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import deck, raw, wave, whole

SEEDS = range(1, 17)
DUTY_MIN, DUTY_MAX = 45.0, 55.0
TRIM_CORNERS = ("ss_cold", "ff_hot")
MARGIN = 2


def spread(name, values):
    """Mean, sample sigma, minimum and maximum of a figure over the seeds."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise wave.WaveError(f"{name}: {len(values)} seeds, at least 2 needed")
    return {
        f"{name}_mean": statistics.fmean(values),
        f"{name}_sigma": statistics.stdev(values),
        f"{name}_min": min(values),
        f"{name}_max": max(values),
    }


def one(corner_name, seed, run_root):
    setting = whole.Setting.local(corner_name, None, None, seed, Path(run_root) / f"seed{seed}")
    return whole.oscillate(setting)


def trimmed(corner_name, seed, run_root):
    """Code of the trim search for one seed, its frequency and its margins to both ends of the string."""
    setting = whole.Setting.local(corner_name, None, None, seed, Path(run_root) / corner_name / f"seed{seed}")
    code, tried = whole.trimmed_code(setting)
    return {"code": code, "freq_mhz": tried[code] / 1e6, "err_pct": whole.error_pct(tried[code]),
            "untrimmed_mhz": tried[whole.CODE] / 1e6, **margins(code)}


def margins(code):
    if not 0 <= code < whole.CODES:
        raise wave.WaveError(f"code {code} is off the string")
    return {"below": code, "above": whole.CODES - 1 - code}


def smallest_margin(found):
    """The seed and corner with the fewest codes to spare, and that count; ties go to the first."""
    if not found:
        raise wave.WaveError("no trimmed seeds")
    key = min(found, key=lambda key: min(found[key]["below"], found[key]["above"]))
    return key, min(found[key]["below"], found[key]["above"])


def projected_margin(codes, sigmas=3.0):
    """Codes to spare at the mean code plus or minus sigmas times the seeds' spread of codes."""
    figures = spread("code", codes)
    low = figures["code_mean"] - sigmas * figures["code_sigma"]
    high = figures["code_mean"] + sigmas * figures["code_sigma"]
    return min(low, whole.CODES - 1 - high)


def run_trim(args):
    jobs = [(corner, seed) for corner in args.corners for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(trimmed, *job, args.run) for job in jobs}
        found = {job: future.result() for job, future in futures.items()}
    print(f"{'corner':8} {'seed':>4} {'code':>4} {'below':>5} {'above':>5} {'code 28 MHz':>11} "
          f"{'trimmed MHz':>11} {'error %':>8}")
    for (corner, seed), result in found.items():
        print(f"{corner:8} {seed:4d} {result['code']:4d} {result['below']:5d} {result['above']:5d} "
              f"{result['untrimmed_mhz']:11.4f} {result['freq_mhz']:11.4f} {result['err_pct']:+8.3f}")
    figures = {}
    for corner in args.corners:
        codes = [result["code"] for (name, _), result in found.items() if name == corner]
        stats = spread("code", codes)
        figures[f"{corner}_code_mean"] = stats["code_mean"]
        figures[f"{corner}_code_sigma"] = stats["code_sigma"]
        figures[f"{corner}_margin_3sigma"] = projected_margin(codes)
    (corner, seed), smallest = smallest_margin(found)
    figures["margin_min_codes"] = smallest
    figures["trim_error_worst_pct"] = wave.worst([result["err_pct"] for result in found.values()], 0.0)
    deck.print_figures(figures)
    if smallest < MARGIN:
        print(f"seed {seed} at {corner} has {smallest} codes to spare, fewer than {MARGIN}", file=sys.stderr)
        return 1
    return 0


def run_code28(args):
    deck.corner(args.corner)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {seed: pool.submit(one, args.corner, seed, args.run) for seed in SEEDS}
        results = {seed: future.result() for seed, future in futures.items()}
    for seed, found in results.items():
        print(f"seed {seed:2d}: {found['freq_mhz']:.4f} MHz, duty {found['duty_pct']:.2f} %")
    for name in ("freq_mhz", "duty_pct"):
        deck.print_figures(spread(name, [found[name] for found in results.values()]))
    duty = wave.worst([found["duty_pct"] for found in results.values()], 50.0)
    print(f"duty_worst_pct = {duty:.4g}")
    if not DUTY_MIN <= duty <= DUTY_MAX:
        print(f"duty outside {DUTY_MIN:g} to {DUTY_MAX:g} %", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--trim", action="store_true", help="trim each seed at the corners of --corners")
    parser.add_argument("--corners", nargs="+", default=list(TRIM_CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extracted", action="store_true", help="the drawn cells as extracted")
    parser.add_argument("--run", default=str(deck.ROOT / "build" / "run" / "mc"))
    args = parser.parse_args(argv)
    if args.extracted:
        deck.VIEW["name"] = "extracted"
    try:
        if args.trim:
            for corner in args.corners:
                deck.corner(corner)
            return run_trim(args)
        return run_code28(args)
    except (deck.DeckError, raw.RawError, wave.WaveError, OSError) as error:
        print(f"error: mc: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
