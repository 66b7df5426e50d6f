"""Count the whole-circuit runs that were repeated after ngspice stopped early.

    python3 -m meas.repeats [FOLDER ...]

meas.deck.tries writes a try's deck as run.sp, then run1.sp, run2.sp and so
on, so a run folder that holds run1.sp was repeated at least once.
"""

import re
import sys
from pathlib import Path

TRY = re.compile(r"^run(\d*)\.sp$")


def tries(folder):
    """Number of tries in one run folder, 0 where it holds no run deck."""
    numbers = [int(match.group(1) or 0) for path in Path(folder).iterdir()
               if (match := TRY.match(path.name))]
    return max(numbers) + 1 if numbers else 0


def survey(roots):
    found = {}
    for root in map(Path, roots):
        if not root.is_dir():
            raise FileNotFoundError(f"no folder {root}")
        for deck in sorted(root.rglob("run.sp")):
            found[deck.parent] = tries(deck.parent)
    return found


def main(argv=None):
    roots = (sys.argv[1:] if argv is None else argv) or ["build/signoff"]
    try:
        found = survey(roots)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    repeated = {folder: count for folder, count in found.items() if count > 1}
    for folder, count in repeated.items():
        print(f"  {folder}: {count} tries")
    print(f"runs repeated after 'timestep too small': {len(repeated)} of {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
