"""A synthetic run of the core with its latch, with known delays, start level and ramp time."""

import numpy as np


def edge(time, moment, rising, width=0.05e-9):
    """0 to 1 (or 1 to 0) through one half at moment, linear over width."""
    level = np.clip((time - moment) / width + 0.5, 0.0, 1.0)
    return level if rising else 1.0 - level


def loop(half=31e-9, latch=0.2e-9, comp=2e-9, start=2e-3, threshold=0.294, vdd=1.2, count=8,
         delay=5e-9, step=0.02e-9):
    """Traces of loop.raw over count half periods.

    Half n starts at delay + n * half with the comparator edge that ends the
    other ramp: SET before each half of ramp B (n even), RST before each half
    of ramp A. Its ramp is released latch later, rises linearly from start
    and crosses threshold comp before the next half starts.
    """
    time = np.arange(0.0, delay + count * half, step)
    ramp_time = half - latch - comp
    slope = (threshold - start) / ramp_time
    traces = {name: np.zeros_like(time) for name in ("set", "rst", "rsta", "rstb", "rampa", "rampb")}
    traces["rsta"] += 1.0
    traces["rstb"] += 1.0
    for n in range(count):
        begin = delay + n * half
        comparator, own, other, ramp = ("set", "rstb", "rsta", "rampb") if n % 2 == 0 else ("rst", "rsta", "rstb", "rampa")
        traces[comparator] += edge(time, begin, True) * edge(time, begin + 3e-9, False)
        release = begin + latch
        traces[own] *= edge(time, release, False) + edge(time, release + half, True)
        traces[other] = np.maximum(traces[other], edge(time, release, True) * edge(time, release + half, False))
        rising = (time >= release) & (time < release + half)
        traces[ramp][rising] = start + slope * (time[rising] - release)
    table = {"time": time}
    for name in ("set", "rst", "rsta", "rstb"):
        table[f"v({name})"] = vdd * np.clip(traces[name], 0.0, 1.0)
    table["v(xcore.rampa)"] = traces["rampa"]
    table["v(xcore.rampb)"] = traces["rampb"]
    return table
