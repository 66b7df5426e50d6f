import math

import pytest

from meas import wave, whole


@pytest.mark.parametrize("delays", [[120.0, 450.0, 300.0], [450.0, 300.0, 120.0]])
def test_latest_start_up_case_in_either_order(delays):
    assert whole.latest(delays) == 450.0


@pytest.mark.parametrize("delays", [[math.nan, 140.0], [140.0, math.nan]])
def test_a_case_that_never_starts_is_no_value(delays):
    assert math.isnan(whole.latest(delays))


def test_no_case_fails():
    with pytest.raises(wave.WaveError):
        whole.latest([])

