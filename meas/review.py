"""Figures of the whole-circuit review runs that signoff does not hold.

    python3 -m meas.review en_fall RUN_DIR   CLK around a falling EN edge
    python3 -m meas.review en_low [--limit-ua I] RUN_DIR...   worst of the EN-low cases
    python3 -m meas.review vref_impedance REFERENCE_DIR RUN_DIR...   frequency against VREF's source

The en_fall deck writes BENCH.raw in RUN_DIR with the vectors clk, en and vdd.
Each en_low case and each vref_impedance run keeps the figures that it printed
in RUN_DIR/figures.txt.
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


EN_LOW_FIGURES = ("idd_off_ua", "clk_low_max_v", "q_before_v", "t_first_edge_ns")


def en_low(cases):
    """Worst figures over the EN-low cases, given each case's printed figures."""
    if not cases:
        raise wave.WaveError("no EN-low case")
    for name, found in cases.items():
        missing = [figure for figure in EN_LOW_FIGURES if figure not in found]
        if missing:
            raise wave.WaveError(f"{name}: no {', '.join(missing)}")
    def column(figure):
        return np.array([found[figure] for found in cases.values()])
    return {
        "cases": float(len(cases)),
        "idd_off_max_ua": float(np.max(column("idd_off_ua"))),
        "clk_low_max_v": float(np.max(column("clk_low_max_v"))),
        "q_before_max_v": float(np.max(column("q_before_v"))),
        "t_first_edge_min_ns": float(np.min(column("t_first_edge_ns"))),
        "t_first_edge_max_ns": float(np.max(column("t_first_edge_ns"))),
    }


def en_low_main(argv):
    limit = None
    if argv[:1] == ["--limit-ua"]:
        if len(argv) < 2:
            print("error: en_low: --limit-ua needs a value", file=sys.stderr)
            return 2
        limit = float(argv[1])
        argv = argv[2:]
    cases = {}
    repeated = 0
    try:
        for folder in map(Path, argv):
            cases[folder.name] = deck.figures((folder / "figures.txt").read_text())
            repeated += (folder / "run1.sp").exists()
        found = en_low(cases)
    except (wave.WaveError, OSError) as error:
        print(f"error: en_low: {error}", file=sys.stderr)
        return 1
    found["repeated_runs"] = float(repeated)
    deck.print_figures(found)
    if limit is not None and not found["idd_off_max_ua"] <= limit:
        print(f"idd_off_max_ua above {limit:g} uA", file=sys.stderr)
        return 1
    return 0


def frequency_change(reference_mhz, freq_mhz):
    """Change of each run's frequency against the reference run, in percent."""
    if not reference_mhz > 0:
        raise wave.WaveError(f"reference frequency {reference_mhz:g} MHz")
    return {name: 100.0 * (value / reference_mhz - 1.0) for name, value in freq_mhz.items()}


def vref_impedance_main(argv):
    if len(argv) < 2:
        print("usage: python3 -m meas.review vref_impedance REFERENCE_DIR RUN_DIR...", file=sys.stderr)
        return 2
    try:
        freq = {}
        for folder in map(Path, argv):
            found = deck.figures((folder / "figures.txt").read_text())
            if "freq_mhz" not in found:
                raise wave.WaveError(f"{folder}: no freq_mhz")
            freq[folder.name] = found["freq_mhz"]
        change = frequency_change(freq[Path(argv[0]).name], freq)
    except (wave.WaveError, OSError) as error:
        print(f"error: vref_impedance: {error}", file=sys.stderr)
        return 1
    for name in freq:
        print(f"{name}: {freq[name]:.4f} MHz, {change[name]:+.3f} % against {Path(argv[0]).name}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["en_low"]:
        return en_low_main(argv[1:])
    if argv[:1] == ["vref_impedance"]:
        return vref_impedance_main(argv[1:])
    if len(argv) != 2 or argv[0] != "en_fall":
        print("usage: python3 -m meas.review en_fall RUN_DIR | en_low [--limit-ua I] RUN_DIR...",
              file=sys.stderr)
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
