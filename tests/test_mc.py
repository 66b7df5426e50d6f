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
