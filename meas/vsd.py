"""Saturation margin of the mirror devices, VSD against PSP's VDS(sat).

    python3 -m meas.vsd [RUN_DIR]

Reads run.log of benches/vsd.sp in RUN_DIR (default $SIGNOFF_DIR), one
"mirror_device" line for each mirror device and case, and prints the
smallest and largest VSD/VDS(sat) over all of them (vsd_ratio,
vsd_ratio_max), and the same for each case.
"""

import itertools
import math
import os
import sys
from pathlib import Path

from meas import deck

COPIES = {"f": "full", "q": "quarter"}
CODES = ("0", "63")
CHARGING = ("1", "2")
LEVELS = ("0.05", "0.35")
SIDES = ("ref", "outa", "outb")
# below this the operating point has lost the current, which no case should
MIN_CURRENT = 1e-6


class VsdError(ValueError):
    pass


def case_name(copy, code):
    return "quarter" if copy == "q" else f"code{code}"


def parse(text):
    """{(copy, code, charging, level, side): (vsd, vdss, ids)} from the bench's lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "mirror_device":
            continue
        if len(words) != 12 or words[6:11:2] != ["vds", "vdss", "ids"]:
            raise VsdError(f"garbled line '{line.strip()}'")
        key = tuple(words[1:6])
        try:
            values = tuple(abs(float(word)) for word in words[7:12:2])
        except ValueError as error:
            raise VsdError(f"garbled line '{line.strip()}'") from error
        if not all(math.isfinite(value) for value in values):
            raise VsdError(f"values that are not finite in '{line.strip()}'")
        if key in found:
            raise VsdError(f"case {' '.join(key)} given twice")
        found[key] = values
    expected = set(itertools.product(COPIES, CODES, CHARGING, LEVELS, SIDES))
    missing = sorted(expected - set(found))
    if missing:
        raise VsdError(f"{len(missing)} of {len(expected)} cases missing, the first {' '.join(missing[0])}")
    extra = sorted(set(found) - expected)
    if extra:
        raise VsdError(f"unknown case {' '.join(extra[0])}")
    return found


def ratios(found):
    """Figures: the extreme ratios overall and for each case, and the extreme VSD."""
    by_case = {}
    for key, (vsd, vdss, ids) in found.items():
        if ids < MIN_CURRENT:
            raise VsdError(f"case {' '.join(key)} carries {ids * 1e6:.3g} uA: the operating point has no current")
        if vdss <= 0:
            raise VsdError(f"case {' '.join(key)} has no VDS(sat)")
        by_case.setdefault(case_name(key[0], key[1]), []).append((vsd / vdss, vsd, key))
    figures = {}
    everything = [item for items in by_case.values() for item in items]
    low = min(everything)
    high = max(everything)
    figures["vsd_ratio"] = low[0]
    figures["vsd_ratio_max"] = high[0]
    for name in ("code0", "code63", "quarter"):
        figures[f"vsd_ratio_{name}"] = min(by_case[name])[0]
        figures[f"vsd_ratio_max_{name}"] = max(by_case[name])[0]
    figures["vsd_min_v"] = min(vsd for _, vsd, _ in everything)
    figures["vsd_max_v"] = max(vsd for _, vsd, _ in everything)
    return figures, low[2], high[2]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("error: vsd: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures, low, high = ratios(parse((Path(run_dir) / "run.log").read_text()))
    except (VsdError, OSError) as error:
        print(f"error: vsd: {error}", file=sys.stderr)
        return 1
    print(f"lowest ratio at {' '.join(low)}, highest at {' '.join(high)}", file=sys.stderr)
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
