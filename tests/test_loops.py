import numpy as np
import pytest

import raw_cases
from meas import loops, raw

NETLIST = """
.subckt side VDD OUT G
xmain X G VDD VDD sg13_lv_pmos w=8u l=1u
xcasc OUT G X X sg13_lv_pmos w=8u l=0.5u
+ ng=1
cw X VDD 1f
.ends side
.subckt core VDD PB
xouta VDD OUTA GA side
xcap OUTA VDD cap_cmim w=2u l=2u
.ends core
"""


def test_flatten_names_inner_nets_as_extraction_does():
    found = loops.subcircuits(NETLIST)
    lines = loops.flatten("core", found)
    assert "xouta_xcasc outa ga xouta_x xouta_x sg13_lv_pmos w=8u l=0.5u ng=1" in lines
    assert "xouta_cw xouta_x VDD 1f" in lines
    assert "xcap outa VDD cap_cmim w=2u l=2u" in lines


def test_opened_cuts_only_the_cascode_gate(monkeypatch):
    monkeypatch.setitem(loops.CUTS, "a", ("xouta_g", {"xouta_x", "outa"}, "gate"))
    found = loops.subcircuits(NETLIST.replace("xouta VDD OUTA GA side", "xouta VDD OUTA xouta_g side"))
    text, cut = loops.opened(["VDD", "PB"], loops.flatten("core", found), "a")
    assert cut == 1
    assert "xouta_xcasc outa gin xouta_x xouta_x" in text
    assert "xouta_xmain xouta_x xouta_g VDD VDD" in text
    assert text.startswith(".subckt core_open VDD PB xouta_g gin rampa")


def test_opened_at_pb_moves_only_the_cascode_drain(monkeypatch):
    monkeypatch.setitem(loops.CUTS, "p", ("xref_g", {"xref_x", "pb"}, "pb"))
    netlist = NETLIST.replace("xouta VDD OUTA GA side", "xref VDD PB xref_g side\nxmirror VDD PB PB side")
    found = loops.subcircuits(netlist)
    text, cut = loops.opened(["VDD", "PB"], loops.flatten("core", found), "p")
    assert cut == 1
    assert "xref_xcasc pbd xref_g xref_x xref_x" in text
    # the diode-connected side's own gate stays on PB
    assert "xmirror_xmain xmirror_x PB VDD VDD" in text
    assert text.startswith(".subckt core_open VDD PB pbd xref_g rampa")


def test_opened_without_the_cascode_fails():
    found = loops.subcircuits(NETLIST)
    with pytest.raises(loops.NetlistError):
        loops.opened(["VDD", "PB"], loops.flatten("core", found), "r")


def test_a_subcircuit_with_too_few_nodes_fails():
    found = loops.subcircuits(NETLIST.replace("xouta VDD OUTA GA side", "xouta VDD OUTA side"))
    with pytest.raises(loops.NetlistError):
        loops.flatten("core", found)


def integrator_with_pole(unity_hz, pole_hz, low_hz=1.0, points_per_decade=200):
    """A0 / ((1 + jf/f0) (1 + jf/fp)) with A0 f0 = unity_hz: a known margin.

    With fp equal to unity_hz, |T| = 1 at 0.786 fp and the phase there is
    -90 - atan(0.786) degrees, a margin of 51.83 degrees.
    """
    frequency = np.logspace(0, 10, 10 * points_per_decade + 1)
    f0 = low_hz
    gain = unity_hz / f0
    loop = gain / (1 + 1j * frequency / f0) / (1 + 1j * frequency / pole_hz)
    return frequency, loop


def test_margin_of_a_known_loop():
    frequency, loop = integrator_with_pole(10e6, 10e6)
    found = loops.margin(frequency, loop)
    assert found["pm_deg"] == pytest.approx(51.83, abs=0.05)
    assert found["ugf_hz"] == pytest.approx(0.786 * 10e6, rel=2e-3)
    assert found["dc_gain_db"] == pytest.approx(20 * np.log10(10e6 / 2 ** 0.5), abs=0.01)


def test_margin_of_a_far_pole_is_near_90():
    frequency, loop = integrator_with_pole(1e6, 100e6)
    assert loops.margin(frequency, loop)["pm_deg"] == pytest.approx(90 - np.degrees(np.arctan(0.01)), abs=0.05)


def test_margin_judges_a_later_crossing():
    # a loop that falls through unity at 1 MHz with 80 degrees, rises above
    # it again and falls through at 50 MHz with 20 degrees
    frequency = np.logspace(0, 9, 901)
    gain_db = np.interp(np.log10(frequency), [0, 6, 7, 7.5, np.log10(50e6), 9], [60, 0, -10, 5, 0, -40])
    phase = np.interp(np.log10(frequency), [0, 6, 7, np.log10(50e6), 9], [0, -100, -130, -160, -200])
    loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    found = loops.margin(frequency, loop)
    assert found["pm_deg"] == pytest.approx(20.0, abs=0.5)
    assert found["ugf_hz"] == pytest.approx(50e6, rel=0.02)


def test_margin_without_a_crossing_fails():
    frequency, loop = integrator_with_pole(10e6, 10e6)
    with pytest.raises(loops.LoopError):
        loops.margin(frequency, loop / 1e9)


def test_margin_of_a_loop_that_is_not_finite_fails():
    frequency, loop = integrator_with_pole(10e6, 10e6)
    loop[100] = np.nan
    with pytest.raises(loops.LoopError):
        loops.margin(frequency, loop)


def break_tables(margins):
    """{side: {level: table}}, each break's loop with its pole set for a margin."""
    tables = {}
    for side, by_level in margins.items():
        tables[side] = {}
        for level, pole_hz in by_level.items():
            frequency, loop = integrator_with_pole(10e6, pole_hz)
            tables[side][level] = {"frequency": frequency, "loop": loop}
    return tables


@pytest.mark.parametrize("order", [("a", "r", "p"), ("p", "r", "a")])
def test_figures_pick_the_worst_break_and_level(order):
    # the pole at the unity frequency gives 51.8 degrees, a pole ten times
    # higher about 84; the worst break takes the low pole at one level only
    poles = {side: {"0.05": 100e6, "0.35": 100e6} for side in "arp"}
    poles[order[0]]["0.35"] = 10e6
    found = loops.figures(break_tables(poles))
    worst = loops.BREAKS[order[0]]
    assert found["pm_deg"] == pytest.approx(51.83, abs=0.05)
    assert found[f"pm_{worst}_deg"] == pytest.approx(51.83, abs=0.05)
    for side in order[1:]:
        assert found[f"pm_{loops.BREAKS[side]}_deg"] == pytest.approx(84.3, abs=0.2)
    assert found["ugf_mhz"] == pytest.approx(7.86, rel=2e-3)


def test_figures_without_a_break_fail():
    poles = {side: {"0.05": 100e6, "0.35": 100e6} for side in "ar"}
    with pytest.raises(loops.LoopError):
        loops.figures(break_tables(poles))


def test_figures_without_a_level_fail():
    poles = {side: {"0.05": 100e6, "0.35": 100e6} for side in "arp"}
    del poles["r"]["0.35"]
    with pytest.raises(loops.LoopError):
        loops.figures(break_tables(poles))


def test_read_tables_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(loops.LoopError):
        loops.read_tables(tmp_path)


def test_set_param_replaces_and_refuses_a_missing_one():
    body = ".param cut=1\n.param quarter=0\nr1 a b 1\n"
    assert ".param quarter=1\n" in loops.set_param(body, "quarter", 1)
    assert ".param cut=2\n" in loops.set_param(body, "cut", 2)
    with pytest.raises(loops.NetlistError):
        loops.set_param(body, "code", 3)


def complex_raw(frequency, loop):
    header = raw_cases.header(["frequency", "loop"], len(frequency), flags="complex")
    data = np.column_stack([frequency.astype(complex), loop]).astype(np.complex128)
    return header.encode() + b"Binary:\n" + data.tobytes()


def test_read_tables_reads_both_levels_and_refuses_a_truncated_one(tmp_path):
    frequency, loop = integrator_with_pole(10e6, 10e6)
    whole = complex_raw(frequency, loop)
    (tmp_path / "loop_0.05.raw").write_bytes(whole)
    (tmp_path / "loop_0.35.raw").write_bytes(whole)
    tables = loops.read_tables(tmp_path)
    found = loops.margin(tables["0.35"]["frequency"], tables["0.35"]["loop"])
    assert found["pm_deg"] == pytest.approx(51.83, abs=0.05)
    (tmp_path / "loop_0.35.raw").write_bytes(whole[:-64])
    with pytest.raises(raw.RawError):
        loops.read_tables(tmp_path)
