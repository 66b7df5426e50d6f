import pytest

from meas import deck, whole


def deck_text(include):
    return f"title\n.include {include}\n.param code=28\n"


def figures(freq):
    return {"freq_hz": freq, "duty": 0.5, "idd": 2e-4}


def test_second_run_is_read_back(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt a 1 2\n.ends\n")
    calls = []

    def run():
        calls.append(1)
        return figures(16.1e6)

    first = whole.shared_run(tmp_path / "store", deck_text(cell), run)
    second = whole.shared_run(tmp_path / "store", deck_text(cell), run)
    assert first == (figures(16.1e6), False)
    assert second == (figures(16.1e6), True)
    assert len(calls) == 1


def test_changed_file_or_deck_runs_again(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt a 1 2\n.ends\n")
    found = []
    whole.shared_run(tmp_path / "store", deck_text(cell), lambda: figures(16.0e6))
    cell.write_text(".subckt a 1 2 3\n.ends\n")
    found.append(whole.shared_run(tmp_path / "store", deck_text(cell), lambda: figures(8.0e6)))
    found.append(whole.shared_run(tmp_path / "store", deck_text(cell) + ".param vdd=1.08\n",
                                  lambda: figures(4.0e6)))
    assert found == [(figures(8.0e6), False), (figures(4.0e6), False)]


def test_failed_run_leaves_nothing(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n")

    def fail():
        raise deck.DeckError("ngspice failed")

    with pytest.raises(deck.DeckError):
        whole.shared_run(tmp_path / "store", deck_text(cell), fail)
    assert whole.shared_run(tmp_path / "store", deck_text(cell), lambda: figures(16e6)) == (figures(16e6), False)


def test_garbled_or_missing_input_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n")
    text = deck_text(cell)
    store = tmp_path / "store"
    whole.shared_run(store, text, lambda: figures(16e6))
    (store / f"{whole.run_key(text)}.json").write_text('{"freq_hz": NaN, "duty": 0.5, "idd": 0.0002}')
    with pytest.raises(deck.DeckError):
        whole.shared_run(store, text, lambda: figures(16e6))
    with pytest.raises(OSError):
        whole.run_key(deck_text(tmp_path / "absent.spice"))
