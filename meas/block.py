"""Block benches judged from their raw file: the power-on clear's release after EN.

    python3 -m meas.block por_enable [--corner C] [--temp T] [--vdd V] [--seed N] [--process P]
        [--passives R] [--param NAME=VALUE] [--run DIR]

Under signoff the corner, the point and the run folder come from the
SIGNOFF_* variables, and the models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, as in meas.whole. Only figures are printed on stdout.
"""

import argparse
import sys

import numpy as np

from meas import deck, raw, wave, whole

ROOT = deck.ROOT
POR_ENABLE = ROOT / "benches" / "blocks" / "por_enable.sp"


def releases(time, porb, vdd, low=0.3, high=0.7):
    """Mid-rail times of PORB's rises that reach high*vdd after it was below low*vdd.

    A slow edge that wavers at mid-rail on its way up counts once.
    """
    middle = wave.crossings(time, porb, 0.5 * vdd, +1)
    found, armed, since = [], porb[0] < low * vdd, time[0]
    for index, value in enumerate(porb):
        if armed and value > high * vdd:
            edge = middle[(middle >= since) & (middle <= time[index])]
            found.append(edge[0] if len(edge) else time[index])
            armed = False
        elif not armed and value < low * vdd:
            armed, since = True, time[index]
    return np.array(found)


def release(table, vdd):
    """Time from EN's last rise to the release of the clear that holds to the end of the run, or nan.

    A release is a rise of PORB from below 0.3 to above 0.7 of the supply,
    timed at mid-rail, and the clear must still be released at the end of
    the run; releases counts every release after that EN rise, so one that
    does not hold shows as more than one.
    """
    time = raw.trace(table, "time")
    enable = wave.crossings(time, raw.trace(table, "v(en)"), 0.5 * vdd, +1)
    if len(enable) == 0:
        raise wave.WaveError("EN never rises")
    porb = raw.trace(table, "v(porb)")
    rises = releases(time, porb, vdd)
    rises = rises[rises > enable[-1]]
    if len(rises) == 0 or porb[-1] < 0.5 * vdd:
        print("por_enable: the clear is not released to the end of the run", file=sys.stderr)
        return {"t_release_ns": float("nan"), "releases": float(len(rises))}
    return {"t_release_ns": (rises[-1] - enable[-1]) * 1e9, "releases": float(len(rises))}


def por_enable(setting):
    table = setting.simulate(POR_ENABLE, setting.run_dir / "por_enable", setting.temp, setting.vdd,
                             setting.params, "por_enable.raw")
    return release(table, setting.vdd)


BENCHES = {"por_enable": por_enable}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    deck.point_arguments(parser, "build/run/BENCH-CORNER")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, a .param of the deck")
    args = parser.parse_args(argv)
    if args.extracted:
        deck.VIEW["name"] = "extracted"
    try:
        figures = BENCHES[args.bench](whole.setting_of(args))
    except (deck.DeckError, raw.RawError, wave.WaveError, OSError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
