from meas import por

GOOD = {"rise_10us_v": 0.96, "rise_1ms_v": 0.922, "rise_10ms_v": 0.921, "fall_dip_v": 0.877,
        "rise_dip_v": 0.925, "hysteresis_mv": 47.3, "lowest_valid_v": 0.05, "settle_ns": 182.0,
        "idd_ua": 0.78, "idd_off_na": 0.66}


def run_folder(root, name, corner_line, process, case, logs):
    folder = root / name
    folder.mkdir()
    (folder / "run.sp").write_text(f"title\n.options method=trap\n* {corner_line}\n"
                                   f".lib models/cornerMOSlv.lib mos_{process}\n.param vrefcase={case}\n")
    for index, text in enumerate(logs):
        (folder / f"run{index or ''}.log").write_text(text)
    return folder


def log(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_table_of_clean_runs_passes(tmp_path, capsys):
    run_folder(tmp_path, "por-tt-27-vref0", "tt, 1.2 V, 27 C", "tt", 0, [log(GOOD)])
    never = dict(GOOD, rise_10us_v="nan", rise_1ms_v="nan", rise_10ms_v="nan", settle_ns="nan")
    run_folder(tmp_path, "por-tt-27-vref1", "tt, 1.2 V, 27 C", "tt", 1, [log(never)])
    assert por.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert "present" in lines[1] and "0 V" in lines[2]


def test_repeated_try_and_missed_target_fail(tmp_path, capsys):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 8.8e-06\n" + log(GOOD)
    run_folder(tmp_path, "por-ss--40-vref0", "ss_cold-ss, 1.08 V, -40 C", "ss", 0, [stopped, log(GOOD)])
    assert por.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[1].split()[-1] == "2"

    slow = dict(GOOD, settle_ns=320.0, hysteresis_mv=12.0)
    assert por.misses(slow, 0, "ss", 1.08, -40) == ["hysteresis_mv", "settle_ns"]
    early = dict(GOOD, rise_1ms_v=0.6)
    assert por.misses(early, 1, "tt", 1.2, 27) == ["released without VREF"]


def test_stopped_run_has_no_figures(tmp_path, capsys):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 9.0e-03\n" + log(GOOD)
    run_folder(tmp_path, "por-sf--40-vref0", "tt-sf, 1.2 V, -40 C", "sf", 0, [stopped] * 4)
    assert por.main([str(tmp_path)]) == 1
    row = capsys.readouterr().out.splitlines()[1]
    assert "failed" in row and "no figures" in row
