#!/usr/bin/env python3
"""Prepare OpenROAD's routed netlist of the sequencer for write_spice.

OpenROAD writes ports sorted by name, and a SPICE subcircuit takes its pin order from the
Verilog header, so the module gets the synthesised netlist's order. The clock tree's dummy
loads leave their outputs open, which write_spice would drop from the instance line, so each
open output gets a net of its own.
"""
import argparse
import re
import sys

HEADER = re.compile(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;", re.S)
INSTANCE = re.compile(r"^(\s*)(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)


class NetlistError(Exception):
    pass


def header(text):
    match = HEADER.search(text)
    if not match:
        raise NetlistError("no module header")
    ports = [port.strip() for port in match.group(2).split(",")]
    if not all(re.fullmatch(r"\w+", port) for port in ports):
        raise NetlistError(f"unexpected port list {ports}")
    return match, ports


def cell_outputs(stubs):
    """Output pins of each kit cell, from the port declarations of its stub."""
    outputs = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;(.*?)\bendmodule", stubs, re.S):
        outputs[name] = re.findall(r"^\s*output\s+(?:\[[^]]*\]\s*)?(\w+)", body, re.M)
    if not outputs:
        raise NetlistError("no cells in the stub file")
    return outputs


def reorder(text, like):
    match, ports = header(text)
    _, order = header(like)
    if sorted(ports) != sorted(order):
        raise NetlistError(f"ports differ: {sorted(set(ports) ^ set(order))}")
    return text[:match.start()] + f"module {match.group(1)} ({', '.join(order)});" + text[match.end():]


def tie_open_outputs(text, outputs):
    opened = []

    def fix(match):
        indent, cell, name, body = match.groups()
        if cell not in outputs:
            raise NetlistError(f"{name}: cell {cell} has no stub")
        pins = set(re.findall(r"\.(\w+)\s*\(", body))
        extra = []
        for pin in outputs[cell]:
            if pin not in pins:
                net = f"open_{len(opened)}"
                opened.append(net)
                extra.append(f".{pin}({net})")
        if not extra:
            return match.group(0)
        return f"{indent}{cell} {name} ({body.rstrip()}, {', '.join(extra)});"

    text = INSTANCE.sub(fix, text)
    if opened:
        match, _ = header(text)
        wires = "".join(f"\n wire {net};" for net in opened)
        text = text[:match.end()] + wires + text[match.end():]
    return text, len(opened)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="6_final.v")
    parser.add_argument("--like", required=True, help="netlist whose port order is kept")
    parser.add_argument("--stubs", required=True, help="port declarations of the kit's cells")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.netlist) as source, open(args.like) as reference, open(args.stubs) as stubs:
            text = reorder(source.read(), reference.read())
            text, opened = tie_open_outputs(text, cell_outputs(stubs.read()))
    except (NetlistError, OSError) as error:
        print(f"routed_netlist: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as out:
        out.write(text)
    print(f"routed_netlist: {opened} open outputs tied to nets of their own")
    return 0


if __name__ == "__main__":
    sys.exit(main())
