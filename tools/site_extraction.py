#!/usr/bin/env python3
"""Give the site's Magic extraction back its trise parameter.

Magic's flat extraction carries no instance parameters, so an extracted site cannot be
heated. This copies the netlist, adds trise=0 to the subcircuit and trise={trise} to every
MOS in it (M3 and its dummies), and keeps the parasitic capacitors as they are.
"""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


class ExtractionError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos(tokens):
    if not tokens or tokens[0][0] not in "xXmM":
        return False
    for token in tokens[1:]:
        if "=" in token:
            return False
        if token in MOS_MODELS:
            return True
    return False


def subcircuit(lines, cell):
    heads = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise ExtractionError(f"expected one .subckt {cell}, found {len(heads)}")
    head = heads[0]
    ends = next((i for i in range(head + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if ends is None:
        raise ExtractionError(f".subckt {cell} has no .ends")
    return head, ends


def schematic_fingers(text, cell):
    """Number of MOS fingers in the schematic's subcircuit; Magic extracts each finger alone."""
    lines = logical_lines(text)
    head, ends = subcircuit(lines, cell)
    count = 0
    for line in lines[head + 1:ends]:
        tokens = line.split(";")[0].split()
        if is_mos(tokens):
            fingers = [token.split("=", 1)[1] for token in tokens if token.lower().startswith("ng=")]
            count += int(fingers[0]) if fingers else 1
    if count == 0:
        raise ExtractionError(f"the schematic of {cell} holds no MOS device")
    return count


def restore_trise(text, cell, devices):
    lines = logical_lines(text)
    head, ends = subcircuit(lines, cell)
    if "=" in lines[head]:
        raise ExtractionError(f".subckt {cell} already takes parameters")

    lines[head] += " trise=0"
    found = 0
    for i in range(head + 1, ends):
        tokens = lines[i].split()
        if not is_mos(tokens):
            continue
        if any(re.match(r"(?i)trise=", token) for token in tokens):
            raise ExtractionError(f"{tokens[0]} already has trise")
        lines[i] += " trise={trise}"
        found += 1
    if found != devices:
        raise ExtractionError(f"{cell} holds {found} MOS devices, and its schematic {devices} fingers")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="Magic's extraction (signoff extract)")
    parser.add_argument("target", type=Path)
    parser.add_argument("schematic", type=Path, help="the cell's schematic, for its finger count")
    parser.add_argument("--cell", default="gyrat_site")
    args = parser.parse_args(argv)
    try:
        devices = schematic_fingers(args.schematic.read_text(), args.cell)
        text = restore_trise(args.source.read_text(), args.cell, devices)
    except (OSError, ExtractionError) as error:
        print(f"site_extraction: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* {args.cell}, Magic's extraction with trise restored by tools/site_extraction.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
