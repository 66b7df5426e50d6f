import re
import shutil
import subprocess

import numpy as np
import pytest

import loop_cases
from meas import raw, wave
from model import fit

VA = fit.ROOT / "model" / "agrin_tick.va"
FLAGS = fit.ROOT / "tests" / "cases" / "model_flags.sp"


def parameters(**changes):
    values = dict(r0=10.5e3, r28=13.9e3, r63=18.0e3, k=1.0, c=2.1e-12, vtoi_offset=-1e-3,
                  comp_offset=-6e-3, comp_delay=2e-9, latch_delay=0.2e-9, start_level=2e-3,
                  current=21.5e-6, temp=27.0, vdd=1.2)
    values.update(changes)
    return fit.Parameters(**values)


def test_vtoi_offset_signs():
    assert fit.vtoi_offset(21.5e-6, 14e3) == pytest.approx(+1e-3)
    assert fit.vtoi_offset(21.4e-6, 14e3) == pytest.approx(-0.4e-3)


def test_mirror_ratio_flat():
    voltages = np.linspace(0, 0.4, 41)
    assert fit.mirror_ratio(voltages, np.full(41, 0.98), 0.3) == pytest.approx(0.98, rel=1e-9)


def test_mirror_ratio_weights_time_not_voltage():
    # k = 1 + a v charges to the threshold in the time of a t / ln(1 + a t)
    voltages = np.linspace(0, 0.4, 401)
    slope, threshold = 0.5, 0.3
    expected = slope * threshold / np.log(1 + slope * threshold)
    assert fit.mirror_ratio(voltages, 1 + slope * voltages, threshold) == pytest.approx(expected, rel=1e-5)
    falling = fit.mirror_ratio(voltages, 1 - slope * voltages, threshold)
    assert falling == pytest.approx(-slope * threshold / np.log(1 - slope * threshold), rel=1e-5)


def test_mirror_ratio_needs_the_whole_ramp():
    voltages = np.linspace(0, 0.2, 21)
    with pytest.raises(fit.FitError):
        fit.mirror_ratio(voltages, np.ones(21), 0.3)
    with pytest.raises(fit.FitError):
        fit.mirror_ratio(np.linspace(0, 0.4, 41), np.zeros(41), 0.3)


def test_resistance_through_the_three_codes():
    fitted = parameters()
    assert fitted.resistance(0) == 10.5e3
    assert fitted.resistance(28) == 13.9e3
    assert fitted.resistance(63) == 18.0e3
    assert fitted.resistance(14) == pytest.approx(12.2e3)
    assert fitted.resistance(42) == pytest.approx(13.9e3 + 4.1e3 * 14 / 35)
    with pytest.raises(fit.FitError):
        fitted.resistance(64)


def test_half_period_from_the_equations():
    fitted = parameters()
    current = (0.3 - 1e-3) / 13.9e3
    expected = 2.1e-12 * (0.294 - 2e-3) / current + 2.2e-9
    assert fitted.half_period(28) == pytest.approx(expected, rel=1e-12)
    # a larger R at code 63 gives a longer ramp, in proportion
    assert fitted.half_period(63) - 2.2e-9 == pytest.approx((expected - 2.2e-9) * 18.0 / 13.9, rel=1e-12)


def test_halves_of_a_known_loop():
    table = loop_cases.loop(half=31e-9, latch=0.2e-9, comp=2e-9, start=2e-3, threshold=0.294)
    found = fit.halves(table, 0.294, 1.2)
    assert len(found) == fit.LOOP_HALVES
    for half in found:
        assert half["latch_delay"] == pytest.approx(0.2e-9, abs=2e-12)
        assert half["comp_delay"] == pytest.approx(2e-9, abs=2e-12)
        assert half["ramp_time"] == pytest.approx(28.8e-9, abs=2e-12)
        assert half["start_level"] == pytest.approx(2e-3, abs=1e-5)


def test_halves_tell_the_two_delays_apart():
    table = loop_cases.loop(latch=0.5e-9, comp=1.5e-9)
    found = fit.halves(table, 0.294, 1.2)
    assert np.mean([half["latch_delay"] for half in found]) == pytest.approx(0.5e-9, abs=2e-12)
    assert np.mean([half["comp_delay"] for half in found]) == pytest.approx(1.5e-9, abs=2e-12)


def test_halves_of_a_short_run_fail():
    table = loop_cases.loop(count=4)
    with pytest.raises(fit.FitError):
        fit.halves(table, 0.294, 1.2)


def test_capacitance_from_the_ramp():
    halves = [{"latch_delay": 0.2e-9, "ramp_time": 28.8e-9, "comp_delay": 2e-9, "start_level": 2e-3}] * 4
    found = fit.timing(halves, 21.5e-6, 0.99, 0.294)
    assert found["c"] == pytest.approx(0.99 * 21.5e-6 * 28.8e-9 / 0.292, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.timing([dict(halves[0], start_level=0.3)], 21.5e-6, 1.0, 0.294)


CORE = """* drawn core
.subckt core VDD VSS PB VREFC ENI ENIB CHGA RSTA CHGB RSTB SET RST
X0 rampa CHGA outa VSS sg13_lv_nmos w=2u l=0.13u
X1 rampb CHGB outb VSS sg13_lv_nmos w=2u
+ l=0.13u
C0 rampa VSS 10f
.ends
"""


def test_probe_brings_out_the_ramps():
    text = fit.probe(CORE)
    assert text.startswith(".subckt core_probe VDD VSS PB VREFC ENI ENIB CHGA RSTA CHGB RSTB SET RST rampa rampb\n")
    assert "X1 rampb CHGB outb VSS sg13_lv_nmos w=2u l=0.13u" in text
    assert text.rstrip().endswith(".ends core_probe")


def test_probe_without_a_ramp_or_a_core_fails():
    with pytest.raises(fit.FitError):
        fit.probe(CORE.replace("rampb", "node7"))
    with pytest.raises(fit.FitError):
        fit.probe(CORE.replace("core", "other"))


def test_figures_must_be_printed():
    assert fit.need({"i_ua": 21.5}, ["i_ua"], "vtoi") == [21.5]
    with pytest.raises(fit.FitError):
        fit.need({"i_ua": float("nan")}, ["i_ua"], "vtoi")
    with pytest.raises(fit.FitError):
        fit.need({}, ["r28_ohm"], "vtoi")


def test_parameters_keep_their_values(tmp_path):
    fitted = parameters(c=2.3e-12)
    fitted.save(tmp_path / "parameters.json")
    assert fit.Parameters.load(tmp_path / "parameters.json") == fitted


def test_error_is_signed():
    assert fit.error_pct(16.16e6, 16.0e6) == pytest.approx(1.0)
    assert fit.error_pct(15.84e6, 16.0e6) == pytest.approx(-1.0)


def defaults():
    """The module's own parameter defaults, read from the Verilog-A source."""
    found = dict(re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", VA.read_text()))
    values = {name: float(found[name]) for name in ("r", "k", "c", "vtoi_offset", "comp_offset",
                                                   "comp_delay", "latch_delay", "start_level")}
    resistance = values.pop("r")
    return fit.Parameters(r0=resistance, r28=resistance, r63=resistance, current=0.0, temp=27.0, vdd=1.2,
                          **values)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "agrin_tick.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(path)], capture_output=True, text=True)
    assert done.returncode == 0 and path.exists(), done.stdout + done.stderr
    return path


def test_model_runs_at_its_equations(osdi, tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "OSDI", osdi)
    fitted = defaults()
    hertz = fit.frequency(fitted, folder=tmp_path)
    assert hertz == pytest.approx(1.0 / (2.0 * fitted.half_period()), rel=5e-4)
    assert 15.5e6 < hertz < 16.5e6


def test_model_flags(osdi, tmp_path):
    shutil.copy(FLAGS, tmp_path / "run.sp")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    table = raw.read(tmp_path / "flags.raw")
    time, supply = table["time"], table["v(vdd)"]

    def level(name, moment):
        return np.interp(moment, time, table[f"v({name})"]) / np.interp(moment, time, supply)

    # disabled, running, VREF lost, running, disabled, running
    for moment, nocur, porb in ((0.05e-6, 1, 0), (1.4e-6, 0, 1), (1.9e-6, 1, 0), (2.4e-6, 0, 1),
                                (2.9e-6, 1, 0), (3.4e-6, 0, 1)):
        assert level("nocur", moment) == pytest.approx(nocur, abs=0.01), f"nocur at {moment}"
        assert level("porb", moment) == pytest.approx(porb, abs=0.01), f"porb at {moment}"

    rising = wave.full_swing_edges(time, table["v(clk)"], 1.2, +1)
    for start, stop, running in ((0, 0.1e-6, False), (0.3e-6, 1.5e-6, True), (1.6e-6, 2.0e-6, False),
                                 (2.2e-6, 2.5e-6, True), (2.6e-6, 3.0e-6, False)):
        count = np.count_nonzero((rising > start) & (rising < stop))
        assert (count > 3) if running else (count == 0), f"{count} CLK edges from {start} to {stop} s"

    # the clear on the supply dip: asserted near 0.88 V, released near 0.92 V
    porb = table["v(porb)"] / supply
    fall = wave.crossings(time, porb, 0.5, -1)
    rise = wave.crossings(time, porb, 0.5, +1)
    fall, rise = fall[fall > 3.5e-6][0], rise[rise > 3.5e-6][0]
    falling_v, rising_v = np.interp(fall, time, supply), np.interp(rise, time, supply)
    assert 0.87 < falling_v < 0.885
    assert 0.92 < rising_v < 0.935
    assert 0.03 < rising_v - falling_v < 0.05


def test_dynamic_threshold_from_the_line_in_one_over_current():
    currents = np.array([16e-6, 20e-6, 24e-6])
    k, c, start = 1.0, 2.2e-12, 2e-3
    times = c * (0.32 - start) / (k * currents) + 0.4e-9
    threshold, delay = fit.dynamic_threshold(currents, times, k, c, start)
    assert threshold == pytest.approx(0.32, rel=1e-9)
    assert delay == pytest.approx(0.4e-9, rel=1e-6)


def test_dynamic_threshold_holds_a_positive_delay():
    currents = np.array([16e-6, 20e-6, 24e-6])
    times = 2.2e-12 * 0.33 / currents - 0.2e-9
    threshold, delay = fit.dynamic_threshold(currents, times, 1.0, 2.2e-12, 0.0)
    assert delay == fit.MIN_DELAY
    assert 2.2e-12 * threshold / 20e-6 + delay == pytest.approx(times[1], rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.dynamic_threshold(currents, -times, 1.0, 2.2e-12, 0.0)
    with pytest.raises(fit.FitError):
        fit.dynamic_threshold([20e-6], [30e-9], 1.0, 2.2e-12, 0.0)
