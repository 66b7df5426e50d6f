import json
import shutil

import pytest

from meas import signoff_run

CASE = signoff_run.ROOT / "tests" / "cases" / "signoff_values.csv"


def folder_with(tmp_path, values=CASE):
    spec = tmp_path / "spec"
    spec.mkdir()
    if values is not None:
        shutil.copy(values, spec / "values.csv")
    return tmp_path


def write_log(folder, bench, place, text):
    path = folder / "spec" / bench / place / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_value_at_a_place():
    run = signoff_run.Run(values=CASE)
    assert run.value("freq_range", "tt temp=-40 vdd=1.08").value == pytest.approx(-0.486034)
    assert run.value("freq_range", signoff_run.where("ff_hot", 125, 1.32)).value == pytest.approx(-0.427995)
    assert run.value("idd", "tt").unit == "uA"
    assert [value.where for value in run.rows("duty")] == ["tt", "ss_cold", "ff_hot"]


def test_where_text():
    assert signoff_run.where("tt") == "tt"
    assert signoff_run.where("ss_cold", -40.0, 1.08) == "ss_cold temp=-40 vdd=1.08"
    assert signoff_run.where("ff_hot", 125.0) == "ff_hot temp=125"


def test_missing_row_fails_and_names_the_run():
    run = signoff_run.Run(values=CASE)
    with pytest.raises(signoff_run.RunError, match="signoff run signoff/agrin_tick.toml"):
        run.value("freq_range", "ss_cold temp=125 vdd=1.32")
    with pytest.raises(signoff_run.RunError, match="no row jitter"):
        run.rows("jitter")


def test_unmeasured_figure_fails():
    run = signoff_run.Run(values=CASE)
    with pytest.raises(signoff_run.RunError, match="did not measure"):
        run.value("startup", "tt temp=-40")


def test_missing_file_fails(tmp_path):
    with pytest.raises(signoff_run.RunError, match="make signoff"):
        signoff_run.Run(folder_with(tmp_path, values=None))


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nidd,tt,19x6.9,uA,schematic\n",
    "row,where,value,unit,netlist\nidd,tt,196.9,uA\n",
    "row,where,value,unit\nidd,tt,196.9,uA\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(signoff_run.RunError):
        signoff_run.read_values(path)


def test_duplicate_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text() + "idd,tt,200.0,uA,schematic\n")
    with pytest.raises(signoff_run.RunError, match="2 times"):
        signoff_run.Run(values=path).value("idd", "tt")


def test_code_agrees_over_the_corner(tmp_path):
    folder = folder_with(tmp_path)
    write_log(folder, "range", "ss_cold_temp_-40_vdd_1.08", "code 8 at 27 C, 1.2 V, 3 periods: 16.0371 MHz\ncode = 8\nerr_pct = -0.28\n")
    write_log(folder, "range", "ss_cold_temp_125_vdd_1.32", "code = 8\nerr_pct = 0.38\n")
    write_log(folder, "range", "tt_temp_-40_vdd_1.08", "code = 29\n")
    run = signoff_run.Run(folder)
    assert run.code("range", "ss_cold") == 8
    assert run.code("range", "tt") == 29
    with pytest.raises(signoff_run.RunError, match="no range logs of ff_hot"):
        run.code("range", "ff_hot")


def test_codes_that_differ_fail(tmp_path):
    folder = folder_with(tmp_path)
    write_log(folder, "range", "tt_temp_-40_vdd_1.08", "code = 29\n")
    write_log(folder, "range", "tt_temp_125_vdd_1.08", "code = 28\n")
    with pytest.raises(signoff_run.RunError, match="codes"):
        signoff_run.Run(folder).code("range", "tt")


def test_log_without_a_code_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_log(folder, "range", "tt_temp_-40_vdd_1.08", "err_pct = -0.48\n")
    with pytest.raises(signoff_run.RunError, match="0 trim codes"):
        signoff_run.Run(folder).code("range", "tt")


def test_search_frequency_from_the_longest_run(tmp_path):
    folder = folder_with(tmp_path)
    log = ("code 0 at 27 C, 1.2 V, 2 periods: 26.1131 MHz\n"
           "code 56 at 27 C, 1.2 V, 2 periods: 15.9000 MHz\n"
           "code 56 at 27 C, 1.2 V, 3 periods: 15.9559 MHz\n"
           "code 55 at 27 C, 1.2 V, 3 periods: 16.0682 MHz\n"
           "code 56 at -40 C, 1.08 V, 4 periods: 15.9230 MHz\ncode = 56\n")
    write_log(folder, "range", "ff_hot_temp_-40_vdd_1.08", log)
    run = signoff_run.Run(folder)
    assert run.search_mhz("range", "ff_hot", 56) == pytest.approx(15.9559)
    assert run.search_mhz("range", "ff_hot", 55) == pytest.approx(16.0682)
    with pytest.raises(signoff_run.RunError, match="code 57"):
        run.search_mhz("range", "ff_hot", 57)


def test_figure_at_the_corner_alone(tmp_path):
    folder = folder_with(tmp_path)
    write_log(folder, "osc", "ss_cold", "freq_mhz = 13.3054\nidd_ua = 170.659\n")
    write_log(folder, "osc", "tt_sample_1", "idd_ua = 999\n")
    write_log(folder, "osc", "tt", "freq_mhz = 16.1\n")
    run = signoff_run.Run(folder)
    assert run.figure("osc", "ss_cold", "idd_ua") == pytest.approx(170.659)
    with pytest.raises(signoff_run.RunError, match="prints no idd_ua"):
        run.figure("osc", "tt", "idd_ua")


def test_view_from_the_cells(tmp_path):
    folder = folder_with(tmp_path)
    for place in ("tt", "ss_cold"):
        cells = folder / "spec" / "osc" / place / "cells.spice"
        cells.parent.mkdir(parents=True)
        cells.write_text("* core, extracted by Magic\n.subckt core VDD VSS\n.ends\n")
    cells = folder / "spec" / "jitter" / "tt" / "cells.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* comp\n.subckt comp VDD VSS\n.ends\n")
    run = signoff_run.Run(folder)
    assert run.view("osc") == "extracted core"
    assert run.view("jitter") == "schematic"
    with pytest.raises(signoff_run.RunError):
        run.view("startup")


def test_stale_inputs(tmp_path):
    folder = folder_with(tmp_path)
    root = tmp_path / "root"
    (root / "ip").mkdir(parents=True)
    (root / "ip" / "a.spice").write_text("a\n")
    (root / "ip" / "b.spice").write_text("b\n")
    digest = "87428fc522803d31065e7bce3cf03fe475096631e5e07bbd7a0fde60c4cf25c7"
    (folder / "report.json").write_text(json.dumps({"inputs": {
        "ip/a.spice": digest, "ip/b.spice": digest, "build/gds/core.gds": "0" * 64}}))
    assert signoff_run.Run(folder).stale_inputs(root) == ["ip/b.spice"]
