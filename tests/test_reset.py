import pytest

from meas import reset

CASES = reset.ROOT / "tests" / "cases"


def test_rtl_and_routed_netlist_have_no_unknown_output(tmp_path):
    if not reset.ROUTED.is_file():
        pytest.fail(f"no routed netlist {reset.ROUTED}: run make rtl first")
    counts = reset.reset_counts(tmp_path)
    assert counts == {"rtl": 0, "routed": 0}
    assert reset.unknown_outputs(tmp_path) == 0


def test_every_sample_counts(tmp_path):
    found = reset.count_unknowns(tmp_path, "case", [CASES / "reset_ready_unknown.sv"], cycles=10)
    assert found == 2 * 2 * 10


def test_only_samples_after_the_release_count(tmp_path):
    found = reset.count_unknowns(tmp_path, "case", [CASES / "reset_unknown_in_clear.sv"], cycles=10)
    assert found == 5


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(reset.ResetError, match="no routed netlist"):
        reset.unknown_outputs(tmp_path, tmp_path / "missing.v")


def test_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "osc_ctrl.v"
    garbled.write_text(reset.RTL.read_text()[:400])
    with pytest.raises(reset.ResetError, match="iverilog failed"):
        reset.count_unknowns(tmp_path, "garbled", [garbled])


def test_a_run_that_stops_before_its_samples_fails(tmp_path):
    stopped = tmp_path / "stopped.sv"
    stopped.write_text((CASES / "reset_ready_unknown.sv").read_text()
                       .replace("endmodule", "initial #100 $finish;\nendmodule"))
    with pytest.raises(reset.ResetError, match="no sample"):
        reset.count_unknowns(tmp_path, "stopped", [stopped])
