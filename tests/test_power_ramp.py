import math

import numpy as np
import pytest

from meas import power_ramp, raw, wave

PERIOD = 62.5e-9


def clock(time, supply, start, periods=None):
    """A full-swing clock from start with the given period lengths (the last one repeats) and 1 ns edges."""
    periods = periods or [PERIOD]
    edges = [start]
    while edges[-1] < time[-1]:
        edges.append(edges[-1] + periods[min(len(edges) - 1, len(periods) - 1)])
    knots, levels = [0.0], [0.0]
    for first, second in zip(edges[:-1], edges[1:]):
        fall = first + 0.5 * (second - first)
        knots += [first - 0.5e-9, first + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9]
        levels += [0.0, 1.0, 1.0, 0.0]
    return supply * np.interp(time, knots, levels)


def ramp(ready_at, periods=None, current=None, stop=13e-6):
    """A 10 us ramp to 1.2 V, a clock from 9 us and READY rising at ready_at."""
    time = np.linspace(0, stop, int(stop / 0.5e-9) + 1)
    supply = np.clip(time / 10e-6, 0, 1) * 1.2
    return {"time": time, "v(vdd)": supply, "v(clk)": clock(time, supply, 9e-6, periods),
            "v(ready)": np.where(time > ready_at, supply, 0.0),
            "i(vdd)": -np.full_like(time, 2e-6 if current is None else current)}


def test_steady_clock_after_ready_has_no_deviation():
    found = power_ramp.figures(ramp(10.5e-6), 1.2, power_ramp.PRESENT)
    assert found["ready_rise_v"] == pytest.approx(1.2, abs=1e-3)
    assert found["settled_ns"] == pytest.approx(62.5, abs=0.01)
    assert abs(found["period_worst_pct"]) < 0.05
    assert found["periods"] == pytest.approx(39, abs=1)
    assert math.isnan(found["ready_fall_v"])
    assert power_ramp.misses(found, power_ramp.PRESENT) == []


def test_ready_below_threshold_and_a_slow_period_are_caught():
    # a period 5 % long while READY is high, READY up at 0.96 * 1.2 * 0.7 V
    periods = [PERIOD] * 30 + [1.05 * PERIOD] + [PERIOD]
    found = power_ramp.figures(ramp(7e-6, periods), 1.2, power_ramp.PRESENT)
    assert found["ready_rise_v"] == pytest.approx(0.84, abs=1e-3)
    assert found["period_worst_pct"] == pytest.approx(5.0, abs=0.05)
    assert found["period_worst_v"] == pytest.approx(1.2, abs=1e-3)
    assert power_ramp.misses(found, power_ramp.PRESENT) == ["READY below the supply threshold", "period out of band"]


def test_worst_period_is_picked_in_both_orders():
    short_first = [PERIOD] * 20 + [0.96 * PERIOD, PERIOD, 1.035 * PERIOD] + [PERIOD]
    long_first = [PERIOD] * 20 + [1.035 * PERIOD, PERIOD, 0.96 * PERIOD] + [PERIOD]
    for periods in (short_first, long_first):
        found = power_ramp.figures(ramp(9.5e-6, periods), 1.2, power_ramp.PRESENT)
        assert found["period_worst_pct"] == pytest.approx(-4.0, abs=0.05)


def test_periods_before_ready_do_not_count():
    # a period twice as long before READY rises
    periods = [2 * PERIOD] + [PERIOD]
    found = power_ramp.figures(ramp(9.5e-6, periods), 1.2, power_ramp.PRESENT)
    assert abs(found["period_worst_pct"]) < 0.05


def test_falling_edges_are_not_periods():
    table = ramp(9.5e-6)
    table["v(clk)"] = table["v(vdd)"] - table["v(clk)"]
    found = power_ramp.figures(table, 1.2, power_ramp.PRESENT)
    assert found["settled_ns"] == pytest.approx(62.5, abs=0.01)
    # the inverted clock's rising edges come half a period later, not at the clock's rises
    edges = power_ramp.moving_edges(table["time"], table["v(clk)"], table["v(vdd)"])
    assert (edges[0] - 9e-6) % PERIOD == pytest.approx(0.5 * PERIOD, abs=1e-12)


def test_a_clock_at_twice_the_period_is_seen():
    found = power_ramp.figures(ramp(9.5e-6, [2 * PERIOD]), 1.2, power_ramp.PRESENT)
    assert found["settled_ns"] == pytest.approx(125.0, abs=0.01)
    found = power_ramp.figures(ramp(9.5e-6, [2 * PERIOD]), 1.2, power_ramp.PRESENT, reference=PERIOD)
    assert found["period_worst_pct"] == pytest.approx(100.0, abs=0.1)


def test_ready_fall_and_idle_current():
    table = ramp(np.inf, current=3.5e-6)
    found = power_ramp.figures(table, 1.2, power_ramp.ZERO)
    assert found["ready_rises"] == 0
    assert found["periods"] == 0
    assert found["idd_ua"] == pytest.approx(3.5, rel=1e-6)
    assert power_ramp.misses(found, power_ramp.ZERO) == []

    table = ramp(9.5e-6)
    table["v(ready)"] = np.where((table["time"] > 9.5e-6) & (table["time"] < 11e-6), table["v(vdd)"], 0.0)
    found = power_ramp.figures(table, 1.2, power_ramp.ZERO)
    assert found["ready_fall_v"] == pytest.approx(1.2, abs=1e-3)
    assert power_ramp.misses(found, power_ramp.ZERO) == ["READY without VREF"]


def test_too_few_settled_periods_fail():
    with pytest.raises(wave.WaveError):
        power_ramp.figures(ramp(12.8e-6), 1.2, power_ramp.PRESENT)


def test_missing_vector_fails():
    table = ramp(10.5e-6)
    del table["v(ready)"]
    with pytest.raises(raw.RawError):
        power_ramp.figures(table, 1.2, power_ramp.PRESENT)


def test_missing_reference_misses():
    found = power_ramp.figures(ramp(9.5e-6), 1.2, power_ramp.QUARTER, reference=math.nan)
    assert power_ramp.misses(found, power_ramp.QUARTER) == ["period out of band"]


def test_shapes_hold_their_supply_and_counts():
    up = power_ramp.shape("up", 10e-6, 1.2, power_ramp.LATE)
    assert (up["s0"], up["d1"], up["s1"], up["rises"], up["edges"]) == (0, 10e-6, 1.2, 1, power_ramp.UP_EDGES)
    assert up["late"] == pytest.approx(15e-6) and up["tstop"] > up["late"]
    # the dip waits for READY at 17 periods of 6.2 us, then takes the slope of the 10 us ramp each way
    dip = power_ramp.shape("dip", 10e-6, 1.2, power_ramp.PRESENT, 6.2e-6)
    assert (dip["s0"], dip["s1"], dip["s2"]) == (0, 1.2, 1.2)
    assert dip["d2"] == pytest.approx(10e-6 + 17 * 6.2e-6 + 3e-6)
    assert dip["s3"] == dip["s4"] == power_ramp.DIP_LEVEL and dip["s5"] == 1.2
    assert dip["d3"] - dip["d2"] == pytest.approx(10e-6 / 3)
    assert dip["d5"] - dip["d4"] == pytest.approx(10e-6 / 3)
    assert dip["rises"] == 2 and dip["tstop"] > dip["d5"] + 17 * 6.2e-6
    down = power_ramp.shape("down", 1e-3, 1.32, power_ramp.QUARTER, 6.2e-6)
    assert (down["s2"], down["s3"], down["edges"]) == (1.32, 0, 0)
    assert down["d3"] - down["d2"] == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        power_ramp.shape("sideways", 1e-3, 1.2, power_ramp.PRESENT)


def test_slowed_period_keeps_the_delays():
    values = {"comp_delay": 0.2e-9, "latch_delay": 0.3e-9}
    assert power_ramp.slowed_period(values, 62.5e-9, 1) == pytest.approx(62.5e-9)
    assert power_ramp.slowed_period(values, 62.5e-9, 100) == pytest.approx(100 * 61.5e-9 + 1e-9)


def test_plan_covers_ramps_cases_and_engines():
    runs = power_ramp.plan(["tt"])
    names = {run.name for run in runs}
    assert len(names) == len(runs) == 1 + 3 + 1 + 8 + 2 + 6
    assert runs[0].engine == "held"
    assert "whole-tt-up-10us-vref2" in names and "whole-tt-up-10us-vref1" in names
    assert "model-tt-up-1000us-vref3" in names and "model-tt-down-10us-vref2" in names
    assert "model-tt-dip-10us-vref2" in names and "model-tt-up-10us-vref3" in names


def falling(clear_at, periods=None, stop=1.5e-6):
    """A held run from 1.0 V falling at 0.12 V/us from 150 ns, the clear at clear_at (or never)."""
    time = np.linspace(0, stop, int(stop / 0.25e-9) + 1)
    supply = 1.0 - 0.12e6 * np.clip(time - 150e-9, 0, None)
    porb = np.where(time < clear_at, supply, 0.0)
    clk = clock(time, supply, 30e-9, periods)
    clk = np.where(time < clear_at + 5e-9, clk, 0.0)
    return {"time": time, "v(vdd)": supply, "v(clk)": clk, "v(xdut.porb)": porb}


def test_falling_run_counts_periods_up_to_the_clear():
    found = power_ramp.floor_figures(falling(1.0e-6), reference=PERIOD)
    # edges from 30 ns every 62.5 ns up to 1 us: 16 edges, 15 periods, the first dropped
    assert found["periods"] == 14
    assert found["ready_fall_v"] == pytest.approx(1.0 - 0.12 * 0.85, abs=1e-3)
    assert abs(found["period_worst_pct"]) < 0.05
    # a period 4 % long, then one 6 % short, and the reverse: the worst is the larger one
    for periods in ([PERIOD] * 8 + [1.04 * PERIOD, 0.94 * PERIOD, PERIOD],
                    [PERIOD] * 8 + [0.94 * PERIOD, 1.04 * PERIOD, PERIOD]):
        found = power_ramp.floor_figures(falling(1.0e-6, periods), reference=PERIOD)
        assert found["period_worst_pct"] == pytest.approx(-6.0, abs=0.05)
    assert power_ramp.misses(found, power_ramp.QUARTER) == ["period out of band"]


def test_falling_run_periods_after_the_clear_do_not_count():
    periods = [PERIOD] * 12 + [1.5 * PERIOD]
    found = power_ramp.floor_figures(falling(0.8e-6, periods), reference=PERIOD)
    assert abs(found["period_worst_pct"]) < 0.05


def test_held_run_takes_its_median_period():
    table = falling(np.inf, [2 * PERIOD])
    found = power_ramp.floor_figures(table)
    assert found["settled_ns"] == pytest.approx(125.0, abs=0.01)
    assert math.isnan(found["ready_fall_v"])


def test_falling_run_without_clock_or_porb_fails():
    table = falling(1.0e-6)
    table["v(clk)"] = np.zeros_like(table["time"])
    with pytest.raises(wave.WaveError):
        power_ramp.floor_figures(table, reference=PERIOD)
    table = falling(1.0e-6)
    del table["v(xdut.porb)"]
    with pytest.raises(raw.RawError):
        power_ramp.floor_figures(table, reference=PERIOD)


def test_floor_without_a_release_is_lost(tmp_path):
    run = power_ramp.Run("tt", "floor", "fall", 0.0, power_ramp.QUARTER, reference=PERIOD)
    run.params.update(power_ramp.floor_shape(math.nan, 1.2, power_ramp.QUARTER))
    result = power_ramp.execute(run, tmp_path, 1.2, False, PERIOD)
    assert result["error"].startswith("RampError") and not result["figures"]
    assert list(tmp_path.glob("*/run*.sp")) == []


def test_lost_and_stopped_runs_fail_the_table():
    run = power_ramp.Run("tt", "whole", "up", 10e-6, power_ramp.PRESENT)
    good = power_ramp.figures(ramp(10.5e-6), 1.2, power_ramp.PRESENT)
    text, failed = power_ramp.table([{"run": run, "tries": 1, "figures": good, "error": None}])
    assert failed == 0 and "present" in text
    text, failed = power_ramp.table([{"run": run, "tries": 2, "figures": good, "error": None},
                                     {"run": run, "tries": 5, "figures": {}, "error": "ngspice failed"}])
    assert failed == 2
    assert "stopped, ran at try 2" in text and "lost: ngspice failed" in text


def test_whole_circuit_and_late_reference_runs_go_first():
    runs = power_ramp.plan(["tt"])
    ordered = sorted(runs[1:], key=power_ramp.priority)
    assert [run.engine for run in ordered[:3]] == ["whole"] * 3
    assert ordered[3].case == power_ramp.LATE and ordered[3].ramp == 10e-6
    assert ordered[-1].shape in ("up", "dip", "down")
    assert power_ramp.priority(power_ramp.Run("tt", "model", "down", 1e-3, power_ramp.QUARTER)) < \
        power_ramp.priority(power_ramp.Run("tt", "model", "up", 1e-3, power_ramp.ZERO))


def test_floor_starts_from_the_1ms_model_ramp_or_the_whole_circuit():
    def result(engine, ramp, case, rise):
        return {"run": power_ramp.Run("tt", engine, "up", ramp, case), "figures": {"ready_rise_v": rise}}
    both = [result("whole", 10e-6, power_ramp.QUARTER, 0.95), result("model", 1e-3, power_ramp.QUARTER, 0.87)]
    assert power_ramp.floor_start(both, "tt", power_ramp.QUARTER) == pytest.approx(0.89)
    assert power_ramp.floor_start(both[:1], "tt", power_ramp.QUARTER) == pytest.approx(0.97)
    assert math.isnan(power_ramp.floor_start(both, "tt", power_ramp.PRESENT))
    assert math.isnan(power_ramp.floor_start(both, "ss_cold", power_ramp.QUARTER))


def test_floor_starts_no_higher_than_the_corners_supply():
    held = {"run": power_ramp.Run("ss_cold", "held", "static", 0.0, power_ramp.PRESENT),
            "figures": {"settled_ns": 71.4}}
    rises = [{"run": power_ramp.Run("ss_cold", "whole", "up", 10e-6, case), "figures": {"ready_rise_v": rise}}
             for case, rise in ((power_ramp.PRESENT, 1.08), (power_ramp.QUARTER, 0.95))]
    present, quarter = power_ramp.floor_runs([held] + rises, "ss_cold", 1.08)
    assert present.params["start"] == pytest.approx(1.08)
    assert quarter.params["start"] == pytest.approx(0.97)
    nothing, _ = power_ramp.floor_runs([held], "ss_cold", 1.08)
    assert math.isnan(nothing.params["start"])
