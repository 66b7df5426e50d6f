import numpy as np
import pytest

import raw_cases
from meas import review, wave

VDD = 1.2
PERIOD = 62.5e-9


def stopped_clock(stop_at):
    """A 50 % clock whose pulses after stop_at are removed, and EN falling at stop_at."""
    time, clk = raw_cases.clock(PERIOD, 0.5, VDD, 8)
    start = 5e-9 + np.floor((stop_at - 5e-9) / PERIOD) * PERIOD
    clk = np.where(time > start + PERIOD - 1e-9, 0.0, clk)
    en = np.where(time < stop_at, VDD, 0.0)
    return time, clk, en


def test_clean_stop_after_a_whole_high_phase():
    time, clk, en = stopped_clock(5e-9 + 3 * PERIOD + 10e-9)
    found = review.en_fall(time, clk, en, VDD)
    assert found["min_high_ns"] == pytest.approx(31.25, abs=0.1)
    assert found["half_period_ns"] == pytest.approx(31.25, abs=0.1)
    assert found["runt_count"] == 0
    assert found["stop_ns"] == pytest.approx(21.25, abs=0.1)
    assert found["clk_after_max_v"] < 0.01


def test_cut_pulse_reads_short():
    time, clk, en = stopped_clock(5e-9 + 3 * PERIOD + 10e-9)
    clk = np.where((time > 5e-9 + 3 * PERIOD + 10e-9) & (time < 5e-9 + 4 * PERIOD), 0.0, clk)
    assert review.en_fall(time, clk, en, VDD)["min_high_ns"] == pytest.approx(10.0, abs=0.2)


def test_partial_swing_counts_as_runt():
    time, clk, en = stopped_clock(5e-9 + 3 * PERIOD + 10e-9)
    bump = (time > 5e-9 + 5 * PERIOD) & (time < 5e-9 + 5 * PERIOD + 2e-9)
    clk = np.where(bump, 0.7, clk)
    found = review.en_fall(time, clk, en, VDD)
    assert found["runt_count"] == 1
    assert found["stop_ns"] > 62.5


def test_en_that_never_falls_fails():
    time, clk = raw_cases.clock(PERIOD, 0.5, VDD, 8)
    with pytest.raises(wave.WaveError):
        review.en_fall(time, clk, np.full_like(time, VDD), VDD)


def test_missing_raw_fails(tmp_path, capsys):
    assert review.main(["en_fall", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
