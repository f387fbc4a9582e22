import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import current_bench  # noqa: E402

PERIOD = current_bench.PERIOD
POWER_REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.644359e-05 8.972020e-08 7.289512e-08 1.660621e-05  56.9%
Total                2.411587e-05 4.813189e-06 2.673895e-07 2.919645e-05 100.0%
vcd          4420
unannotated     0
"""


def clock_and_busy(edges=40, busy_edge=3, step=10e-9):
    """A 2 MHz clock rising at 250 ns + k * 500 ns, busy rising 1 ns after edge busy_edge."""
    times, clock, busy = [], [], []
    time = 0.0
    while time < (edges + 1) * PERIOD:
        phase = (time - 250e-9) % PERIOD
        times.append(time)
        clock.append(1.2 if time >= 250e-9 and phase < PERIOD / 2 else 0.0)
        busy.append(1.2 if time > 250e-9 + busy_edge * PERIOD + 1e-9 else 0.0)
        time += step
    return times, clock, busy


# CONVERSION EDGES AND DECISIONS
def test_edge_zero_is_where_busy_rises():
    times, clock, busy = clock_and_busy()
    edges = current_bench.conversion_edges(times, clock, busy, 0.6)
    assert len(edges) == current_bench.EDGES
    assert edges[0] == pytest.approx(250e-9 + 3 * PERIOD, abs=10e-9)
    assert edges[1] - edges[0] == pytest.approx(PERIOD, abs=1e-9)


def test_a_short_run_or_a_busy_without_rise_fails():
    times, clock, busy = clock_and_busy(edges=30)
    with pytest.raises(current_bench.BenchError):
        current_bench.conversion_edges(times, clock, busy, 0.6)
    times, clock, busy = clock_and_busy()
    with pytest.raises(current_bench.BenchError):
        current_bench.conversion_edges(times, clock, [0.0] * len(times), 0.6)


def test_decisions_read_just_before_each_edge():
    times = [n * 1e-9 for n in range(3000)]
    edges = [500e-9, 1000e-9, 1500e-9, 2000e-9]
    # high from 250 ns to 1250 ns, so high before the edges at 500 and 1000 ns only
    decision = [1.2 if 250e-9 <= time < 1250e-9 else 0.0 for time in times]
    assert current_bench.sample_decisions(times, decision, edges, 0.6) == [1, 1, 0, 0]
    assert current_bench.sample_decisions(times, [1.2 - v for v in decision], edges, 0.6) == [0, 0, 1, 1]


def test_an_undecided_level_fails():
    times = [n * 1e-9 for n in range(1000)]
    with pytest.raises(current_bench.BenchError):
        current_bench.sample_decisions(times, [0.6] * len(times), [500e-9], 0.6)


# CURRENTS
def test_cycle_charges_of_a_known_current():
    # 10 uA drawn throughout, plus 100 uA for 50 ns in every cycle
    times = [n * 1e-9 for n in range(3076)]
    current = [-10e-6 - (100e-6 if (time - 75e-9) % PERIOD < 50e-9 else 0.0) for time in times]
    charges = current_bench.cycle_charges(times, current, 75e-9, 12)
    assert len(charges) == 6
    assert charges[0] == pytest.approx(10e-6 * PERIOD * 1e12 + 100e-6 * 50e-9 * 1e12, rel=0.01)


def test_charges_stop_at_the_last_whole_cycle():
    times = [n * 1e-9 for n in range(1300)]
    charges = current_bench.cycle_charges(times, [-1e-6] * len(times), 75e-9, 12)
    assert len(charges) == 2


def test_settle_and_search_cycles_are_weighted_by_their_counts():
    settle, search = [1.0, 1.0], [3.0] * 10
    average = current_bench.conversion_logic_ua(settle + search)
    # 16 settle cycles of 1 pC and 20 search cycles of 3 pC over 36 cycles
    assert average == pytest.approx((16 * 1.0 + 20 * 3.0) / (36 * PERIOD) * 1e-6)
    swapped = current_bench.conversion_logic_ua([3.0, 3.0] + [1.0] * 10)
    assert swapped == pytest.approx((16 * 3.0 + 20 * 1.0) / (36 * PERIOD) * 1e-6)
    with pytest.raises(current_bench.BenchError):
        current_bench.conversion_logic_ua(settle + search[:9])


# POWER REPORT
def test_total_power_is_read_from_the_report():
    assert current_bench.sta_total_w(POWER_REPORT) == pytest.approx(2.919645e-05)
    assert current_bench.unannotated_pins(POWER_REPORT) == 0


def test_a_garbled_or_partial_power_report_fails():
    with pytest.raises(current_bench.BenchError):
        current_bench.sta_total_w(POWER_REPORT.replace("2.919645e-05", "n/a"))
    with pytest.raises(current_bench.BenchError):
        current_bench.sta_total_w("Group Internal\n")
    with pytest.raises(current_bench.BenchError):
        current_bench.unannotated_pins(POWER_REPORT.replace("unannotated     0", ""))


# LOGIC RUN STIMULUS
SUBCKT = ".SUBCKT gyrat_seq_gates clk rst_n site_p.1 site_p.0 busy decision\n+ dac.0 VDD VSS\nX1 busy clk VDD VSS sg13g2_inv_1\n"
VERILOG = "module m(clk, rst_n, site_p, busy, decision, dac);\n  input clk;\n  input rst_n;\n  input [1:0] site_p;\n  output busy;\n  input decision;\n  output [0:0] dac;\n"


def test_stimulus_ties_inputs_and_times_each_decision():
    ports = current_bench.subckt_ports(SUBCKT)
    assert ports == ["clk", "rst_n", "site_p.1", "site_p.0", "busy", "decision", "dac.0"]
    inputs = current_bench.verilog_inputs(VERILOG)
    assert inputs == ["clk", "rst_n", "site_p.1", "site_p.0", "decision"]
    state = {"rst_n": 1.2, "site_p_1": 0.0, "site_p_0": 1.2, "decision": 0.0}
    decisions = [0] * 17 + [1] + [0] * 19
    text = current_bench.logic_stimulus(ports, inputs, state, decisions, 15)
    assert "xseq clk rst_n site_p_1 site_p_0 busy decision dac_0 vlogic 0 gyrat_seq_gates" in text
    assert "vtie_rst_n tie_rst_n 0 {vddl}" in text
    assert "vtie_site_p_1 tie_site_p_1 0 0" in text
    assert "vtie_site_p_0 tie_site_p_0 0 {vddl}" in text
    # edge 15 lies 200 ns into the run, so edge 17's bit rises 230 ns before 1200 ns and falls at edge 18's
    assert "970.000n {0} 972.000n {vddl} 1470.000n {vddl} 1472.000n {0}" in text


def test_a_missing_input_level_or_supply_pins_fail():
    ports = current_bench.subckt_ports(SUBCKT)
    inputs = current_bench.verilog_inputs(VERILOG)
    with pytest.raises(current_bench.BenchError):
        current_bench.logic_stimulus(ports, inputs, {"rst_n": 1.2, "decision": 0.0}, [0] * 37, 15)
    with pytest.raises(current_bench.BenchError):
        current_bench.subckt_ports(SUBCKT.replace(" VDD VSS", ""))
    with pytest.raises(current_bench.BenchError):
        current_bench.read_state("* nothing\n.ic v(x)=1.2\n")


def test_state_values_are_read():
    state = current_bench.read_state(".nodeset v(xseq._12_)=1.20\n.nodeset v(clk)=0.00\n.ic v(xseq.x1.net5)=1.20\n")
    assert state == {"xseq._12_": 1.2, "clk": 0.0}


def test_power_script_reads_the_flow_files_or_makes_its_own_clock():
    routed = current_bench.power_script("typ.lib", "final.v", "gyrat_seq", "a.vcd", "tb/dut", spef="final.spef", sdc="final.sdc")
    assert "read_sdc final.sdc" in routed and "read_spef final.spef" in routed and "create_clock" not in routed
    assert "read_vcd -scope tb/dut a.vcd" in routed
    gates = current_bench.power_script("typ.lib", "gates.v", "gyrat_seq_gates", "a.vcd", "tb/dut")
    assert "create_clock -name clk -period 500 [get_ports clk]" in gates and "read_spef" not in gates
