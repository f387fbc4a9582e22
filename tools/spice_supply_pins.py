#!/usr/bin/env python3
import argparse
import collections
import re
import sys


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# The kit's cells end in VDD VSS, and the subcircuit gets them as its last two ports.
def add_supply_pins(text, subckt):
    out, found, instances = [], False, []
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != subckt:
                raise ValueError(f"unexpected subcircuit {words[1:2]}, expected {subckt}")
            if {"VDD", "VSS"} & set(words[2:]):
                raise ValueError("the subcircuit already has a VDD or VSS port")
            found = True
            out.append(" ".join(words + ["VDD", "VSS"]))
        elif head == ".ends":
            out.append(line)
        elif head.startswith("x"):
            if not re.fullmatch(r"sg13g2_\w+", words[-1]):
                raise ValueError(f"instance of a cell that is not in the kit: {line}")
            out.append(" ".join(words[:-1] + ["VDD", "VSS", words[-1]]))
            instances.append((words[-1], tuple(words[1:-1])))
        else:
            # write_spice joins two nets with a 0 V source, which a block must not contain.
            raise ValueError(f"element that is not a kit cell instance: {line}")
    if not found:
        raise ValueError(f"no subcircuit {subckt} in the netlist")
    if not instances:
        raise ValueError("the subcircuit has no cell instances")
    return "\n".join(out) + "\n", instances


def kit_pin_orders(text):
    orders = {}
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = [pin for pin in words[2:] if pin not in ("VDD", "VSS")]
    if not orders:
        raise ValueError("no subcircuits in the kit's cell netlist")
    return orders


# Named connections in the gate-level Verilog, put in the kit's SPICE pin order. A swapped pin
# order in write_spice shows up as a mismatch here.
def verilog_instances(text, orders):
    instances = []
    for cell, name, body in re.findall(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.S):
        pins = {pin: re.sub(r"\[(\d+)\]$", r".\1", net.strip())
                for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        if cell not in orders:
            raise ValueError(f"{name}: cell {cell} is not in the kit's cell netlist")
        if set(pins) != set(orders[cell]):
            raise ValueError(f"{name}: pins {sorted(pins)} differ from {cell} {orders[cell]}")
        instances.append((cell, tuple(pins[pin] for pin in orders[cell])))
    return instances


def main():
    parser = argparse.ArgumentParser(description="Add VDD and VSS to a yosys SPICE netlist of kit cells.")
    parser.add_argument("netlist", help="write_spice output")
    parser.add_argument("output", help="netlist with supply pins")
    parser.add_argument("--subckt", required=True, help="name of the subcircuit")
    parser.add_argument("--verilog", required=True, help="gate-level Verilog of the same netlist")
    parser.add_argument("--cells", required=True, help="the kit's standard cell SPICE netlist")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text, spice = add_supply_pins(handle.read(), args.subckt)
        with open(args.cells) as handle:
            orders = kit_pin_orders(handle.read())
        with open(args.verilog) as handle:
            verilog = verilog_instances(handle.read(), orders)
        missing = collections.Counter(verilog) - collections.Counter(spice)
        extra = collections.Counter(spice) - collections.Counter(verilog)
        if missing or extra:
            example = next(iter(missing or extra))
            raise ValueError(f"{sum(missing.values())} Verilog instances and {sum(extra.values())} SPICE "
                             f"instances have no match, for example {example[0]} {' '.join(example[1])}")
    except (OSError, ValueError) as error:
        sys.exit(f"spice_supply_pins: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"spice_supply_pins: {len(spice)} cell instances in {args.subckt}, pin order matches the Verilog")


if __name__ == "__main__":
    main()
