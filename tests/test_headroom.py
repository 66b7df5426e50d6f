import numpy as np
import pytest

import raw_cases
from meas import post, raw

VDD = 1.08
PERIOD = 80e-9


def mirror_run(tmp_path, swap=False):
    """A clock with the mirror nodes of each side: output A's VSD is 10 mV higher while CLK is high."""
    time, clk = raw_cases.clock(PERIOD, 0.5, VDD, 7)
    high = clk / VDD
    vsd = {"xref": np.full_like(time, 0.397), "xouta": 0.395 + 0.010 * high, "xoutb": 0.395 + 0.002 * high}
    gate = {"gref": np.full_like(time, 0.30), "ga": 0.25 - 0.05 * high, "gb": np.full_like(time, 0.22)}
    tail = {"xref": np.full_like(time, 0.05), "xouta": np.full_like(time, 0.04), "xoutb": np.full_like(time, 0.08)}
    if swap:
        vsd["xouta"], vsd["xoutb"] = vsd["xoutb"], vsd["xouta"]
        gate["ga"], gate["gb"] = gate["gb"], gate["ga"]
        tail["xouta"], tail["xoutb"] = tail["xoutb"], tail["xouta"]
    names = ["time", "v(clk)", "v(vdd)"]
    columns = [time, clk, np.full_like(time, VDD)]
    for side in ("xref", "xouta", "xoutb"):
        names.append(f"v({post.MIRROR}.{side}.x)")
        columns.append(VDD - vsd[side])
    for name in ("gref", "ga", "gb"):
        names.append(f"v({post.MIRROR}.{name})")
        columns.append(gate[name])
    for side in ("xref", "xouta", "xoutb"):
        names.append(f"v({post.MIRROR}.{side}.tail)")
        columns.append(tail[side])
    path = tmp_path / "headroom.raw"
    path.write_bytes(raw_cases.binary(names, columns))
    return raw.read(path)


@pytest.mark.parametrize("swap", [False, True])
def test_headroom_worst_of_the_sides(tmp_path, swap):
    figures = post.headroom(mirror_run(tmp_path, swap), VDD)
    assert figures["vsd_max_v"] == pytest.approx(0.405, abs=1e-6)
    assert figures["vsd_max_side"] == (2 if swap else 1)
    assert figures["vsd_ref_max_v"] == pytest.approx(0.397, abs=1e-6)
    assert figures["cascode_gate_min_v"] == pytest.approx(0.20, abs=1e-6)
    # sink VDS is the gate node less TAIL: 0.20 - 0.04 on output A, 0.22 - 0.08 on output B
    assert figures["sink_vds_min_v"] == pytest.approx(0.14, abs=1e-6)
    assert figures["period_ns"] == pytest.approx(80.0, rel=1e-3)


def test_headroom_peak_is_placed_in_the_high_half(tmp_path):
    figures = post.headroom(mirror_run(tmp_path), VDD)
    assert 0 < figures["vsd_max_after_rise_ns"] < 0.5 * PERIOD * 1e9
    assert figures["vsd_max_clk_v"] > 0.5 * VDD


def test_headroom_without_a_node_fails(tmp_path):
    time, clk = raw_cases.clock(PERIOD, 0.5, VDD, 7)
    path = tmp_path / "headroom.raw"
    path.write_bytes(raw_cases.binary(["time", "v(clk)", "v(vdd)"], [time, clk, np.full_like(time, VDD)]))
    with pytest.raises(raw.RawError):
        post.headroom(raw.read(path), VDD)
