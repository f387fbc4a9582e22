import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import routed_netlist  # noqa: E402

SYNTHESISED = "module gyrat_seq_gates(clk, rst_n, dac, strobe);\n  input clk;\nendmodule\n"
ROUTED = """module gyrat_seq (clk,
    dac,
    rst_n,
    strobe);
 input clk;
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_buf_1 output1 (.X(strobe),
    .A(net3));
endmodule
"""
STUBS = """module sg13g2_inv_1 (Y, A);
  output Y;
  input A;
endmodule
module sg13g2_buf_1 (X, A);
  output X;
  input A;
endmodule
"""


def test_ports_take_the_synthesised_order():
    text = routed_netlist.reorder(ROUTED, SYNTHESISED)
    assert text.startswith("module gyrat_seq (clk, rst_n, dac, strobe);")


def test_port_sets_must_agree():
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.reorder(ROUTED.replace("strobe);", "strobe, extra);"), SYNTHESISED)


def test_open_output_gets_its_own_net():
    text, opened = routed_netlist.tie_open_outputs(ROUTED, routed_netlist.cell_outputs(STUBS))
    assert opened == 1
    assert "clkload0 (.A(clk), .Y(open_0));" in text
    assert "wire open_0;" in text
    assert "output1 (.X(strobe)," in text


def test_cell_without_stub_fails():
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.tie_open_outputs(ROUTED, {"sg13g2_inv_1": ["Y"]})
