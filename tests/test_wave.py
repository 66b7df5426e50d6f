import numpy as np
import pytest

import raw_cases
from meas import wave

VDD = 1.2


def test_clock_period_and_duty():
    time, clk = raw_cases.clock(62.5e-9, 0.4, VDD, 8)
    found = wave.clock(time, clk, VDD, periods=4)
    assert found["freq_hz"] == pytest.approx(16e6, rel=1e-3)
    assert found["duty"] == pytest.approx(0.4, abs=2e-3)


def test_swapped_edges_read_as_the_complement():
    time, clk = raw_cases.clock(62.5e-9, 0.4, VDD, 8)
    found = wave.clock(time, VDD - clk, VDD, periods=4)
    assert found["duty"] == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_periods_between_falling_edges_keep_the_duty(duty):
    time, clk = raw_cases.clock(62.5e-9, duty, VDD, 4)
    found = wave.clock(time, clk, VDD, periods=2, edge=-1)
    assert found["freq_hz"] == pytest.approx(16e6, rel=1e-3)
    assert found["duty"] == pytest.approx(duty, abs=2e-3)
    inverted = wave.clock(time, VDD - clk, VDD, periods=2, edge=-1)
    assert inverted["duty"] == pytest.approx(1.0 - duty, abs=2e-3)


def test_falling_window_ends_at_the_last_falling_edge():
    time, clk = raw_cases.clock(62.5e-9, 0.5, VDD, 4)
    falling = wave.full_swing_edges(time, clk, VDD, -1)
    found = wave.clock(time, clk, VDD, periods=2, edge=-1)
    assert found["stop"] == falling[-1] and found["start"] == falling[-3]


def test_half_frequency_is_not_taken_for_full():
    time, clk = raw_cases.clock(125e-9, 0.5, VDD, 6)
    found = wave.clock(time, clk, VDD, periods=4)
    assert found["freq_hz"] == pytest.approx(8e6, rel=1e-3)


def test_runt_is_no_edge():
    time, clk = raw_cases.clock(62.5e-9, 0.5, VDD, 8)
    runt = (time > 200e-9) & (time < 203e-9)
    clk = clk.copy()
    clk[runt] = np.maximum(clk[runt], 0.7)
    rising = wave.full_swing_edges(time, clk, VDD, +1)
    assert len(rising) == 8


def test_too_few_edges_fail():
    time, clk = raw_cases.clock(62.5e-9, 0.5, VDD, 3)
    with pytest.raises(wave.WaveError):
        wave.clock(time, clk, VDD, periods=4)


def test_first_edge_delay():
    time, clk = raw_cases.clock(62.5e-9, 0.5, VDD, 3, delay=400e-9)
    assert wave.first_edge(time, clk, VDD, after=100e-9) == pytest.approx(300e-9, abs=0.1e-9)


def test_average_of_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 100e-6, 300e-6)
    assert wave.average(time, current, 0, 100e-9) == pytest.approx(200e-6, rel=1e-2)


@pytest.mark.parametrize("values", [[0.5, -2.0], [-2.0, 0.5]])
def test_worst_against_target_either_order(values):
    assert wave.worst(values, 0.0) == -2.0


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_high_and_low_either_order(values):
    assert wave.worst_high(values) == 3.0
    assert wave.worst_low(values) == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(wave.WaveError):
        wave.worst([], 0.0)
