import pytest

from doc import datasheet
from meas import signoff_run

LIMITS = datasheet.limits()


def run_with(tmp_path, skip=()):
    """A sign-off folder with one or two figures for each row of the datasheet, less the rows in skip."""
    lines = ["row,where,value,unit,netlist"]
    for name, _, _ in datasheet.CHARACTERISTICS:
        if name in skip:
            continue
        unit = LIMITS[name]["unit"]
        lines.append(f"{name},ss_cold,1.5,{unit},schematic")
        lines.append(f"{name},tt,2.5,{unit},schematic")
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for bench in {LIMITS[name]["figure"].partition(".")[0] for name, _, _ in datasheet.CHARACTERISTICS}:
        cells = spec / bench / "tt" / "cells.spice"
        cells.parent.mkdir(parents=True)
        cells.write_text("* core, extracted by Magic\n" if bench != "jitter" else "* comp\n")
    return signoff_run.Run(tmp_path)


def every_status(text="met"):
    return {row["about"]: text for row in LIMITS.values()}


def test_rows_read_from_values(tmp_path):
    rows = datasheet.characteristics(run_with(tmp_path), LIMITS, every_status(), set())
    idd = next(row for row in rows if row["name"] == "idd")
    assert (idd["min"], idd["typ"], idd["max"]) == ("1.5", "2.5", "2.5")
    assert idd["unit"] == "µA"
    assert idd["limit"] == "at most 400 µA"
    assert idd["source"] == "sign-off run, extracted core, ss_cold, tt"
    jitter = next(row for row in rows if row["name"] == "jitter")
    assert jitter["source"].startswith("sign-off run, schematic")
    duty = next(row for row in rows if row["name"] == "duty")
    assert duty["limit"] == "45 to 55 %"


def test_missing_row_fails(tmp_path):
    with pytest.raises(signoff_run.RunError, match="no row idd"):
        datasheet.characteristics(run_with(tmp_path, skip={"idd"}), LIMITS, every_status(), set())


def test_missing_row_on_the_pending_list_is_not_measured(tmp_path):
    rows = datasheet.characteristics(run_with(tmp_path, skip={"model"}), LIMITS, every_status(),
                                     {"agrin_tick:spec:model"})
    model = next(row for row in rows if row["name"] == "model")
    assert model["status"] == "not measured (pending)"
    assert model["min"] == model["max"] == ""


def test_status_words():
    assert datasheet.short_status("met on the schematic") == "met"
    assert datasheet.short_status("missed on the schematic (stretch)") == "missed (stretch)"
    assert datasheet.short_status("not measured") == "not measured"
    with pytest.raises(signoff_run.RunError):
        datasheet.short_status("passed")


def test_statuses_from_the_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| duty cycle at every corner (transistors) | at least 45, at most 55 | 49.639 | % | ss_cold "
                    "| 49.639 | 49.774 | met on the schematic |\n")
    assert datasheet.statuses(path) == {"duty cycle at every corner (transistors)": "met on the schematic"}
    path.write_text("| Row | Limit |\n")
    with pytest.raises(signoff_run.RunError):
        datasheet.statuses(path)
    with pytest.raises(signoff_run.RunError):
        datasheet.statuses(tmp_path / "none.md")


def test_point_of_a_place():
    assert datasheet.point_of("ss_cold temp=-40 vdd=1.08") == (-40.0, 1.08)
    with pytest.raises(signoff_run.RunError):
        datasheet.point_of("tt temp=-40")


def test_startup_deck_runs_on_and_saves_ready(tmp_path):
    text = datasheet.startup_deck(tmp_path).read_text()
    assert "stop when" not in text
    assert f"tran 1n {datasheet.STARTUP_STOP}" in text
    assert "save v(clk) v(en) v(vdd) v(ready)" in text
    assert "write startup.raw v(clk) v(en) v(vdd) v(ready)" in text


def test_pending_reasons_lose_file_pointers():
    assert datasheet.readable("one run stops (doc/failures.md)") == "one run stops"
    assert datasheet.readable("READY at 0.839 V (make power-ramp EXTRACTED=1)") == \
        "READY at 0.839 V (make power-ramp EXTRACTED=1)"


def test_startup_figures_give_the_short_first_period(tmp_path):
    import numpy as np
    import raw_cases

    time = np.arange(0.0, 1.6e-6, 0.1e-9)
    enable = np.where(time > 100e-9, 1.2, 0.0)
    # first rising edges at 220 and 240 ns, then every 60 ns; 30 ns high each
    rises = [220e-9, 240e-9] + [240e-9 + 60e-9 * k for k in range(1, 22)]
    clk = np.zeros_like(time)
    for rise in rises:
        clk[(time >= rise) & (time < rise + 10e-9 if rise == 220e-9 else time < rise + 30e-9)] = 1.2
    ready = np.where(time > 1.2e-6, 1.2, 0.0)
    (tmp_path / "startup.raw").write_bytes(raw_cases.binary(["time", "v(clk)", "v(en)", "v(vdd)", "v(ready)"],
                                                            [time, clk, enable, np.full_like(time, 1.2), ready]))
    found = datasheet.startup_figures({"startup": {"raw": str(tmp_path / "startup.raw")}})
    assert found["first_ns"] == pytest.approx(120.0, abs=0.5)
    assert found["first_period_ns"] == pytest.approx(20.0, abs=0.5)
    assert found["settled_period_ns"] == pytest.approx(60.0, abs=0.5)
