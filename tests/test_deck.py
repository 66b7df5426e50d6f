import subprocess
from pathlib import Path

import pytest

from meas import deck


@pytest.mark.parametrize("name", ["nokit", "zz"])
def test_unknown_corner_stops_before_writing(tmp_path, capsys, name):
    run_dir = tmp_path / "run"
    assert deck.main(["benches/osc.sp", "--corner", name, "--run", str(run_dir)]) == 1
    message = capsys.readouterr().err
    assert f"unknown corner '{name}'" in message
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert corner in message
    assert not run_dir.exists()


def test_process_name_picks_its_corner():
    assert deck.corner("ss")["name"] == "ss_cold"
    assert deck.corner("ff_hot")["res"] == "bcs"


def test_header_follows_the_corner():
    text = deck.header(deck.corner("ss_cold"), -40, 1.08, seed=3)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text and "seed=3" in text


def test_given_parameter_replaces_the_deck_default(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("title\n.param code=28\nr1 a 0 1k\n.end\n")
    text = deck.write(source, tmp_path / "run", params=["code=5"]).read_text()
    assert ".param code=5" in text
    assert ".param code=28" not in text


class FakeNgspice:
    """Stands in for ngspice: each call takes the next of the given logs."""

    def __init__(self, logs):
        self.logs = list(logs)
        self.decks = []

    def __call__(self, command, cwd, **kwargs):
        self.decks.append((Path(cwd) / command[-1]).read_text())
        log = self.logs.pop(0)
        return subprocess.CompletedProcess(command, 0, stdout=log, stderr="")


DECK = "title\n.param code=28\ntran 1n 400n\n.end\n"
STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 2e-07\n"


def test_stopped_run_is_repeated_with_the_next_try(tmp_path, monkeypatch):
    fake = FakeNgspice([STOPPED, "freq = 16\n"])
    monkeypatch.setattr(deck.subprocess, "run", fake)
    assert deck.tries(tmp_path, DECK) == "freq = 16\n"
    assert "tran 1n 400n" in fake.decks[0] and "method=gear" in fake.decks[0]
    assert "tran 0.7n 400n" in fake.decks[1]
    assert (tmp_path / "run.log").read_text() == STOPPED
    assert (tmp_path / "run1.log").exists()


def test_other_errors_are_not_repeated(tmp_path, monkeypatch):
    fake = FakeNgspice(["Error: unknown subckt: xdut\n", "freq = 16\n"])
    monkeypatch.setattr(deck.subprocess, "run", fake)
    with pytest.raises(deck.DeckError):
        deck.tries(tmp_path, DECK)
    assert len(fake.decks) == 1


def test_every_try_stopped_fails(tmp_path, monkeypatch):
    fake = FakeNgspice([STOPPED] * len(deck.TRIES))
    monkeypatch.setattr(deck.subprocess, "run", fake)
    with pytest.raises(deck.DeckError):
        deck.tries(tmp_path, DECK)
    assert len(fake.decks) == len(deck.TRIES)
    assert "method=trap" in fake.decks[-1]


def test_skewed_process_keeps_typical_passives(tmp_path):
    text = deck.write("benches/osc.sp", tmp_path / "run", "tt", vdd=1.08, temp=125, process="sf").read_text()
    assert "mos_sf" in text and "mos_tt" not in text
    assert "res_typ" in text and "cap_typ" in text
    assert ".temp 125" in text and ".param vdd=1.08" in text


def test_unknown_process_stops_before_writing(tmp_path, capsys):
    run_dir = tmp_path / "run"
    assert deck.main(["benches/osc.sp", "--corner", "tt", "--process", "sx", "--run", str(run_dir)]) == 1
    assert "unknown process 'sx'" in capsys.readouterr().err


def test_passive_crossing_keeps_the_corner_devices(tmp_path):
    text = deck.write("benches/osc.sp", tmp_path / "run", "tt", passives="wcs").read_text()
    assert "mos_tt" in text and "res_wcs" in text and "cap_wcs" in text
    text = deck.write("benches/osc.sp", tmp_path / "run2", "ss_cold", passives="bcs").read_text()
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text


def test_unknown_passive_corner_stops_before_writing(tmp_path, capsys):
    run_dir = tmp_path / "run"
    assert deck.main(["benches/osc.sp", "--corner", "tt", "--passives", "nominal", "--run", str(run_dir)]) == 1
    assert "unknown passive corner 'nominal'" in capsys.readouterr().err
    assert not run_dir.exists()
