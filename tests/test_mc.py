import pytest

from meas import mc, wave


def test_spread_of_known_values_in_either_order():
    for values in ([15.0, 16.0, 17.0], [17.0, 15.0, 16.0]):
        found = mc.spread("freq_mhz", values)
        assert found["freq_mhz_mean"] == pytest.approx(16.0)
        assert found["freq_mhz_sigma"] == pytest.approx(1.0)
        assert found["freq_mhz_min"] == 15.0
        assert found["freq_mhz_max"] == 17.0


def test_spread_needs_two_seeds():
    with pytest.raises(wave.WaveError):
        mc.spread("duty_pct", [50.0])


def test_margins_count_codes_to_both_ends():
    assert mc.margins(0) == {"below": 0, "above": 63}
    assert mc.margins(9) == {"below": 9, "above": 54}
    with pytest.raises(wave.WaveError):
        mc.margins(64)


def test_smallest_margin_in_either_order():
    found = {("ss_cold", 1): mc.margins(9), ("ff_hot", 2): mc.margins(60), ("ss_cold", 3): mc.margins(5)}
    for order in (list(found.items()), list(found.items())[::-1]):
        key, smallest = mc.smallest_margin(dict(order))
        assert key == ("ff_hot", 2) and smallest == 3
    with pytest.raises(wave.WaveError):
        mc.smallest_margin({})


def test_projected_margin_from_the_spread_of_codes():
    # mean 10, sample sigma 2: three sigmas reach code 4 below and 16 above
    assert mc.projected_margin([8, 10, 12]) == pytest.approx(4.0)
    assert mc.projected_margin([53, 55, 57]) == pytest.approx(63 - 61.0)
