import numpy as np
import pytest

from meas import block, deck, raw, wave, whole

VDD = 1.08
EN_AT = 100e-9


def enable_table(edges):
    """EN rising at EN_AT and PORB switching at each (time, level) of edges, on a 1 ns grid to 3.1 us."""
    time = np.arange(0.0, 3.1e-6, 1e-9)
    en = np.where(time < EN_AT, 0.0, VDD)
    porb = np.zeros_like(time)
    for moment, level in edges:
        porb = np.where(time >= moment, level, porb)
    return {"time": time, "v(en)": en, "v(porb)": porb}


def test_release_time_from_en():
    found = block.release(enable_table([(EN_AT + 230e-9, VDD)]), VDD)
    assert found["t_release_ns"] == pytest.approx(230.0, abs=1.0)
    assert found["releases"] == 1


def test_release_that_falls_back_is_no_release():
    found = block.release(enable_table([(EN_AT + 100e-9, VDD), (EN_AT + 200e-9, 0.0)]), VDD)
    assert found["t_release_ns"] != found["t_release_ns"]
    assert found["releases"] == 1


def test_second_release_counts_from_en():
    edges = [(EN_AT + 50e-9, VDD), (EN_AT + 80e-9, 0.0), (EN_AT + 640e-9, VDD)]
    found = block.release(enable_table(edges), VDD)
    assert found["t_release_ns"] == pytest.approx(640.0, abs=1.0)
    assert found["releases"] == 2


def test_release_before_en_is_not_counted():
    table = enable_table([(EN_AT + 300e-9, VDD)])
    table["v(porb)"] = np.where(table["time"] < 40e-9, VDD, table["v(porb)"])
    assert block.release(table, VDD)["releases"] == 1


def test_en_that_never_rises_fails():
    table = enable_table([(EN_AT + 230e-9, VDD)])
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(wave.WaveError):
        block.release(table, VDD)


def test_missing_vector_fails():
    table = enable_table([(EN_AT + 230e-9, VDD)])
    del table["v(porb)"]
    with pytest.raises(raw.RawError):
        block.release(table, VDD)


HEADER = """* ss_cold passives=bcs temp=125
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs{tail}
.lib /kit/models/cornerCAP.lib cap_wcs{tail}
.lib /kit/models/cornerHBT.lib hbt_wcs
.option seed=1
.temp 125
.param vdd=1.08
.param passives=bcs
"""


@pytest.mark.parametrize("tail", ["", "_mismatch"])
def test_header_takes_the_row_passives(tail):
    header = whole.with_passives(HEADER.format(tail=tail), "bcs")
    assert f"cornerRES.lib res_bcs{tail}\n" in header
    assert f"cornerCAP.lib cap_bcs{tail}\n" in header
    assert "wcs" in header.split("cornerHBT.lib")[1]
    assert "passives" not in header.split("\n", 1)[1]
    assert "mos_ss" in header


def test_header_without_a_passive_section_fails():
    header = HEADER.format(tail="").replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", "")
    with pytest.raises(deck.DeckError):
        whole.with_passives(header, "bcs")


def test_unknown_passive_corner_fails():
    with pytest.raises(deck.DeckError):
        whole.with_passives(HEADER.format(tail=""), "nominal")


def test_release_that_wavers_at_mid_rail_counts_once():
    table = enable_table([(EN_AT + 100e-9, 0.55 * VDD), (EN_AT + 103e-9, 0.45 * VDD), (EN_AT + 106e-9, VDD)])
    found = block.release(table, VDD)
    assert found["releases"] == 1
    assert found["t_release_ns"] == pytest.approx(100.0, abs=1.0)


def test_release_counts_from_the_last_enable():
    table = enable_table([(EN_AT + 100e-9, VDD), (1.1e-6, 0.0), (1.3e-6, VDD)])
    table["v(en)"] = np.where((table["time"] >= 1.05e-6) & (table["time"] < 1.25e-6), 0.0, table["v(en)"])
    found = block.release(table, VDD)
    assert found["t_release_ns"] == pytest.approx(50.0, abs=1.0)
    assert found["releases"] == 1
