"""Kit-cell netlist conversion."""

import pytest

from grovemix.netlist import NetlistError, convert, kit_ports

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
