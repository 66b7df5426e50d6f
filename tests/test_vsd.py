import itertools

import pytest

from meas import vsd

VDSS = 0.15


def run_log(overrides=None, drop=None, extra=""):
    """The bench's lines with every device at 1.6 VDS(sat), and some set apart."""
    overrides = overrides or {}
    lines = ["Circuit: mirror devices", "Doing analysis at TEMP = 27"]
    for key in itertools.product(vsd.COPIES, vsd.CODES, vsd.CHARGING, vsd.LEVELS, vsd.SIDES):
        if key == drop:
            continue
        vds, vdss, ids = overrides.get(key, (1.6 * VDSS, VDSS, 20e-6))
        # PSP gives a PMOS device's vds with its sign
        lines.append(f"mirror_device {' '.join(key)} vds {-vds:.6g} vdss {vdss:.6g} ids {ids:.6g}")
    return "\n".join(lines) + "\n" + extra


LOW = ("q", "0", "1", "0.05", "ref")
HIGH = ("f", "63", "2", "0.35", "outb")


@pytest.mark.parametrize("swap", [False, True])
def test_ratio_picks_both_extremes_in_either_order(swap):
    low, high = (HIGH, LOW) if swap else (LOW, HIGH)
    text = run_log({low: (0.18, 0.15, 5e-6), high: (0.40, 0.16, 18e-6)})
    figures, where_low, where_high = vsd.ratios(vsd.parse(text))
    assert figures["vsd_ratio"] == pytest.approx(1.2)
    assert figures["vsd_ratio_max"] == pytest.approx(2.5)
    assert where_low == low and where_high == high
    assert figures["vsd_min_v"] == pytest.approx(0.18)
    assert figures["vsd_max_v"] == pytest.approx(0.40)
    low_case = vsd.case_name(low[0], low[1])
    assert figures[f"vsd_ratio_{low_case}"] == pytest.approx(1.2)
    assert figures["vsd_ratio_code0" if low_case != "code0" else "vsd_ratio_code63"] == pytest.approx(1.6)


def test_ratio_is_vsd_over_vdss_not_its_inverse():
    figures, _, _ = vsd.ratios(vsd.parse(run_log()))
    assert figures["vsd_ratio"] == pytest.approx(1.6)
    assert figures["vsd_ratio_max"] == pytest.approx(1.6)


def test_a_missing_case_fails():
    with pytest.raises(vsd.VsdError):
        vsd.parse(run_log(drop=("f", "63", "1", "0.35", "outa")))


def test_a_garbled_line_fails():
    with pytest.raises(vsd.VsdError):
        vsd.parse(run_log(extra="mirror_device f 0 1 0.05 ref vds 0.2x vdss 0.1 ids 2e-5\n"))
    with pytest.raises(vsd.VsdError):
        vsd.parse(run_log().replace("vdss", "vdsat", 1))


def test_a_repeated_case_fails():
    with pytest.raises(vsd.VsdError):
        vsd.parse(run_log(extra="mirror_device f 0 1 0.05 ref vds -0.2 vdss 0.1 ids 2e-5\n"))


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(vsd.VsdError):
        vsd.parse(run_log({LOW: (float("nan"), VDSS, 5e-6)}))


def test_an_operating_point_without_current_fails():
    with pytest.raises(vsd.VsdError):
        vsd.ratios(vsd.parse(run_log({LOW: (0.2, VDSS, 3e-12)})))


def test_main_without_a_log_fails(tmp_path):
    assert vsd.main([str(tmp_path)]) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_log({HIGH: (0.30, 0.15, 18e-6)}))
    assert vsd.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vsd_ratio = 1.6\n" in out
    assert "vsd_ratio_max = 2\n" in out
