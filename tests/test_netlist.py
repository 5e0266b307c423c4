"""Kit-cell netlist conversion."""

import pytest

from grovemix.netlist import NetlistError, convert, kit_ports, spef_loads

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

SOURCE = """
module pair(clk, rst_n, d, q);
  input clk;
  input rst_n;
  input [1:0] d;
  output [1:0] q;
  wire n1;
  sg13g2_inv_1 u1 (.A(d[1]), .Y(n1));
  sg13g2_dfrbpq_1 \\r_reg[1] (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q[1]));
  sg13g2_dfrbpq_1 r0 (.Q(q[0]), .D(d[0]), .CLK(clk), .RESET_B(rst_n));
endmodule
"""


def test_pins_follow_the_kit_order_and_buses_their_declaration():
    text = convert(SOURCE, kit_ports(LIBRARY))
    lines = text.splitlines()
    assert lines[0] == ".subckt pair clk rst_n d_1 d_0 q_1 q_0 VDD VSS"
    assert "Xu1 n1 d_1 VDD VSS sg13g2_inv_1" in lines
    assert "Xr_reg_1_ q_1 clk n1 rst_n VDD VSS sg13g2_dfrbpq_1" in lines
    assert "Xr0 q_0 clk d_0 rst_n VDD VSS sg13g2_dfrbpq_1" in lines


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not in the kit"):
        convert(SOURCE.replace("sg13g2_inv_1", "sg13g2_inv_9"), kit_ports(LIBRARY))


def test_unconnected_pin_fails():
    with pytest.raises(NetlistError, match="RESET_B"):
        convert(SOURCE.replace(".RESET_B(rst_n), .Q(q[1])", ".Q(q[1])"), kit_ports(LIBRARY))


def test_assign_is_refused():
    with pytest.raises(NetlistError, match="assign"):
        convert(SOURCE.replace("wire n1;", "wire n1;\n  assign q[0] = d[0];"), kit_ports(LIBRARY))


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 n1
*2 r_q\\[1\\]
*PORTS
clk I
*D_NET *1 0.0021
*D_NET *2 0.0005
*D_NET clk 0.004
"""


def test_wiring_loads_follow_the_name_map_and_unit():
    loads = {node: round(farads * 1e15, 6) for node, farads in spef_loads(SPEF).items()}
    assert loads == {"n1": 2.1, "r_q_1": 0.5, "clk": 4.0}


def test_wiring_loads_become_capacitors_to_ground():
    text = convert(SOURCE, kit_ports(LIBRARY), loads={"n1": 2.1e-15, "clk": 4e-15})
    assert "Cw_n1 n1 VSS 2.1e-15" in text.splitlines()
    assert "Cw_clk clk VSS 4e-15" in text.splitlines()


def test_wiring_load_on_an_unknown_node_fails():
    with pytest.raises(NetlistError, match="nodes the netlist does not have"):
        convert(SOURCE, kit_ports(LIBRARY), loads={"n9": 1e-15})


def test_spef_without_unit_fails():
    with pytest.raises(NetlistError, match="C_UNIT"):
        spef_loads(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_open_output_gets_its_own_node_and_open_input_fails():
    text = convert(SOURCE.replace(".A(d[1]), .Y(n1)", ".A(d[1])"), kit_ports(LIBRARY))
    assert "Xu1 open_u1_Y d_1 VDD VSS sg13g2_inv_1" in text.splitlines()
    with pytest.raises(NetlistError, match=r"\['A'\]"):
        convert(SOURCE.replace(".A(d[1]), .Y(n1)", ".Y(n1)"), kit_ports(LIBRARY))


def test_supply_groups_feed_matching_instances_from_their_own_pin():
    text = convert(SOURCE, kit_ports(LIBRARY), groups=[("VDD_REG", r"^r")])
    lines = text.splitlines()
    assert lines[0] == ".subckt pair clk rst_n d_1 d_0 q_1 q_0 VDD_REG VDD VSS"
    assert "Xr0 q_0 clk d_0 rst_n VDD_REG VSS sg13g2_dfrbpq_1" in lines
    assert "Xu1 n1 d_1 VDD VSS sg13g2_inv_1" in lines


def test_supply_group_that_matches_nothing_fails():
    with pytest.raises(NetlistError, match="VDD_NONE"):
        convert(SOURCE, kit_ports(LIBRARY), groups=[("VDD_NONE", r"^zz")])
