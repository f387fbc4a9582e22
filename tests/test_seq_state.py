import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import seq_state  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "seq_state"


def texts():
    return (CASES / "gates.v").read_text(), (CASES / "gates.spice").read_text()


def test_each_flop_reports_its_own_storage_node():
    verilog, spice = texts()
    lines = seq_state.report_lines(verilog, spice, "xseq")
    assert lines == ['report_flop("xseq.x452.net5", dut._1452_.Q);',
                     'report_flop("xseq.x451.net5", dut._1451_.Q);']


def test_a_flop_missing_from_one_netlist_fails():
    verilog, spice = texts()
    with pytest.raises(seq_state.NetlistError):
        seq_state.report_lines(verilog, spice.replace("X452 busy", "X452 busy_other"), "xseq")
    with pytest.raises(seq_state.NetlistError):
        seq_state.report_lines(verilog.replace(".Q(count[1])", ".Q(count[0])"), spice, "xseq")


def test_garbled_or_empty_netlists_fail():
    verilog, spice = texts()
    with pytest.raises(seq_state.NetlistError):
        seq_state.report_lines(verilog, spice.replace("X451 count.1 clk", "X451 count.1"), "xseq")
    with pytest.raises(seq_state.NetlistError):
        seq_state.report_lines(verilog.replace(".Q(count[1]),", ""), spice, "xseq")
    with pytest.raises(seq_state.NetlistError):
        seq_state.report_lines("module empty; endmodule", "", "xseq")


def test_every_net_is_listed_once_with_ports_as_the_bench_names_them():
    verilog, spice = texts()
    lines = seq_state.net_lines(verilog, spice, "xseq")
    assert lines == ['report_net("count_1", dut.count[1]);', 'report_net("clk", dut.clk);',
                     'report_net("xseq._05_", dut._05_);', 'report_net("rst_n", dut.rst_n);',
                     'report_net("busy", dut.busy);', 'report_net("xseq._06_", dut._06_);']


def test_a_net_missing_from_the_verilog_or_a_garbled_subcircuit_fails():
    verilog, spice = texts()
    with pytest.raises(seq_state.NetlistError):
        seq_state.net_lines(verilog.replace("wire _06_;", ""), spice, "xseq")
    with pytest.raises(seq_state.NetlistError):
        seq_state.net_lines(verilog, spice.replace(" VDD VSS\n", "\n", 1), "xseq")
    with pytest.raises(seq_state.NetlistError):
        seq_state.net_lines(verilog, ".subckt gyrat_seq_gates clk VDD VSS\n.ends\n", "xseq")
