#!/usr/bin/env python3
"""Supply current of one conversion from two transistor runs and OpenSTA's power report."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from figures import FigureError, average, crossings, read_table  # noqa: E402

PERIOD = 500e-9
EDGES = 37                   # rising edges 0 to 36 of the reading's first conversion
CONVERSION = (1, 37)         # cycles 1 to 36 make one conversion, edge 0 switched the site in
WINDOW = (15, 27)            # two settle cycles, then the first search and its store
SETTLE, SEARCH = 16, 10      # settle cycles and cycles of each of the two searches
LEAD = 75e-9                 # logic run's start ahead of its first cycle
DECISION_SAMPLE = 10e-9      # decisions are read this far ahead of each rising edge

SEQ = ROOT / "build" / "seq"
GATES_V = SEQ / "gyrat_seq_gates.v"
GATES_SPICE = SEQ / "gyrat_seq_gates.spice"
STATE_VVP = SEQ / "current_window.vvp"
LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS_V = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
FLOW_RESULTS = Path("results") / "ihp-sg13g2" / "gyrat_seq" / "base"


class BenchError(Exception):
    pass


# CYCLES
def rising_edges(times, clock, level):
    return [time for time, direction in crossings(times, clock, level) if direction > 0]


def cycle_bounds(edge, period=PERIOD):
    """A cycle runs from a quarter period before its rising edge to the next such point."""
    return edge - period / 4, edge + 3 * period / 4


def conversion_edges(times, clock, busy, level):
    """Times of rising edges 0 to EDGES-1, edge 0 being the one at which busy rises for the reading.

    busy is also high through the power-up wait, so the reading's is its last rise.
    """
    edges = rising_edges(times, clock, level)
    rises = [time for time, direction in crossings(times, busy, level) if direction > 0]
    if not rises:
        raise BenchError("busy never rises")
    before = [index for index, edge in enumerate(edges) if edge <= rises[-1] < edge + 20e-9]
    if not before:
        raise BenchError(f"busy rises at {rises[-1] * 1e6:.4f} us, not within 20 ns after a clock edge")
    first = before[-1]
    if len(edges) < first + EDGES:
        raise BenchError(f"the run holds {len(edges) - first} clock edges of the conversion, not {EDGES}")
    return edges[first:first + EDGES]


def sample_decisions(times, decision, edges, level):
    bits = []
    for edge in edges:
        at = edge - DECISION_SAMPLE
        index = next((i for i, time in enumerate(times) if time >= at), None)
        if index is None or index == 0:
            raise BenchError(f"no decision sample at {at * 1e6:.4f} us")
        t0, t1 = times[index - 1], times[index]
        value = decision[index - 1] + (decision[index] - decision[index - 1]) * (at - t0) / (t1 - t0)
        if abs(value - level) < 0.2 * level:
            raise BenchError(f"decision at {value:.3f} V before the edge at {edge * 1e6:.4f} us")
        bits.append(1 if value > level else 0)
    return bits


def supply_ua(times, current, start, end):
    """Average current that a source delivers (its branch current is negative) in uA."""
    return -average(times, current, start, end) * 1e6


def cycle_charges(times, current, first, count, period=PERIOD):
    """Charge in pC delivered in each whole cycle from first on, as far as the run reached."""
    charges = []
    for number in range(count):
        start = first + number * period
        if start + period > times[-1] + 1e-12:
            break
        charges.append(supply_ua(times, current, start, start + period) * period * 1e6)
    return charges


def conversion_logic_ua(charges, period=PERIOD):
    """Weights the window's cycles by their kind's count in a conversion."""
    if len(charges) != WINDOW[1] - WINDOW[0]:
        raise BenchError(f"{len(charges)} cycles measured, not {WINDOW[1] - WINDOW[0]}")
    settle_share = 2
    per_settle = sum(charges[:settle_share]) / settle_share
    search = sum(charges[settle_share:])
    total = SETTLE * per_settle + 2 * search
    return total / ((SETTLE + 2 * SEARCH) * period) * 1e-6


# POWER REPORT
def sta_total_w(report):
    """Total power in W from OpenSTA's report_power."""
    for line in report.splitlines():
        words = line.split()
        if words and words[0] == "Total" and len(words) >= 5:
            try:
                return float(words[4])
            except ValueError:
                raise BenchError(f"unreadable total power line: {line.strip()!r}")
    raise BenchError("the power report has no Total line")


def power_script(liberty, netlist, module, vcd, scope, spef=None, sdc=None):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", f"link_design {module}"]
    # report_power needs a clock even where the VCD gives every pin's activity
    lines.append(f"read_sdc {sdc}" if sdc else f"create_clock -name clk -period {PERIOD * 1e9:g} [get_ports clk]")
    if spef:
        lines.append(f"read_spef {spef}")
    lines += [f"read_vcd -scope {scope} {vcd}", "report_activity_annotation", "report_power -digits 6", "exit"]
    return "\n".join(lines) + "\n"


def unannotated_pins(report):
    found = re.search(r"^unannotated\s+(\d+)", report, re.M)
    if not found:
        raise BenchError("the power report has no activity annotation")
    return int(found[1])


def sta_ua(folder, name, script, volts):
    """Average current of a netlist in uA from OpenSTA's power with the activity of a VCD."""
    (folder / f"{name}.tcl").write_text(script)
    code, log = run(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], folder, f"{name}.log")
    if code != 0:
        raise BenchError(f"OpenSTA failed (exit {code}); see {name}.log")
    if unannotated_pins(log):
        raise BenchError(f"the VCD leaves pins without activity; see {name}.log")
    return sta_total_w(log) / volts * 1e6


# DECKS
def logic_stimulus(ports, inputs, state, decisions, start_edge):
    """Instance, input ties and decision source of the logic run.

    ports lists the subcircuit's pins, inputs the input pins, state maps node names to volts at
    the start, decisions holds one bit a conversion edge. The run starts LEAD and a quarter
    period ahead of edge start_edge, and each bit changes 20 ns after the falling edge ahead of
    its rising edge, as in Icarus.
    """
    node = {port: port.replace(".", "_") for port in ports}
    lines = ["* Generated by tools/current_bench.py", "xseq " + " ".join(node[port] for port in ports)
             + " vlogic 0 gyrat_seq_gates", ""]
    for port in inputs:
        if port in ("clk", "decision"):
            continue
        if node[port] not in state:
            raise BenchError(f"the start state has no value for input {port}")
        level = "{vddl}" if state[node[port]] > 0.6 else "0"
        lines += [f"vtie_{node[port]} tie_{node[port]} 0 {level}", f"rtie_{node[port]} tie_{node[port]} {node[port]} 1k"]
    edge_zero = LEAD + PERIOD / 4 - start_edge * PERIOD
    level = state.get("decision")
    if level is None:
        raise BenchError("the start state has no value for decision")
    points = [(0.0, level > 0.6)]
    for edge, bit in enumerate(decisions):
        change = edge_zero + edge * PERIOD - PERIOD / 2 + 20e-9
        if change > 0 and bool(bit) != points[-1][1]:
            points.append((change, bool(bit)))
    pwl = [f"0 {{{'vddl' if points[0][1] else 0}}}"]
    for time, high in points[1:]:
        before, after = ("0", "vddl") if high else ("vddl", "0")
        pwl.append(f"{time * 1e9:.3f}n {{{before}}} {time * 1e9 + 2:.3f}n {{{after}}}")
    lines += ["vdecision decisionsrc 0 pwl(" + " ".join(pwl) + ")", "rdecision decisionsrc decision 1k", ""]
    return "\n".join(lines) + "\n"


def read_state(text):
    """Node voltages of the .nodeset lines of a state file."""
    state = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\.nodeset v\(([^)]+)\)=([-\d.]+)", line.strip())
        if found:
            state[found[1]] = float(found[2])
    if not state:
        raise BenchError("the state file holds no .nodeset line")
    return state


def subckt_ports(text):
    match = re.search(r"^\.subckt\s+gyrat_seq_gates\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not match:
        raise BenchError("no gyrat_seq_gates subcircuit in the gate netlist")
    words = (match[1] + " " + match[2].replace("+", " ")).split()
    if words[-2:] != ["VDD", "VSS"]:
        raise BenchError("the gate netlist's subcircuit does not end in VDD VSS")
    return words[:-2]


def verilog_inputs(text):
    inputs = []
    for match in re.finditer(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", text, re.M):
        if match[1] is None:
            inputs.append(match[3])
        else:
            inputs += [f"{match[3]}.{bit}" for bit in range(int(match[1]), int(match[2]) - 1, -1)]
    return inputs


# RUNS
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return done.returncode, (folder / log).read_text(errors="replace")


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
    env = {name: os.environ.get(name, "") for name in names}
    try:
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run through signoff")
        vddl = float(os.environ.get("SIGNOFF_VDDL", "nan"))
        if math.isnan(vddl):
            raise BenchError("SIGNOFF_VDDL is not set")
        for path in (GATES_V, GATES_SPICE, STATE_VVP, SEQ / "gyrat_seq_cosim.so"):
            if not path.is_file():
                raise BenchError(f"{path} is missing; run make build")
        folder = Path(env["SIGNOFF_DIR"])
        kit = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        (folder / "logic_setup.spice").write_text(
            f'.include "{env["SIGNOFF_HEADER"]}"\n.include "{env["SIGNOFF_NETLIST"]}"\n.include "{kit}"\n')
        deck = (ROOT / "benches" / "current_analog.sp").read_text()
        (folder / "current_analog.sp").write_text(deck.replace("$ROOT", str(ROOT)))
        shutil.copy(ROOT / "benches" / "current_logic.sp", folder / "current_logic.sp")
        shutil.copy(folder / "logic_setup.spice", folder / "analog_setup.spice")

        # ANALOG RUN
        # The firmware model's second run writes back the offsets in offsets.txt, here all zero.
        (folder / "offsets.txt").write_text("800\n800\n800\n")
        cpu = cpu_seconds()
        code, log = run(["ngspice", "-b", "current_analog.sp"], folder, "analog.log")
        analog_cpu = cpu_seconds() - cpu
        ended = re.search(r"analog_end_s = (\S+)", log)
        if code != 0 or not ended:
            raise BenchError(f"the analog run failed (exit {code}); see analog.log")
        rows = read_table(folder / "current_analog.txt", 7)
        times = [row[0] for row in rows]
        edges = conversion_edges(times, [row[1] for row in rows], [row[2] for row in rows], vddl / 2)
        decisions = sample_decisions(times, [row[3] for row in rows], edges, vddl / 2)
        start, end = cycle_bounds(edges[CONVERSION[0]])[0], cycle_bounds(edges[CONVERSION[1] - 1])[1]
        if end > times[-1]:
            raise BenchError(f"the analog run ended at {times[-1] * 1e6:.3f} us, before the conversion")
        analog = supply_ua(times, [row[4] for row in rows], start, end)
        shifters = supply_ua(times, [row[5] for row in rows], start, end)
        buffers = supply_ua(times, [row[6] for row in rows], start, end)
        (folder / "decisions.txt").write_text("\n".join(map(str, decisions)) + "\n")
        print(f"analog_ua = {analog:.4g}")
        print(f"shifters_ua = {shifters:.4g}")
        print(f"buffers_ua = {buffers:.4g}")
        print(f"analog_cpu_s = {analog_cpu:.0f}")

        # ICARUS
        # The same conversion on the gate netlist, started at the same instant; its edge 0 must
        # fall where the analog run's did.
        code, log = run(["vvp", "-n", str(STATE_VVP), "+decisions=decisions.txt", f"+first={WINDOW[0]}",
                         f"+last={WINDOW[1]}", "+state=logic_state.spice", "+vcd=window.vcd"], folder, "icarus_window.log")
        zero = re.search(r"current_window: edge 0 t_ns=(\S+)", log)
        if code != 0 or not zero or "window" not in log:
            raise BenchError("the Icarus run of the window failed; see icarus_window.log")
        if abs(float(zero[1]) * 1e-9 - edges[0]) > 20e-9:
            raise BenchError(f"the conversion starts at {float(zero[1]):.1f} ns in Icarus and "
                             f"{edges[0] * 1e9:.1f} ns in the analog run")

        # LOGIC RUN
        state_text = (folder / "logic_state.spice").read_text()
        spice_text = GATES_SPICE.read_text()
        stimulus = logic_stimulus(subckt_ports(spice_text), verilog_inputs(GATES_V.read_text()),
                                  read_state(state_text), decisions, WINDOW[0])
        (folder / "logic_stimulus.spice").write_text(stimulus)
        cpu = cpu_seconds()
        code, log = run(["ngspice", "-b", "current_logic.sp"], folder, "logic.log")
        print(f"logic_cpu_s = {cpu_seconds() - cpu:.0f}")
        if not re.search(r"logic_end_s = (\S+)", log) or not (folder / "current_logic.txt").is_file():
            raise BenchError(f"the logic run wrote nothing (exit {code}); see logic.log")
        rows = read_table(folder / "current_logic.txt", 3)
        times = [row[0] for row in rows]
        charges = cycle_charges(times, [row[2] for row in rows], LEAD, WINDOW[1] - WINDOW[0])
        print(f"logic_cycles = {len(charges)}")
        if len(charges) == WINDOW[1] - WINDOW[0]:
            logic = conversion_logic_ua(charges)
            print(f"logic_ua = {logic:.4g}")
            print(f"supply_ua = {analog + shifters + buffers + logic:.4g}")
        else:
            print(f"logic run stopped at {times[-1] * 1e6:.4f} us after {len(charges)} whole cycles; see logic.log")

        # OPENSTA
        # The routed sequencer comes from the stock flow run here, because the flow bench may
        # rebuild build/flow at the same time.
        pdk = Path(env["PDK_ROOT"])
        cpu = cpu_seconds()
        code, _ = run(["make", "-s", "-C", str(ROOT), "flow-run", f"FLOW_WORK={folder / 'flow'}", "FLOW_CORES=1"],
                      folder, "flow.log")
        results = folder / "flow" / FLOW_RESULTS
        if code != 0 or not (results / "6_final.v").is_file():
            raise BenchError(f"the flow failed (exit {code}); see flow.log")
        code, _ = run(["iverilog", "-g2012", "-DROUTED", f"-I{SEQ}", "-s", "current_window", "-o", "routed.vvp",
                       str(ROOT / "benches" / "current_window.sv"), str(results / "6_final.v"),
                       "-l", str(SEQ / "sg13g2_stdcell_icarus.v"), "-l", str(pdk / CELLS_V / "sg13g2_udp.v")],
                      folder, "icarus_routed_build.log")
        if code != 0:
            raise BenchError("Icarus did not compile the routed netlist; see icarus_routed_build.log")
        code, log = run(["vvp", "-n", "routed.vvp", "+decisions=decisions.txt", f"+first={CONVERSION[0]}",
                         f"+last={CONVERSION[1]}", "+vcd=conversion.vcd"], folder, "icarus_routed.log")
        if code != 0 or "window" not in log:
            raise BenchError("the Icarus run of the routed netlist failed; see icarus_routed.log")
        logic_sta = sta_ua(folder, "power_routed", power_script(
            pdk / LIBERTY, results / "6_final.v", "gyrat_seq", "conversion.vcd", "current_window/dut",
            spef=results / "6_final.spef", sdc=results / "6_final.sdc"), vddl)
        print(f"logic_sta_ua = {logic_sta:.4g}")
        print(f"supply_sta_ua = {analog + shifters + buffers + logic_sta:.4g}")

        # The transistor run against OpenSTA on the same gate netlist, over the half periods it
        # completed 20 ns or more before it stopped
        halves = int((times[-1] - 20e-9 - LEAD) // (PERIOD / 2))
        if halves > 0:
            code, log = run(["vvp", "-n", str(STATE_VVP), "+decisions=decisions.txt", f"+first={WINDOW[0]}",
                             f"+halves={halves}", "+vcd=done.vcd"], folder, "icarus_done.log")
            if code != 0 or "window" not in log:
                raise BenchError("the Icarus run of the completed cycles failed; see icarus_done.log")
            done_sta = sta_ua(folder, "power_done", power_script(
                pdk / LIBERTY, GATES_V, "gyrat_seq_gates", "done.vcd", "current_window/dut"), vddl)
            done = supply_ua(times, [row[2] for row in rows], LEAD, LEAD + halves * PERIOD / 2)
            print(f"logic_done_ns = {halves * PERIOD / 2 * 1e9:.0f}")
            print(f"logic_done_ua = {done:.4g}")
            print(f"logic_done_sta_ua = {done_sta:.4g}")
            print(f"logic_done_ratio = {done / done_sta:.4g}")
        print(f"sta_cpu_s = {cpu_seconds() - cpu:.0f}")
    except (BenchError, FigureError, OSError) as error:
        print(f"error: current bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
