#!/usr/bin/env python3
"""List the sequencer's flip-flops and nets for the state capture of the current bench.

Reads the gate netlist twice, as Verilog and as SPICE, matches each sg13g2_dfrbpq_1 of one to
the other by the net on its Q pin, and writes one SystemVerilog line a flip-flop that reports
the flip-flop's state as an ngspice .ic line on its slave storage node (net5 of the kit cell,
equal to Q). Any flip-flop found in one netlist and not the other is an error. With --nets it
writes one line a net of the SPICE netlist instead, for a .nodeset on every net; a port is
named as the bench's own node (dots written as underscores).
"""
import argparse
import re
import sys
from pathlib import Path

FLOP = "sg13g2_dfrbpq_1"
STORAGE_NODE = "net5"


class NetlistError(Exception):
    pass


def verilog_flops(text):
    """Instance name and Q net, SPICE-spelled, of each flip-flop in a Yosys gate netlist."""
    flops = {}
    for match in re.finditer(rf"\b{FLOP}\s+(\S+)\s*\((.*?)\);", text, re.S):
        name, pins = match.group(1), match.group(2)
        q_pin = re.search(r"\.Q\(\s*([^)]*?)\s*\)", pins)
        if not q_pin:
            raise NetlistError(f"flip-flop {name} has no Q connection")
        net = q_pin.group(1).lstrip("\\")
        net = re.sub(r"\[(\d+)\]$", r".\1", net)
        if net in flops:
            raise NetlistError(f"two flip-flops drive {net}")
        flops[net] = name
    return flops


def spice_flops(text):
    """Instance name and Q node of each flip-flop in the SPICE netlist (Q is the first node)."""
    flops = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0] in "xX" and words[-1] == FLOP:
            if len(words) != 8:
                raise NetlistError(f"flip-flop line with {len(words) - 2} nodes, not 6: {line[:60]!r}")
            if words[1] in flops:
                raise NetlistError(f"two flip-flops drive {words[1]}")
            flops[words[1]] = words[0].lower()
    return flops


def report_lines(verilog_text, spice_text, instance):
    in_verilog = verilog_flops(verilog_text)
    in_spice = spice_flops(spice_text)
    if not in_verilog:
        raise NetlistError(f"no {FLOP} in the Verilog netlist")
    if set(in_verilog) != set(in_spice):
        only = sorted(set(in_verilog) ^ set(in_spice))
        raise NetlistError(f"flip-flops on {', '.join(only[:5])} are not in both netlists")
    lines = []
    for net in sorted(in_verilog):
        node = f"{instance}.{in_spice[net]}.{STORAGE_NODE}"
        lines.append(f'report_flop("{node}", dut.{in_verilog[net]}.Q);')
    return lines


def subckt_ports(text):
    """Port names of the gate netlist's subcircuit, without the supplies."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                words += follow[1:].split()
            if words[-2:] != ["VDD", "VSS"]:
                raise NetlistError("the subcircuit does not end in VDD VSS")
            return words[:-2]
    raise NetlistError("no .subckt line in the SPICE netlist")


def verilog_nets(text):
    """Every net name of the Verilog module, SPICE-spelled (bus bits as name.N)."""
    nets = set()
    for match in re.finditer(r"^\s*(?:wire|input|output)\s+(?:\[(\d+):(\d+)\]\s+)?\\?(\S+?)\s*;", text, re.M):
        if match.group(1) is None:
            nets.add(match.group(3))
        else:
            high, low = int(match.group(1)), int(match.group(2))
            nets.update(f"{match.group(3)}.{bit}" for bit in range(min(high, low), max(high, low) + 1))
    return nets


def net_lines(verilog_text, spice_text, instance):
    ports = subckt_ports(spice_text)
    declared = verilog_nets(verilog_text)
    nodes = []
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX":
            nodes += [node for node in words[1:-1] if node not in ("VDD", "VSS") and node not in nodes]
    if not nodes:
        raise NetlistError("no cell instances in the SPICE netlist")
    lines = []
    for node in nodes:
        if node not in declared:
            raise NetlistError(f"net {node} of the SPICE netlist is not in the Verilog netlist")
        name = node.replace(".", "_") if node in ports else f"{instance}.{node}"
        bus = re.fullmatch(r"(.+)\.(\d+)", node)
        reference = f"{bus.group(1)}[{bus.group(2)}]" if bus else node
        lines.append(f'report_net("{name}", dut.{reference});')
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--spice", required=True, type=Path)
    parser.add_argument("--instance", default="xseq", help="the sequencer's instance in the bench")
    parser.add_argument("--nets", action="store_true", help="list every net instead of the flip-flops")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        make = net_lines if args.nets else report_lines
        lines = make(args.verilog.read_text(), args.spice.read_text(), args.instance.lower())
    except (OSError, NetlistError) as error:
        print(f"seq_state: {error}", file=sys.stderr)
        return 1
    args.output.write_text("// Generated by tools/seq_state.py from the gate netlist.\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
