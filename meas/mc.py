"""The whole oscillator at code 28 in mismatch, 16 fixed seeds at typical.

    python3 -m meas.mc [--corner C] [--jobs N]

Each seed runs benches/osc.sp in a folder of its own with one ngspice
thread. Prints each seed's frequency and duty cycle, then the worst duty.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import deck, raw, wave, whole

SEEDS = range(1, 17)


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
    duty = wave.worst([found["duty_pct"] for found in results.values()], 50.0)
    print(f"duty_worst_pct = {duty:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
