"""Figures of the whole-circuit review runs that signoff does not hold.

    python3 -m meas.review en_fall RUN_DIR   CLK around a falling EN edge

The deck writes BENCH.raw in RUN_DIR with the vectors clk, en and vdd.
"""

import sys
from pathlib import Path

import numpy as np

from meas import deck, raw, wave

# CLK must be back at its rail this long after its last fall
SETTLE = 20e-9


def en_fall(time, clk, en, vdd):
    """High pulses of CLK and its state after EN falls.

    A runt shows as a short high pulse at mid-rail, or as a mid-rail rise
    that is not a full-swing edge.
    """
    falls = wave.crossings(time, en, 0.5 * vdd, -1)
    if len(falls) == 0:
        raise wave.WaveError("EN never falls")
    disable = falls[0]
    rises = wave.crossings(time, clk, 0.5 * vdd, +1)
    drops = wave.crossings(time, clk, 0.5 * vdd, -1)
    full = wave.full_swing_edges(time, clk, vdd, +1)
    if len(rises) < 2:
        raise wave.WaveError(f"{len(rises)} CLK rises, at least 2 needed")
    highs = []
    for rise in rises:
        after = drops[drops > rise]
        if len(after) == 0:
            raise wave.WaveError(f"CLK rises at {rise:.4g} s and never falls")
        highs.append(after[0] - rise)
    periods = np.diff(rises[rises < disable])
    if len(periods) == 0:
        raise wave.WaveError("no whole period before EN falls")
    last = drops[-1]
    if not last > disable:
        last = disable
    tail = time > last + SETTLE
    if not np.any(tail):
        raise wave.WaveError("the run ends before CLK settles after EN falls")
    return {
        "min_high_ns": float(np.min(highs)) * 1e9,
        "half_period_ns": 0.5 * float(np.mean(periods)) * 1e9,
        "runt_count": float(len(rises) - len(full)),
        "stop_ns": float(last - disable) * 1e9,
        "clk_after_max_v": float(np.max(clk[tail])),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "en_fall":
        print("usage: python3 -m meas.review en_fall RUN_DIR", file=sys.stderr)
        return 2
    try:
        table = raw.read(Path(argv[1]) / "en_fall.raw")
        time = raw.trace(table, "time")
        supply = raw.trace(table, "v(vdd)")
        found = en_fall(time, raw.trace(table, "v(clk)"), raw.trace(table, "v(en)"), float(supply[0]))
    except (raw.RawError, wave.WaveError, OSError) as error:
        print(f"error: en_fall: {error}", file=sys.stderr)
        return 1
    deck.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
