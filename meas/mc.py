"""The whole oscillator at code 28 in mismatch, 16 fixed seeds at typical.

    python3 -m meas.mc [--corner C] [--jobs N]

Each seed runs benches/osc.sp in a folder of its own with one ngspice
thread. Prints each seed's frequency and duty cycle, the spread of both
over the seeds, then the worst duty against the duty_mismatch limits.
"""

import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import deck, raw, wave, whole

SEEDS = range(1, 17)
DUTY_MIN, DUTY_MAX = 45.0, 55.0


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--run", default=str(deck.ROOT / "build" / "run" / "mc"))
    args = parser.parse_args(argv)
    try:
        deck.corner(args.corner)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {seed: pool.submit(one, args.corner, seed, args.run) for seed in SEEDS}
            results = {seed: future.result() for seed, future in futures.items()}
    except (deck.DeckError, raw.RawError, wave.WaveError, OSError) as error:
        print(f"error: mc: {error}", file=sys.stderr)
        return 1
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


if __name__ == "__main__":
    sys.exit(main())
