from meas import repeats


def make_run(folder, count):
    folder.mkdir(parents=True)
    for attempt in range(count):
        (folder / (f"run{attempt}.sp" if attempt else "run.sp")).write_text("title\n.end\n")
    (folder / "run.log").write_text("")


def test_counts_only_repeated_runs(tmp_path, capsys):
    make_run(tmp_path / "osc" / "tt" / "code28", 1)
    make_run(tmp_path / "range" / "ss_cold" / "code4", 3)
    make_run(tmp_path / "push" / "ff_hot" / "code50", 2)
    assert repeats.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "runs repeated after 'timestep too small': 2 of 3" in out
    assert "code4: 3 tries" in out and "code50: 2 tries" in out
    assert "code28" not in out


def test_tenth_try_is_not_read_as_the_first(tmp_path):
    make_run(tmp_path / "run", 11)
    assert repeats.tries(tmp_path / "run") == 11


def test_missing_folder_fails(tmp_path, capsys):
    assert repeats.main([str(tmp_path / "none")]) == 1
    assert "no folder" in capsys.readouterr().err
