import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import spice_netlist  # noqa: E402

ROUTED = """
module osc_ctrl (a, y, bus);
 input a;
 output y;
 output [1:0] bus;

 wire \\inner[0] ;
 wire net1;
 wire net2;

 sg13g2_inv_1 u1 (.A(a), .Y(\\inner[0] ));
 sg13g2_inv_1 u4 (.A(\\inner[0] ), .Y(net2));
 sg13g2_buf_1 \\u2$x  (.A(\\inner[0] ), .X(bus[1]));
 sg13g2_inv_1 clkload0 (.A(net1));
 sg13g2_buf_1 u3 (.X(net1), .A(a));
 sg13g2_antennanp ANTENNA_1 (.A(a));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_2 ();
 assign y = net2;
 assign bus[0] = net1;
endmodule
"""


def convert(text, order=("a", "y", "bus")):
    return spice_netlist.convert(text, "osc_ctrl", list(order), spice_netlist.kit_ports(spice_netlist.KIT_SPICE),
                                 spice_netlist.kit_outputs(spice_netlist.KIT_VERILOG), "test.v")


def test_ports_cells_and_pin_order():
    lines = convert(ROUTED).splitlines()
    assert ".subckt osc_ctrl VDD VSS a y bus0 bus1" in lines
    body = [line for line in lines if line.startswith("x")]
    assert body == ["xu1 n__inner_0_ a VDD VSS sg13g2_inv_1",
                    "xu4 y n__inner_0_ VDD VSS sg13g2_inv_1",
                    "x_u2_x bus1 n__inner_0_ VDD VSS sg13g2_buf_1",
                    "xclkload0 n_clkload0_Y bus0 VDD VSS sg13g2_inv_1",
                    "xu3 bus0 a VDD VSS sg13g2_buf_1",
                    "xANTENNA_1 a VDD VSS sg13g2_antennanp"]
    assert "left out: 1 sg13g2_decap_4, 1 sg13g2_fill_2" in lines[2]


def test_port_order_follows_the_list():
    assert ".subckt osc_ctrl VDD VSS bus0 bus1 a y" in convert(ROUTED, ("bus", "a", "y"))


def test_a_port_left_out_of_the_order_fails():
    with pytest.raises(spice_netlist.NetlistError, match="not placed"):
        convert(ROUTED, ("a", "y"))


def test_an_open_input_fails():
    with pytest.raises(spice_netlist.NetlistError, match="pin A of sg13g2_inv_1 is unconnected"):
        convert(ROUTED.replace(".A(net1)", ".A()"))


def test_an_assign_between_two_ports_fails():
    with pytest.raises(spice_netlist.NetlistError, match="assign joins ports"):
        convert(ROUTED.replace("assign y = net2", "assign y = bus[1]"))


def test_a_garbled_netlist_fails():
    with pytest.raises(spice_netlist.NetlistError):
        convert(ROUTED.replace(" (.A(a), .Y(", " .A(a), .Y("))


def test_a_cell_outside_the_kit_fails():
    with pytest.raises(spice_netlist.NetlistError, match="not a kit cell"):
        convert(ROUTED.replace("sg13g2_inv_1 u1", "my_inv u1"))
