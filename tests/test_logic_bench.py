import numpy as np

from meas import logic

STEP = 0.1e-9
PERIOD = 62.5e-9
VDD = 1.2


def square(time, edges):
    """0/1 levels from a list of (moment, level) changes."""
    level = np.zeros_like(time)
    for moment, value in edges:
        level[time >= moment] = value
    return level


def clean(en_fall=1.99e-6, ready_edge=16, runt=None, eni_early=False, nocur_at=None):
    """A clock enabled at 50 ns and disabled by an EN fall, as the logic should answer it."""
    time = np.arange(0.0, 3e-6, STEP)
    rises = 100e-9 + PERIOD * np.arange(40)
    falls = rises + PERIOD / 2
    if runt is not None:
        falls[runt] = rises[runt] + 5e-9
    stop = falls[falls > en_fall][0]
    keep = rises < stop
    clk_edges = [(moment, 1.0) for moment in rises[keep]] + [(moment, 0.0) for moment in falls[falls <= stop]]
    clk = square(time, sorted(clk_edges))
    en = square(time, [(50e-9, 1.0), (en_fall, 0.0)])
    eni = square(time, [(50e-9, 1.0), (en_fall + 1e-9 if eni_early else stop + 0.5e-9, 0.0)])
    ready = square(time, [(rises[ready_edge - 1] + 1e-9, 1.0), (en_fall + 0.5e-9, 0.0)])
    nocur = np.zeros_like(time)
    if nocur_at is not None:
        nocur = square(time, [(nocur_at, 1.0), (en_fall, 0.0)])
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vref)": np.full_like(time, 0.3),
             "v(en)": VDD * en, "v(clk)": VDD * clk, "v(ready)": VDD * ready, "v(eni)": VDD * eni,
             "v(nocur)": VDD * nocur, "v(porb)": np.full_like(time, VDD)}
    return logic.Waves(table)


def test_clean_run_has_no_miss():
    misses, checks = logic.check(clean())
    assert misses == []
    assert checks >= 5


def test_en_fall_with_clk_low_has_no_miss():
    misses, _ = logic.check(clean(en_fall=2.01e-6))
    assert misses == []


def test_ready_at_the_wrong_edge_is_a_miss():
    misses, _ = logic.check(clean(ready_edge=15))
    assert len(misses) == 1 and "edge 15" in misses[0]


def test_enable_dropped_before_the_clk_fall_is_a_miss():
    misses, _ = logic.check(clean(eni_early=True))
    assert any("ENI fell" in miss for miss in misses)


def test_short_clk_pulse_is_a_miss():
    misses, _ = logic.check(clean(runt=20))
    assert any("shorter" in miss for miss in misses)


def test_ready_high_with_no_current_is_a_miss():
    misses, _ = logic.check(clean(nocur_at=1.5e-6))
    assert any("under a clear" in miss for miss in misses)
