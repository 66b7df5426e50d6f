import math

from meas import por

GOOD = {"rise_10us_v": 0.99, "rise_1ms_v": 0.975, "refok_1ms_v": 0.66, "rise_10ms_v": 0.974,
        "fall_dip_v": 0.951, "rise_dip_v": 0.977, "hysteresis_mv": 26.0, "lowest_valid_v": 0.05,
        "settle_ns": 204.0, "idd_ua": 0.92, "idd_off_na": 0.55, "fall_fast_v": 0.93}
NEVER = dict(GOOD, rise_10us_v=math.nan, rise_1ms_v=math.nan, refok_1ms_v=math.nan, rise_10ms_v=math.nan,
             rise_dip_v=math.nan, fall_dip_v=math.nan, hysteresis_mv=math.nan, settle_ns=math.nan,
             fall_fast_v=math.nan)
QUARTER = dict(GOOD, rise_10us_v=0.88, rise_1ms_v=0.84, rise_10ms_v=0.84)
LATE = dict(GOOD, rise_10us_v=1.2, rise_1ms_v=1.2, refok_1ms_v=1.2, rise_10ms_v=1.2)
BY_CASE = {0: GOOD, 1: NEVER, 2: QUARTER, 3: LATE}


def run_folder(root, name, corner_line, process, case, logs, status=0):
    folder = root / name
    folder.mkdir()
    (folder / "run.sp").write_text(f"title\n.options method=trap\n* {corner_line}\n"
                                   f".lib models/cornerMOSlv.lib mos_{process}\n.param vrefcase={case}\n")
    for index, text in enumerate(logs):
        (folder / f"run{index or ''}.log").write_text(text)
    if status is not None:
        (folder / "status").write_text(f"{status}\n")
    return folder


def log(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def every_run(root, skip=(), replace=None):
    """Folders for the whole list of make por, each with clean figures for its case."""
    replace = replace or {}
    for corner, process, vdd, temp in por.POINTS:
        for case in por.CASES:
            name = por.folder_name(process, temp, case)
            if name in skip:
                continue
            logs, status = replace.get(name, ([log(BY_CASE[case])], 0))
            run_folder(root, name, f"{corner}-{process}, {vdd:g} V, {temp:g} C", process, case, logs, status)


def test_job_list_covers_every_point_and_case():
    lines = por.jobs()
    assert len(lines) == len(por.POINTS) * len(por.CASES) == 36
    assert lines[0].split() == ["ss_cold", "ss", "1.08", "-40", "0", "por-ss--40-vref0"]
    assert len({line.split()[-1] for line in lines}) == 36


def test_table_of_clean_runs_passes(tmp_path, capsys):
    every_run(tmp_path)
    assert por.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 38
    assert lines[-1].startswith("36 runs: 36 at the first try, 0 repeated")


def test_lost_run_fails(tmp_path, capsys):
    every_run(tmp_path, skip={"por-sf-125-vref2"})
    assert por.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "lost" in out and "1 lost or failed" in out


def test_failed_status_and_stopped_try_fail(tmp_path, capsys):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 8.8e-06\n" + log(GOOD)
    every_run(tmp_path, replace={"por-ss--40-vref0": ([stopped, log(GOOD)], 0),
                                 "por-ff-125-vref1": ([log(NEVER)], 1)})
    assert por.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "1 repeated after a stop, 1 lost or failed" in out
    row = [line for line in out.splitlines() if line.split()[:4] == ["ss", "1.08", "-40", "present"]][0]
    assert row.split()[-1] == "try" and " 2 " in row


def test_every_try_stopped_has_no_figures(tmp_path, capsys):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 9.0e-03\n" + log(GOOD)
    every_run(tmp_path, replace={"por-sf--40-vref0": ([stopped] * 5, 1)})
    assert por.main([str(tmp_path)]) == 1
    row = [line for line in capsys.readouterr().out.splitlines() if line.split()[:4] == ["sf", "1.2", "-40", "present"]][0]
    assert "failed" in row and "no figures" in row


def test_missed_targets():
    slow = dict(GOOD, settle_ns=320.0, hysteresis_mv=12.0)
    assert por.misses(slow, 0, "ss", 1.08, -40) == ["hysteresis_mv", "settle_ns"]
    high = dict(GOOD, rise_10us_v=1.004)
    assert por.misses(high, 0, "tt", 1.2, 27) == ["rise_10us_v"]
    early = dict(NEVER, rise_1ms_v=0.6)
    assert por.misses(early, 1, "tt", 1.2, 27) == ["released without VREF"]
    present = dict(NEVER, refok_1ms_v=0.7)
    assert por.misses(present, 1, "tt", 1.2, 27) == ["REFOK without VREF"]
    late_refok = dict(GOOD, refok_1ms_v=math.nan)
    assert por.misses(late_refok, 0, "tt", 1.2, 27) == ["REFOK after the release"]
    early_refok = dict(LATE, refok_1ms_v=0.3)
    assert por.misses(early_refok, 3, "ss", 1.08, -40) == ["REFOK before VREF"]
    hungry = dict(GOOD, idd_ua=1.2)
    assert por.misses(hungry, 0, "tt", 1.2, 27) == ["idd_ua"]
    assert por.misses(hungry, 0, "ff", 1.32, 125) == []


def test_fast_fall_at_ss_cold():
    late = dict(QUARTER, fall_fast_v=0.787)
    assert por.misses(late, 2, "ss", 1.08, -40) == ["fall_fast_v"]
    assert por.misses(late, 2, "ss", 1.08, 125) == []
    assert por.misses(late, 2, "tt", 1.2, 27) == []
    assert por.misses(dict(QUARTER, fall_fast_v=0.90), 2, "ss", 1.08, -40) == []
    assert por.misses(dict(GOOD, fall_fast_v=math.nan), 0, "ss", 1.08, -40) == ["fall_fast_v"]
    assert por.misses(dict(NEVER, fall_fast_v=1.08), 1, "ss", 1.08, -40) == ["released at full supply without VREF"]


def test_run_without_the_fall_has_no_figures(tmp_path, capsys):
    short = {name: value for name, value in GOOD.items() if name != "fall_fast_v"}
    every_run(tmp_path, replace={"por-tt-27-vref0": ([log(short)], 0)})
    assert por.main([str(tmp_path)]) == 1
    assert "1 lost or failed" in capsys.readouterr().out
