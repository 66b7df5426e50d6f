import pytest

from meas import loops

NETLIST = """
.subckt side VDD OUT G
xmain X G VDD VDD sg13_lv_pmos w=8u l=1u
xcasc OUT G X X sg13_lv_pmos w=8u l=0.5u
+ ng=1
cw X VDD 1f
.ends side
.subckt core VDD PB
xouta VDD OUTA GA side
xcap OUTA VDD cap_cmim w=2u l=2u
.ends core
"""


def test_flatten_names_inner_nets_as_extraction_does():
    found = loops.subcircuits(NETLIST)
    lines = loops.flatten("core", found)
    assert "xouta_xcasc outa ga xouta_x xouta_x sg13_lv_pmos w=8u l=0.5u ng=1" in lines
    assert "xouta_cw xouta_x VDD 1f" in lines
    assert "xcap outa VDD cap_cmim w=2u l=2u" in lines


def test_opened_cuts_only_the_cascode_gate(monkeypatch):
    monkeypatch.setitem(loops.CUTS, "a", ("xouta_g", {"xouta_x", "outa"}))
    found = loops.subcircuits(NETLIST.replace("xouta VDD OUTA GA side", "xouta VDD OUTA xouta_g side"))
    text, cut = loops.opened(["VDD", "PB"], loops.flatten("core", found), "a")
    assert cut == 1
    assert "xouta_xcasc outa gin xouta_x xouta_x" in text
    assert "xouta_xmain xouta_x xouta_g VDD VDD" in text
    assert text.startswith(".subckt core_open_a VDD PB xouta_g gin rampa")


def test_opened_without_the_cascode_fails():
    found = loops.subcircuits(NETLIST)
    with pytest.raises(loops.NetlistError):
        loops.opened(["VDD", "PB"], loops.flatten("core", found), "r")


def test_a_subcircuit_with_too_few_nodes_fails():
    found = loops.subcircuits(NETLIST.replace("xouta VDD OUTA GA side", "xouta VDD OUTA side"))
    with pytest.raises(loops.NetlistError):
        loops.flatten("core", found)
