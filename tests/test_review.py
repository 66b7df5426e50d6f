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


def en_low_case(idd, clk, edge):
    return {"idd_off_ua": idd, "clk_low_max_v": clk, "q_before_v": 1e-6, "t_first_edge_ns": edge}


def test_en_low_takes_the_worst_in_either_order():
    first = en_low_case(0.5, 2e-5, 68.0)
    second = en_low_case(3.9, 1e-6, 141.0)
    for cases in ({"a": first, "b": second}, {"b": second, "a": first}):
        found = review.en_low(cases)
        assert found["cases"] == 2
        assert found["idd_off_max_ua"] == 3.9
        assert found["clk_low_max_v"] == 2e-5
        assert found["t_first_edge_min_ns"] == 68.0
        assert found["t_first_edge_max_ns"] == 141.0


def test_en_low_case_without_a_figure_fails():
    case = en_low_case(0.5, 2e-5, 68.0)
    del case["idd_off_ua"]
    with pytest.raises(wave.WaveError):
        review.en_low({"a": case})


def test_en_low_limit_and_missing_figures(tmp_path, capsys):
    folder = tmp_path / "en_low-tt-000"
    folder.mkdir()
    (folder / "figures.txt").write_text(
        "clk_low_max_v = 1e-08\nidd_off_ua = 1.5\nq_before_v = 1e-08\nt_first_edge_ns = 90.2\n")
    assert review.main(["en_low", str(folder)]) == 0
    assert "idd_off_max_ua = 1.5" in capsys.readouterr().out
    assert review.main(["en_low", "--limit-ua", "1", str(folder)]) == 1
    (folder / "figures.txt").write_text("idd_off_ua = 0.2\ngarbled\n")
    assert review.main(["en_low", str(folder)]) == 1
    assert review.main(["en_low", str(tmp_path / "missing")]) == 1


def test_frequency_change_signs():
    change = review.frequency_change(16.0, {"1k": 16.08, "10k": 16.0, "50k": 15.92})
    assert change["1k"] == pytest.approx(0.5)
    assert change["10k"] == 0.0
    assert change["50k"] == pytest.approx(-0.5)


def test_vref_impedance_runs(tmp_path, capsys):
    folders = []
    for name, freq in (("tt-10k", 16.0), ("tt-50k", 15.84)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "figures.txt").write_text(f"freq_mhz = {freq}\nduty_pct = 50\n")
        folders.append(str(folder))
    assert review.main(["vref_impedance", *folders]) == 0
    assert "-1.000 % against tt-10k" in capsys.readouterr().out
    (tmp_path / "tt-50k" / "figures.txt").write_text("duty_pct = 50\n")
    assert review.main(["vref_impedance", *folders]) == 1
    assert review.main(["vref_impedance", folders[0], str(tmp_path / "missing")]) == 1
