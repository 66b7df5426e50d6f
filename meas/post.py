"""Figures of a whole-circuit run, read from the raw file its deck wrote.

    python3 -m meas.post osc [RUN_DIR]      freq_mhz, duty_pct, idd_ua
    python3 -m meas.post startup [RUN_DIR]  t_first_edge_ns
    python3 -m meas.post novref [RUN_DIR]      kicks, no-current flag and supply current with VREF absent
    python3 -m meas.post vref_loss [RUN_DIR]   READY and CLK after VREF is lost at 2 us
    python3 -m meas.post vref_return [RUN_DIR] the same, and CLK and READY after VREF is back at 4 us
    python3 -m meas.post headroom [RUN_DIR]    mirror VSD, cascode gates and sink VDS over whole periods

RUN_DIR defaults to $SIGNOFF_DIR. The deck writes BENCH.raw there with the
vectors clk, vdd (the supply node) and i(vdd) (osc), or clk, en (startup),
and echoes the supply voltage it used as "vdd_v".
"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import deck, raw, wave

PERIODS = 4


def supply(run_dir):
    log = Path(run_dir) / "run.log"
    for line in log.read_text().splitlines() if log.exists() else []:
        name, _, value = line.partition("=")
        if name.strip() == "vdd_v":
            return float(value)
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd:
        return float(vdd)
    raise wave.WaveError("no supply voltage: neither vdd_v in run.log nor SIGNOFF_VDD")


def osc(table, vdd, periods=PERIODS, edge=+1):
    time = raw.trace(table, "time")
    found = wave.clock(time, raw.trace(table, "v(clk)"), vdd, periods, edge)
    current = -raw.trace(table, "i(vdd)")
    idd = wave.average(time, current, found["start"], found["stop"])
    return {"freq_mhz": found["freq_hz"] / 1e6, "duty_pct": 100.0 * found["duty"], "idd_ua": idd * 1e6}


def startup(table, vdd):
    """Time from the last EN rise to the first full-swing CLK edge after it."""
    time = raw.trace(table, "time")
    enable = wave.crossings(time, raw.trace(table, "v(en)"), 0.5 * vdd, +1)
    if len(enable) == 0:
        raise wave.WaveError("EN never rises")
    # a circuit that never starts is a result, not a broken run: it prints
    # nan, which signoff reads as a row the circuit did not meet
    try:
        delay = wave.first_edge(time, raw.trace(table, "v(clk)"), vdd, enable[-1])
    except wave.WaveError as reason:
        print(f"startup: {reason}, the circuit did not start within the run", file=sys.stderr)
        return {"t_first_edge_ns": float("nan")}
    return {"t_first_edge_ns": delay * 1e9}


# the no-current flag must hold still this long after EN, and the current is
# averaged over the last microsecond of the run
STEADY_AFTER = 1e-6
IDLE_WINDOW = 1e-6


def novref(table, vdd):
    """Start-up with VREF absent: kicks after EN, late flips of the no-current flag, supply current."""
    time = raw.trace(table, "time")
    enable = wave.crossings(time, raw.trace(table, "v(en)"), 0.5 * vdd, +1)
    if len(enable) == 0:
        raise wave.WaveError("EN never rises")
    # the kick gate is armed while disabled, so a kick is an interval of the
    # gate low with EN high, counted from its start
    active = (raw.trace(table, "v(xstart.kickn)") < 0.5 * vdd) & (raw.trace(table, "v(en)") > 0.5 * vdd)
    kicks = time[1:][active[1:] & ~active[:-1]]
    flag = raw.trace(table, "v(nocur)")
    flips = np.concatenate([wave.crossings(time, flag, 0.5 * vdd, +1), wave.crossings(time, flag, 0.5 * vdd, -1)])
    if time[-1] - enable[0] < STEADY_AFTER + IDLE_WINDOW:
        raise wave.WaveError("the run ends too soon after EN")
    current = -raw.trace(table, "i(vsupply)")
    return {"kicks": float(np.sum(kicks > enable[0])),
            "nocur_flips_late": float(np.sum(flips > enable[0] + STEADY_AFTER)),
            "nocur_end_v": float(flag[-1]),
            "refok_max_v": float(np.max(raw.trace(table, "v(refok)")[time > enable[0]])),
            "idd_ua": wave.average(time, current, time[-1] - IDLE_WINDOW, time[-1]) * 1e6}


LOSS_AT = 2e-6


def vref_loss(table, vdd):
    time = raw.trace(table, "time")
    ready = raw.trace(table, "v(ready)")
    if np.interp(LOSS_AT, time, ready) < 0.5 * vdd:
        raise wave.WaveError("READY is not high when VREF is lost")
    falls = wave.crossings(time, ready, 0.5 * vdd, -1)
    falls = falls[falls > LOSS_AT]
    clk = wave.crossings(time, raw.trace(table, "v(clk)"), 0.5 * vdd, +1)
    return {"t_ready_fall_ns": (falls[0] - LOSS_AT) * 1e9 if len(falls) else float("nan"),
            "clk_edges_after_loss": float(np.sum(clk > LOSS_AT + 0.5e-6))}


RETURN_AT = 4e-6


def vref_return(table, vdd):
    """READY and CLK after VREF is lost at 2 us and comes back at 4 us (READY may stay low)."""
    figures = vref_loss(table, vdd)
    time = raw.trace(table, "time")
    clk = wave.crossings(time, raw.trace(table, "v(clk)"), 0.5 * vdd, +1)
    ready = wave.crossings(time, raw.trace(table, "v(ready)"), 0.5 * vdd, +1)
    ready = ready[ready > RETURN_AT]
    ready_at = ready[0] if len(ready) else np.inf
    after = clk[clk > RETURN_AT]
    figures["clk_edges_after_loss"] = float(np.sum((clk > LOSS_AT + 0.5e-6) & (clk < RETURN_AT)))
    figures["t_first_clk_after_return_ns"] = (after[0] - RETURN_AT) * 1e9 if len(after) else float("nan")
    figures["clk_edges_before_ready"] = float(np.sum(after < ready_at))
    figures["ready_back"] = float(len(ready) > 0)
    figures["t_ready_back_us"] = (ready_at - RETURN_AT) * 1e6 if len(ready) else float("nan")
    return figures


MIRROR = "xdut.xcore.xmirror"
SIDES = {"ref": ("xref", "gref"), "a": ("xouta", "ga"), "b": ("xoutb", "gb")}


# the plan's limit on the mirror device's VSD, over the whole period at ss_cold
VSD_LIMIT = 0.40


def headroom(table, vdd):
    """Mirror headroom over the last whole periods of a free-running whole circuit.

    Per side: VSD of the mirror device (VDD - X), the cascode gate, and VDS of
    the gain-stage sink (gate node - TAIL). The moment of the highest VSD is
    given from the CLK rising edge that starts its period.
    """
    time = raw.trace(table, "time")
    clk = raw.trace(table, "v(clk)")
    found = wave.clock(time, clk, vdd, PERIODS)
    inside = (time >= found["start"]) & (time <= found["stop"])
    supply = raw.trace(table, "v(vdd)")
    figures = {}
    peaks = {}
    for side, (name, gate) in SIDES.items():
        vsd = supply - raw.trace(table, f"v({MIRROR}.{name}.x)")
        gate_v = raw.trace(table, f"v({MIRROR}.{gate})")
        sink = gate_v - raw.trace(table, f"v({MIRROR}.{name}.tail)")
        index = np.flatnonzero(inside)[np.argmax(vsd[inside])]
        peaks[side] = (float(vsd[index]), float(time[index]))
        figures[f"vsd_{side}_max_v"] = float(vsd[inside].max())
        figures[f"vsd_{side}_min_v"] = float(vsd[inside].min())
        figures[f"cascode_gate_{side}_min_v"] = float(gate_v[inside].min())
        figures[f"sink_vds_{side}_min_v"] = float(sink[inside].min())

    side = max(peaks, key=lambda key: peaks[key][0])
    vsd, moment = peaks[side]
    rising = wave.full_swing_edges(time, clk, vdd, +1)
    start = rising[rising <= moment][-1]
    figures["vsd_max_v"] = vsd
    figures["vsd_max_side"] = float(list(SIDES).index(side))
    figures["vsd_max_after_rise_ns"] = (moment - start) * 1e9
    figures["vsd_max_clk_v"] = float(np.interp(moment, time, clk))
    figures["cascode_gate_min_v"] = wave.worst_low(figures[f"cascode_gate_{key}_min_v"] for key in SIDES)
    figures["sink_vds_min_v"] = wave.worst_low(figures[f"sink_vds_{key}_min_v"] for key in SIDES)
    figures["period_ns"] = 1e9 / found["freq_hz"]
    figures["vsd_margin_mv"] = 1e3 * (VSD_LIMIT - vsd)
    return figures


BENCHES = {"osc": osc, "startup": startup, "novref": novref, "vref_loss": vref_loss,
           "vref_return": vref_return, "headroom": headroom}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}} [RUN_DIR]", file=sys.stderr)
        return 2
    bench = argv[0]
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("error: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        table = raw.read(Path(run_dir) / f"{bench}.raw")
        figures = BENCHES[bench](table, supply(run_dir))
    except (raw.RawError, wave.WaveError, OSError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
