from dataclasses import replace

import pytest

from design import budget
from model import fit

CODE = 28


def parameters(**changes):
    values = dict(r0=10.5e3, r28=13.9e3, r63=18.0e3, k=1.0, c=2.1e-12, vtoi_offset=-1e-3,
                  comp_offset=-6e-3, comp_delay=2e-9, latch_delay=0.2e-9, start_level=2e-3,
                  current=21.5e-6, temp=27.0, vdd=1.2)
    values.update(changes)
    return fit.Parameters(**values)


def only(point, trim=None):
    """The terms of a point against the trim point, keyed by name."""
    return budget.split(trim or parameters(), point, CODE)


def test_delay_term_is_exactly_first_order():
    trim = parameters()
    half = trim.half_period(CODE)
    terms = only(parameters(comp_delay=2.1e-9))
    assert terms["comparator delay"] == pytest.approx(-100.0 * 0.1e-9 / half, rel=1e-9)
    exact = budget.change_pct(trim, parameters(comp_delay=2.1e-9), CODE)
    assert exact == pytest.approx(-100.0 * 0.1e-9 / (half + 0.1e-9), rel=1e-9)
    assert terms["comparator delay"] < exact < 0
    assert all(value == pytest.approx(0.0, abs=1e-12) for name, value in terms.items() if name != "comparator delay")


def test_latch_delay_shorter_is_faster():
    terms = only(parameters(latch_delay=0.1e-9))
    assert terms["latch delay"] > 0
    assert terms["latch delay"] == pytest.approx(100.0 * 0.1e-9 / parameters().half_period(CODE), rel=1e-9)


def test_signs_of_the_ramp_terms():
    # more R, C or comparator offset lengthens the ramp; more k, V-to-I offset or start level shortens it
    assert only(parameters(r0=10.6e3, r28=14.0e3, r63=18.1e3))["R"] < 0
    assert only(parameters(c=2.2e-12))["C"] < 0
    assert only(parameters(comp_offset=-4e-3))["comparator offset"] < 0
    assert only(parameters(k=1.01))["mirror ratio"] > 0
    assert only(parameters(vtoi_offset=0.0))["V-to-I offset"] > 0
    assert only(parameters(start_level=4e-3))["start level"] > 0


def test_capacitor_term_against_a_known_change():
    # C up 1 %: the ramp, which is the half period less the delays, grows 1 %
    trim = parameters()
    half = trim.half_period(CODE)
    ramp = half - trim.comp_delay - trim.latch_delay
    terms = only(parameters(c=2.121e-12))
    assert terms["C"] == pytest.approx(-1.0 * ramp / half, rel=1e-6)


def test_resistor_term_follows_the_code():
    # only the string's head moves: the term is zero at code 0's far end and largest at code 0
    trim = parameters()
    point = parameters(r0=10.5e3 * 1.01)
    assert budget.split(trim, point, 63)["R"] == pytest.approx(0.0, abs=1e-12)
    assert budget.split(trim, point, 0)["R"] < budget.split(trim, point, 14)["R"] < 0


def test_sum_of_terms_against_the_whole_change():
    trim = parameters()
    point = parameters(r0=10.53e3, r28=13.93e3, r63=18.04e3, k=0.998, c=2.104e-12, vtoi_offset=-0.8e-3,
                       comp_offset=-5.5e-3, comp_delay=2.03e-9, latch_delay=0.19e-9, start_level=2.4e-3)
    total = sum(only(point, trim).values())
    exact = budget.change_pct(trim, point, CODE)
    assert total == pytest.approx(exact, abs=0.01 * abs(exact))
    assert total != pytest.approx(exact, abs=1e-9)


def test_terms_cover_every_parameter_of_the_equation():
    trim = parameters()
    point = parameters(r0=11e3, r28=14e3, r63=19e3, k=0.9, c=2.3e-12, vtoi_offset=2e-3, comp_offset=-2e-3,
                       comp_delay=2.5e-9, latch_delay=0.3e-9, start_level=5e-3, current=30e-6, temp=125, vdd=1.32)
    every = [name for _, fields in budget.TERMS for name in fields]
    assert budget.moved(trim, point, every, 1.0).half_period(CODE) == pytest.approx(point.half_period(CODE))
    assert replace(trim, current=30e-6, temp=125.0, vdd=1.32).half_period(CODE) == trim.half_period(CODE)


def test_worst_is_signed_in_both_orders():
    assert budget.worst([-0.3, 0.2]) == -0.3
    assert budget.worst([0.2, -0.3]) == -0.3
    assert budget.worst([0.4, -0.3]) == 0.4
    assert budget.worst([-0.3, 0.4]) == 0.4
    with pytest.raises(budget.BudgetError):
        budget.worst([])


def test_drift_from_the_trim_point():
    assert budget.drift_pct(1.0, 16.0) == pytest.approx(1.0)
    assert budget.drift_pct(1.0, 16.16) == pytest.approx(0.0, abs=1e-12)
    assert budget.drift_pct(-0.5, 15.92) == pytest.approx(0.0, abs=1e-12)
    assert budget.drift_pct(0.0, 16.16) < 0


def test_nearest_code_from_both_sides():
    trim = parameters()
    code = budget.nearest_code(trim)
    below = budget.frequency_hz(trim, code + 1)
    above = budget.frequency_hz(trim, code - 1)
    assert below < budget.TARGET_HZ < above or code in (0, 63)
    here = abs(budget.frequency_hz(trim, code) - budget.TARGET_HZ)
    assert here <= abs(below - budget.TARGET_HZ)
    assert here <= abs(above - budget.TARGET_HZ)
    # a larger capacitor needs less R, so a lower code
    assert budget.nearest_code(parameters(c=2.2e-12)) < code


def test_string_drift_at_each_code():
    trim = parameters()
    point = parameters(r0=10.5e3 * 1.02)
    assert budget.string_drift_pct(trim, point, 0) == pytest.approx(2.0)
    assert budget.string_drift_pct(trim, point, 28) == pytest.approx(0.0)
    assert 0 < budget.string_drift_pct(trim, point, 4) < 2.0
