"""The control logic around the oscillator model, and its reset test.

    python3 -m meas.logic [--run DIR]

Prints failures (misses of the bench below), checks, and unknown_outputs,
the reset test's count on the RTL and on the routed netlist (meas.reset).

benches/logic.sp runs rtl/osc_ctrl.sv in Icarus through d_cosim against
the Verilog-A model of the oscillator (build/model/agrin_tick.osdi, made by
make). The waveforms are then checked against the behaviour of the ports:
READY is cleared while EN is low, while no current flows and while the
supply is below the power-on threshold, rises at the 16th rising CLK edge
after the clear is released, and a falling EN takes effect at the next CLK
fall, with no short CLK pulse. Each miss is printed on stderr and counted.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import deck, raw, reset, wave

ROOT = deck.ROOT
BENCH = ROOT / "benches" / "logic.sp"
RTL = ROOT / "rtl" / "osc_ctrl.sv"
MODEL = ROOT / "build" / "model" / "agrin_tick.osdi"

READY_EDGES = 16
# the por block's rising threshold lies between 0.85 and 1.00 V; below the
# lower end no corner may release the clear
SUPPLY_LOW = 0.85
VREF_LOST = 0.1
# async clear and bridge delays of the bench
SETTLE = 3e-9
# READY fell 207 ns after VREF was lost in the transistors, through the
# power-on clear; their no-current flag rose 528 ns after it
LOSS_LIMIT = 1e-6
# the power-on clear settles within 300 ns
POR_LIMIT = 300e-9
SUPPLY_GOOD = 1.07
VREF_GOOD = 0.25
START_LIMIT = 1e-6
RUNT_FRACTION = 0.8


class Waves:
    """Logic levels of the bench's nodes against half the moving supply."""

    def __init__(self, table):
        self.time = raw.trace(table, "time")
        self.vdd = raw.trace(table, "v(vdd)")
        self.vref = raw.trace(table, "v(vref)")
        self.analog = {name: raw.trace(table, f"v({name})") for name in ("en", "clk", "ready", "eni", "nocur", "porb")}

    def high(self, name):
        return self.analog[name] > 0.5 * self.vdd

    def edges(self, name, direction):
        value = self.analog[name] - 0.5 * self.vdd
        times = wave.crossings(self.time, value, 0.0, direction)
        # below 0.4 V no level is defined
        return times[np.interp(times, self.time, self.vdd) > 0.4]

    def at(self, name, moment):
        return bool(np.interp(moment, self.time, self.analog[name]) > 0.5 * np.interp(moment, self.time, self.vdd))


def spans(time, flag):
    """(start, stop) of each run of True in flag."""
    flag = np.asarray(flag, dtype=bool)
    change = np.flatnonzero(np.diff(flag.astype(int)))
    starts = [time[0]] if flag[0] else []
    stops = []
    for index in change:
        if flag[index + 1]:
            starts.append(time[index + 1])
        else:
            stops.append(time[index + 1])
    if flag[-1]:
        stops.append(time[-1])
    return list(zip(starts, stops))


def check(waves):
    """Misses of the logic's behaviour, and the number of checks made."""
    misses = []
    checks = 0
    time = waves.time
    ready_rises = waves.edges("ready", +1)
    clk_rises = waves.edges("clk", +1)
    clk_falls = waves.edges("clk", -1)

    # READY low under every clear, after the clear has had time to act
    flagged = (~waves.high("en")) | waves.high("nocur") | (~waves.high("porb"))
    for start, stop in spans(time, flagged):
        checks += 1
        late = (time > start + SETTLE) & (time < stop) & waves.high("ready")
        if np.any(late):
            misses.append(f"READY high at {time[late][0] * 1e6:.3f} us under a clear from {start * 1e6:.3f} us")

    # READY low while the supply is below any corner's power-on threshold
    for start, stop in spans(time, waves.vdd < SUPPLY_LOW):
        checks += 1
        late = (time > start + POR_LIMIT) & (time < stop) & waves.high("ready")
        if np.any(late):
            misses.append(f"READY high at {time[late][0] * 1e6:.3f} us with the supply low from {start * 1e6:.3f} us")
    cleared = flagged | (waves.vdd < SUPPLY_LOW)

    # READY low while VREF is lost, whatever the flags say
    for start, stop in spans(time, waves.vref < VREF_LOST):
        checks += 1
        late = (time > start + LOSS_LIMIT) & (time < stop) & waves.high("ready")
        if np.any(late):
            misses.append(f"READY high at {time[late][0] * 1e6:.3f} us with VREF lost from {start * 1e6:.3f} us")

    # READY rises at the 16th rising CLK edge after the clear is released, and
    # every release long enough gives it
    released = spans(time, ~cleared)
    for start, stop in released:
        rises = ready_rises[(ready_rises > start) & (ready_rises <= stop)]
        edges = clk_rises[(clk_rises > start) & (clk_rises <= stop)]
        if len(edges) < READY_EDGES + 2:
            if len(rises):
                checks += 1
                misses.append(f"READY rose at {rises[0] * 1e6:.3f} us after {len(edges)} CLK edges")
            continue
        checks += 1
        if len(rises) != 1:
            misses.append(f"READY rose {len(rises)} times in the release from {start * 1e6:.3f} us")
            continue
        count = int(np.sum(edges <= rises[0]))
        lag = rises[0] - edges[count - 1] if count else float("inf")
        # an edge within the bench's threshold spread of the release may fall
        # on either side of it for the logic
        allowed = {READY_EDGES}
        if np.any((clk_rises > start - SETTLE) & (clk_rises <= start)):
            allowed.add(READY_EDGES - 1)
        if np.any((clk_rises > start) & (clk_rises < start + SETTLE)):
            allowed.add(READY_EDGES + 1)
        if count not in allowed or lag > SETTLE:
            misses.append(f"READY rose at {rises[0] * 1e6:.3f} us, {lag * 1e9:.2f} ns after CLK edge {count} "
                          f"of the release from {start * 1e6:.3f} us")

    # EN falls: the internal enable waits for the next CLK fall
    eni_falls = waves.edges("eni", -1)
    for moment in waves.edges("en", -1):
        if np.interp(moment, time, waves.vdd) < SUPPLY_LOW or not waves.at("eni", moment - SETTLE):
            continue
        checks += 1
        after = eni_falls[eni_falls >= moment]
        if len(after) == 0:
            misses.append(f"ENI never fell after EN fell at {moment * 1e6:.3f} us")
            continue
        due = clk_falls[clk_falls > moment]
        due = due[0] if len(due) else float("inf")
        if not due - SETTLE <= after[0] <= due + SETTLE:
            misses.append(f"ENI fell at {after[0] * 1e6:.4f} us after EN fell at {moment * 1e6:.4f} us, "
                          f"due at {due * 1e6:.4f} us")

    # every CLK high pulse full length while VREF and the supply are good,
    # and no CLK edge while disabled
    good = (waves.vdd > SUPPLY_GOOD) & (waves.vref > VREF_GOOD)
    following = np.searchsorted(clk_falls, clk_rises)
    highs = [clk_falls[index] - rise for rise, index in zip(clk_rises, following)
             if index < len(clk_falls) and np.all(good[(time >= rise) & (time <= clk_falls[index])])]
    if highs:
        typical = float(np.median(highs))
        checks += 1
        short = [width for width in highs if width < RUNT_FRACTION * typical]
        if short:
            misses.append(f"{len(short)} CLK high pulses shorter than {RUNT_FRACTION:.0%} of {typical * 1e9:.2f} ns")
    disabled = spans(time, ~waves.high("eni"))
    for start, stop in disabled:
        checks += 1
        inside = clk_rises[(clk_rises > start + SETTLE) & (clk_rises < stop)]
        if len(inside):
            misses.append(f"CLK rose at {inside[0] * 1e6:.3f} us with ENI low from {start * 1e6:.3f} us")

    # CLK starts within 1 us of each EN rise with the supply good and VREF present
    for moment in waves.edges("en", +1):
        if np.interp(moment, time, waves.vdd) < SUPPLY_LOW or np.interp(moment, time, waves.vref) < VREF_LOST:
            continue
        checks += 1
        first = clk_rises[clk_rises > moment]
        if len(first) == 0 or first[0] - moment > START_LIMIT:
            misses.append(f"no CLK edge within 1 us of EN rising at {moment * 1e6:.3f} us")
    return misses, checks


def compile_logic(run_dir, source=RTL):
    """Icarus image of the control logic for d_cosim, on a 1 ns time unit."""
    timescale = run_dir / "timescale.v"
    timescale.write_text("`timescale 1ns/1ps\n")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "osc_ctrl.vvp"), str(timescale), str(source)],
                          capture_output=True, text=True)
    if done.returncode:
        raise deck.DeckError(f"iverilog failed: {done.stderr.strip()}")


# In the transistors and in the model, VREF lost trips the VREF-present
# comparator of the power-on clear. The second case lowers that threshold to
# 1 % of the supply and VREF only to 50 mV (a sixth of the current), so that
# the no-current flag alone must clear READY.
CASES = {"as_built": {}, "no_current_only": {"vref_present": "0.01", "vref_lost": "0.05"}}


def run_case(run_dir, params):
    run_dir.mkdir(parents=True, exist_ok=True)
    compile_logic(run_dir)
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {MODEL}\n")
    title, _, body = BENCH.read_text().partition("\n")
    for name, value in params.items():
        body, count = re.subn(rf"(?im)^\.param\s+{name}\s*=.*$", f".param {name}={value}", body)
        if count != 1:
            raise deck.DeckError(f"{BENCH} has no single .param {name}")
    deck.tries(run_dir, f"{title}\n{body}")
    return check(Waves(raw.read(run_dir / "logic.raw")))


def bench(run_dir):
    if not MODEL.exists():
        raise deck.DeckError(f"{MODEL} is missing; make builds it")
    failures = checks = 0
    for name, params in CASES.items():
        misses, made = run_case(Path(run_dir) / name, params)
        for miss in misses:
            print(f"miss ({name}): {miss}", file=sys.stderr)
        failures += len(misses)
        checks += made
    return {"failures": failures, "checks": checks}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", help="run folder (default build/run/logic)")
    args = parser.parse_args(argv)
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.run or ROOT / "build" / "run" / "logic")
    try:
        figures = bench(run_dir)
        counts = reset.reset_counts(run_dir / "reset")
    except (deck.DeckError, raw.RawError, wave.WaveError, reset.ResetError, OSError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1
    for view, count in counts.items():
        figures[f"unknown_outputs_{view}"] = count
    figures["unknown_outputs"] = sum(counts.values())
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
