import math

import pytest

from meas import mismatch

KIT_LINES = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
"""


def device(path="xamp.xload1", model="sg13_lv_nmos", w=1e-6, l=1e-6):
    return mismatch.Device(path, model, w, l)


def test_numbers_with_their_suffixes():
    assert mismatch.number("8u") == pytest.approx(8e-6)
    assert mismatch.number("0.25u") == pytest.approx(2.5e-7)
    assert mismatch.number("2meg") == pytest.approx(2e6)
    assert mismatch.number("36.5") == 36.5
    with pytest.raises(mismatch.MismatchError):
        mismatch.number("w8u")


def test_kit_sigmas_are_read(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT_LINES)
    sigmas = mismatch.kit_sigmas(path)
    assert sigmas["sg13_lv_nmos", "delvto"] == pytest.approx(0.0039)
    assert sigmas["sg13_lv_pmos", "factuo"] == pytest.approx(0.0033)


def test_kit_without_a_sigma_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT_LINES.replace("pmos_delvto", "pmos_other"))
    with pytest.raises(mismatch.MismatchError):
        mismatch.kit_sigmas(path)


def test_devices_are_found_through_the_hierarchy():
    found = {
        "amp": (["vdd", "out"], ["xload out out vss vss sg13_lv_nmos w=4u l=0.5u ng=2",
                                 "xinner vdd out stage", "xr out vss vss rppd w=2u l=9u b=0"]),
        "stage": (["vdd", "out"], ["xtop out out vdd vdd sg13_lv_pmos w=8u l=1u"]),
    }
    devices, passives = mismatch.walk(["xamp vdd out amp"], found)
    assert [(item.path, item.model) for item in devices] == [("xamp.xload", "sg13_lv_nmos"),
                                                            ("xamp.xinner.xtop", "sg13_lv_pmos")]
    assert devices[0].area_um2() == pytest.approx(2.0)
    assert devices[1].instance == "n.xamp.xinner.xtop.nsg13_lv_pmos"
    assert passives[0][:2] == ("xamp.xr", "rppd")


def test_elements_skip_subcircuits_and_join_continuations():
    body = "title\nxa 1 2\n+ 3 amp\n.subckt amp a b c\nxb a b sg13_lv_nmos w=1u l=1u\n.ends amp\nvdd 1 0 1\n"
    assert mismatch.elements(body) == ["xa 1 2 3 amp"]


def output(values):
    return "\n".join(f"figure {key} {name} {value}" for key, found in values.items() for name, value in found.items())


NOMINAL = {"ia": 20e-6, "ib": 20e-6, "tha": 0.3, "thb": 0.3}


def test_collect_reads_figures_and_fails_on_a_failed_measure():
    text = output({"nominal": NOMINAL})
    assert mismatch.collect(text)["nominal"]["tha"] == 0.3
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(text + "\n meas dc tha when v(set)=0.6 rise=1 failed!\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect("figure nominal ia 2e-5x\n")


def shifted(current_pct, threshold_mv, order=("up", "down")):
    """Runs of one device whose sigma moves both currents and comparator A's threshold."""
    runs = {"nominal": NOMINAL}
    for label in order:
        sign = 1 if label == "up" else -1
        for parameter in ("delvto", "factuo"):
            scale = 1.0 if parameter == "delvto" else 0.0
            runs[f"0.{parameter}.{label}"] = {
                "ia": 20e-6 * (1 + sign * scale * current_pct / 100),
                "ib": 20e-6 * (1 + sign * scale * current_pct / 100),
                "tha": 0.3 + sign * scale * threshold_mv * 1e-3, "thb": 0.3}
    return runs


SIGMAS = {("sg13_lv_nmos", "delvto"): 0.0039, ("sg13_lv_nmos", "factuo"): 0.005}


def test_a_current_sigma_moves_the_frequency_with_its_sign():
    rows = mismatch.sensitivities(shifted(1.0, 0.0), [device()], SIGMAS)
    assert rows[0]["delvto_pct"] == pytest.approx(1.0, rel=1e-3)
    assert rows[0]["factuo_pct"] == pytest.approx(0.0, abs=1e-12)
    assert rows[0]["delvto_sigma"] == pytest.approx(0.0039)


def test_a_threshold_on_one_ramp_moves_half_its_share():
    # 3 mV on one of two 0.3 V ramps is half of 1 %, and slows the clock
    rows = mismatch.sensitivities(shifted(0.0, 3.0), [device()], SIGMAS)
    assert rows[0]["delvto_pct"] == pytest.approx(-0.5, rel=1e-2)


def test_shifts_read_the_same_in_either_order():
    first = mismatch.sensitivities(shifted(0.4, 1.0), [device()], SIGMAS)[0]["delvto_pct"]
    second = mismatch.sensitivities(shifted(0.4, 1.0, ("down", "up")), [device()], SIGMAS)[0]["delvto_pct"]
    assert first == second


def test_a_missing_shift_fails():
    runs = shifted(1.0, 0.0)
    del runs["0.factuo.down"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.sensitivities(runs, [device()], SIGMAS)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sensitivities({"nominal": dict(NOMINAL, ia=0.0)}, [], SIGMAS)


def test_blocks_add_in_quadrature_largest_first():
    rows = [{"block": "V-to-I", "total_pct": 0.3}, {"block": "comparator", "total_pct": 0.6},
            {"block": "V-to-I", "total_pct": 0.4}]
    for order in (rows, rows[::-1]):
        found = mismatch.blocks(order, [])
        assert list(found) == ["comparator", "V-to-I"]
        assert found["V-to-I"] == pytest.approx(0.5)


def test_string_pieces_below_the_sensed_tap_count_by_their_share():
    passives = [("xstring.xrb0", "rppd", ["b1", "VSS", "VSS"], 2e-6, 8e-6),
                ("xstring.xru0", "rppd", ["t1", "b1", "VSS"], 2e-6, 8e-6),
                ("xstring.xru1", "rppd", ["t2", "t1", "VSS"], 2e-6, 8e-6),
                ("xcore.xcapa.xcap", "cap_cmim", ["rampa", "VSS"], 25e-6, 25e-6),
                ("xamp.xcc", "cap_cmim", ["z", "fg"], 25e-6, 25e-6)]
    voltages = {"xstring.b1": 0.225, "xstring.t1": 0.3, "xstring.t2": 0.33}
    rows = {row["path"]: row for row in mismatch.passive_rows(passives, voltages, 0.3)}
    assert set(rows) == {"xstring.xrb0", "xstring.xru0", "xcore.xcapa.xcap"}
    assert rows["xstring.xrb0"]["total_pct"] == pytest.approx(0.75 * 0.5)
    assert rows["xstring.xru0"]["total_pct"] == pytest.approx(0.25 * 0.5)
    assert rows["xcore.xcapa.xcap"]["total_pct"] == pytest.approx(0.5 * 0.04)


def test_drawn_values_predict_the_seed():
    rows = mismatch.sensitivities(shifted(1.0, 0.0), [device()], SIGMAS)
    text = ("@n.xdut.xamp.xload1.nsg13_lv_nmos[delvto] = -7.800000e-03\n"
            "@n.xdut.xamp.xload1.nsg13_lv_nmos[factuo] = 1.000000e+00\n"
            "@n.other.nsg13_lv_nmos[delvto] = 1.0\n")
    values = mismatch.read_draws(text, "xdut.")
    assert values == {("xamp.xload1", "delvto"): -7.8e-3, ("xamp.xload1", "factuo"): 1.0}
    # two sigmas down
    assert mismatch.predicted_pct(rows, values) == pytest.approx(-2.0, rel=1e-3)
    with pytest.raises(KeyError):
        mismatch.predicted_pct(rows, {})


def test_control_shifts_each_way_and_restores():
    text = mismatch.control([device()], SIGMAS, 1.2)
    assert "alter @n.xamp.xload1.nsg13_lv_nmos[delvto]=0.0039" in text
    assert "alter @n.xamp.xload1.nsg13_lv_nmos[delvto]=-0.0039" in text
    assert "alter @n.xamp.xload1.nsg13_lv_nmos[factuo]=0.995" in text
    assert text.rstrip().endswith(".end")
    assert text.count("alter @n.xamp.xload1.nsg13_lv_nmos[delvto]=0\n") == 1
    assert "v(set)=0.6" in text
    assert not math.isnan(mismatch.kit_sigmas()["sg13_lv_nmos", "delvto"])


def test_log_problems_fail_a_singular_matrix_too():
    good = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert mismatch.problems(good) == []
    for line in ("Warning: singular matrix:  check node x", "Error: no such vector tha", "op simulation(s) aborted",
                 " meas dc tha when v(set)=0.6 rise=1 failed!", "doAnalyses: iteration limit reached"):
        assert mismatch.problems(good + line + "\n") == [line.strip()]


def test_nodesets_take_the_node_voltages_alone():
    output = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "fg = 5.9120896986e-01\nxcore.xmirror.ga = 5.1421265686e-01\nvsupply#branch = -2.1e-04\n"
              "n.xcore.xmirror.xbias.xbias.nsg13_lv_pmos#gp = 7.2876546346e-01\npb = 7.2876546346e-01\n")
    lines = mismatch.nodesets(output, per_line=2)
    assert lines == [".nodeset v(fg)=0.591209 v(xcore.xmirror.ga)=0.514213", ".nodeset v(pb)=0.728765"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.nodesets("vsupply#branch = -2.1e-04\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.nodesets("fg = 0.59x\n")


def test_table_lists_the_largest_first_with_the_passives():
    rows = mismatch.sensitivities(shifted(1.0, 0.0), [device()], SIGMAS)
    rows += mismatch.sensitivities(shifted(0.2, 0.0), [device("xcore.xcompa.xload2", w=4e-6)], SIGMAS)
    passives = [{"path": "xstring.xrh0", "model": "rhigh", "w": 4e-6, "l": 3e-6, "sigma_pct": 1.5,
                 "total_pct": 0.1}]
    lines = mismatch.table(rows, passives, 10).splitlines()
    assert lines[1].startswith("xamp.xload1") and lines[2].startswith("xcore.xcompa.xload2")
    assert lines[-1].startswith("xstring.xrh0") and lines[-1].rstrip().endswith("0.100")


def test_seeds_keep_the_mos_mismatch_alone():
    header = (".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
              ".lib /kit/cornerCAP.lib cap_wcs_mismatch\n.option seed=3\n")
    changed = mismatch.mos_only(header)
    assert "mos_tt_mismatch" in changed and "res_wcs\n" in changed and "cap_wcs\n" in changed
    assert changed.count("_mismatch") == 1
    with pytest.raises(mismatch.MismatchError):
        mismatch.mos_only(header.replace("mos_tt_mismatch", "mos_tt"))
