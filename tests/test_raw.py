import subprocess

import numpy as np
import pytest

import raw_cases
from meas import post, raw, wave


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def test_ascii_reads(tmp_path):
    table = raw.read(write(tmp_path, "good.raw", raw_cases.good_ascii()))
    assert set(table) == {"time", "v(clk)"}
    assert raw.trace(table, "V(CLK)").max() == pytest.approx(1.2)


def test_binary_reads(tmp_path):
    time, clk = raw_cases.clock(62.5e-9, 0.4, 1.2, 3)
    table = raw.read(write(tmp_path, "good.raw", raw_cases.binary(["time", "v(clk)"], [time, clk])))
    assert np.allclose(table["v(clk)"], clk)


@pytest.mark.parametrize("case", ["truncated_binary", "truncated_ascii", "garbled_value", "garbled_header"])
def test_broken_files_fail(tmp_path, case):
    path = write(tmp_path, f"{case}.raw", getattr(raw_cases, case)())
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_empty_and_missing_fail(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(write(tmp_path, "empty.raw", b""))
    with pytest.raises(OSError):
        raw.read(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    table = raw.read(write(tmp_path, "good.raw", raw_cases.good_ascii()))
    with pytest.raises(raw.RawError):
        raw.trace(table, "v(ramp)")


def test_ngspice_file_of_known_clock(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text("""known clock
vclk clk 0 pulse(0 1.2 10n 0.2n 0.2n 24.8n 62.5n)
rl clk 0 1k
.control
tran 50p 400n
write pulse.raw v(clk)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    table = raw.read(tmp_path / "pulse.raw")
    found = wave.clock(raw.trace(table, "time"), raw.trace(table, "v(clk)"), 1.2, periods=4)
    assert found["freq_hz"] == pytest.approx(16e6, rel=1e-4)
    assert found["duty"] == pytest.approx(25.0 / 62.5, abs=1e-3)


def test_post_osc_figures(tmp_path):
    time, clk = raw_cases.clock(62.5e-9, 0.45, 1.2, 8)
    current = -np.full_like(time, 250e-6)
    data = raw_cases.binary(["time", "v(clk)", "i(vdd)"], [time, clk, current])
    write(tmp_path, "osc.raw", data)
    (tmp_path / "run.log").write_text("vdd_v = 1.2\n")
    figures = post.osc(raw.read(tmp_path / "osc.raw"), post.supply(tmp_path))
    assert figures["freq_mhz"] == pytest.approx(16.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.2)
    assert figures["idd_ua"] == pytest.approx(250.0, rel=1e-3)


def test_post_fails_without_raw(tmp_path, capsys):
    (tmp_path / "run.log").write_text("vdd_v = 1.2\n")
    assert post.main(["osc", str(tmp_path)]) == 1


def test_post_startup_first_edge(tmp_path):
    time = np.linspace(0, 1e-6, 10001)
    enable = np.where(time > 100e-9, 1.2, 0.0)
    clk = np.where((time > 400e-9) & (time < 430e-9), 1.2, 0.0)
    data = raw_cases.binary(["time", "v(clk)", "v(en)"], [time, clk, enable])
    write(tmp_path, "startup.raw", data)
    figures = post.startup(raw.read(tmp_path / "startup.raw"), 1.2)
    assert figures["t_first_edge_ns"] == pytest.approx(300.0, abs=0.5)


def test_post_startup_without_edge_has_no_value(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    enable = np.where(time > 100e-9, 1.2, 0.0)
    data = raw_cases.binary(["time", "v(clk)", "v(en)"], [time, np.zeros_like(time), enable])
    write(tmp_path, "startup.raw", data)
    assert np.isnan(post.startup(raw.read(tmp_path / "startup.raw"), 1.2)["t_first_edge_ns"])


def test_post_startup_edge_before_enable_is_not_counted(tmp_path):
    time = np.linspace(0, 1e-6, 10001)
    enable = np.where(time > 500e-9, 1.2, 0.0)
    clk = np.where((time > 200e-9) & (time < 230e-9), 1.2, 0.0)
    data = raw_cases.binary(["time", "v(clk)", "v(en)"], [time, clk, enable])
    write(tmp_path, "startup.raw", data)
    assert np.isnan(post.startup(raw.read(tmp_path / "startup.raw"), 1.2)["t_first_edge_ns"])


def test_post_startup_without_enable_fails(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    data = raw_cases.binary(["time", "v(clk)", "v(en)"], [time, np.zeros_like(time), np.zeros_like(time)])
    write(tmp_path, "startup.raw", data)
    with pytest.raises(wave.WaveError):
        post.startup(raw.read(tmp_path / "startup.raw"), 1.2)


def novref_table(kicks, flips_late, current):
    """EN at 100 ns, kicks 20 ns apart from 110 ns, the flag flipping at 1.5 us and later as asked."""
    time = np.linspace(0, 3e-6, 30001)
    enable = np.where(time > 100e-9, 1.2, 0.0)
    kickn = np.full_like(time, 1.2)
    for index in range(kicks):
        start = 110e-9 + 20e-9 * index
        kickn[(time > start) & (time < start + 10e-9)] = 0.0
    flag = np.full_like(time, 1.2)
    for index in range(flips_late):
        flag[time > 1.5e-6 + 0.2e-6 * index] = 0.0 if index % 2 == 0 else 1.2
    return {"time": time, "v(en)": enable, "v(xstart.kickn)": kickn, "v(nocur)": flag,
            "v(refok)": np.zeros_like(time), "i(vsupply)": -np.full_like(time, current)}


def test_novref_counts_kicks_and_late_flips():
    figures = post.novref(novref_table(1, 0, 4.2e-6), 1.2)
    assert figures["kicks"] == 1
    assert figures["nocur_flips_late"] == 0
    assert figures["nocur_end_v"] == pytest.approx(1.2)
    assert figures["idd_ua"] == pytest.approx(4.2)
    figures = post.novref(novref_table(3, 2, 60e-6), 1.2)
    assert figures["kicks"] == 3
    assert figures["nocur_flips_late"] == 2
    assert figures["idd_ua"] == pytest.approx(60.0)


def test_novref_counts_a_kick_armed_before_enable():
    # the gate is low from the start and rises 30 ns after EN: one kick, from EN on
    table = novref_table(0, 0, 4.2e-6)
    table["v(xstart.kickn)"] = np.where(table["time"] < 130e-9, 0.0, 1.2)
    assert post.novref(table, 1.2)["kicks"] == 1
    # a second kick later in the run is counted too, and a gate low before EN alone is none
    table["v(xstart.kickn)"][(table["time"] > 2e-6) & (table["time"] < 2.01e-6)] = 0.0
    assert post.novref(table, 1.2)["kicks"] == 2
    table["v(xstart.kickn)"] = np.where(table["time"] < 90e-9, 0.0, 1.2)
    assert post.novref(table, 1.2)["kicks"] == 0


def test_novref_without_enable_or_flag_fails():
    table = novref_table(1, 0, 4.2e-6)
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(wave.WaveError):
        post.novref(table, 1.2)
    table = novref_table(1, 0, 4.2e-6)
    del table["v(nocur)"]
    with pytest.raises(raw.RawError):
        post.novref(table, 1.2)


def return_table(restart):
    """VREF lost at 2 us and back at 4 us; CLK stops at the loss and restarts at restart (or never)."""
    time = np.linspace(0, 7e-6, 70001)
    supply = np.full_like(time, 1.2)
    running = (time < 2.1e-6) | (time > restart)
    clk = np.where(running & (time % 62.5e-9 < 31.25e-9), 1.2, 0.0)
    back = restart + 16 * 62.5e-9
    ready = np.where(((time > 1e-6) & (time < 2.2e-6)) | (time > back), 1.2, 0.0)
    return {"time": time, "v(vdd)": supply, "v(clk)": clk, "v(ready)": ready}


def test_vref_return_counts_edges_after_return():
    figures = post.vref_return(return_table(4.24e-6), 1.2)
    assert figures["t_ready_fall_ns"] == pytest.approx(200, abs=1)
    assert figures["clk_edges_after_loss"] == 0
    assert figures["ready_back"] == 1
    assert figures["clk_edges_before_ready"] == 16
    assert figures["t_first_clk_after_return_ns"] == pytest.approx(250, abs=1)


def test_vref_return_without_restart_reports_no_ready():
    figures = post.vref_return(return_table(np.inf), 1.2)
    assert figures["ready_back"] == 0
    assert np.isnan(figures["t_first_clk_after_return_ns"])
    assert np.isnan(figures["t_ready_back_us"])


def test_post_startup_counts_from_the_last_enable(tmp_path):
    time = np.linspace(0, 2e-6, 20001)
    enable = np.where((time > 100e-9) & (time < 700e-9) | (time > 1100e-9), 1.2, 0.0)
    clk = np.where((time > 400e-9) & (time < 430e-9) | (time > 1350e-9) & (time < 1380e-9), 1.2, 0.0)
    data = raw_cases.binary(["time", "v(clk)", "v(en)"], [time, clk, enable])
    write(tmp_path, "startup.raw", data)
    figures = post.startup(raw.read(tmp_path / "startup.raw"), 1.2)
    assert figures["t_first_edge_ns"] == pytest.approx(250.0, abs=0.5)
