#!/usr/bin/env python3
"""Check that the core's layout script draws the devices of its schematic, by name.

A schematic device is drawn either under its own name or as two halves named with a and b,
whose widths add up to its own. Layout devices that the schematic lacks must be dummies.
"""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


class DeviceError(Exception):
    pass


def value(text):
    """A SPICE length in um from '2u', '0.45u' or a bare number of um."""
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u?)", text.strip().lower())
    if not found:
        raise DeviceError(f"unreadable size {text!r}")
    return float(found[1])


# SCHEMATIC
def schematic_devices(text, cell):
    """{name: device} of one subcircuit, each with kind, type, nets, w, l and fingers."""
    devices = {}
    inside = False
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise DeviceError(f"{words[0]} has no model")
        model, nets = plain[-1], plain[:-1]
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise DeviceError(f"{words[0]} has {len(nets)} terminals, not 4")
            devices[words[0]] = {"kind": "mos", "type": MOS_MODELS[model], "nets": nets[:3],
                                 "w": value(params.get("w", "")), "l": value(params.get("l", "")),
                                 "fingers": int(params.get("ng", "1"))}
        elif model == "rhigh":
            devices[words[0]] = {"kind": "res", "nets": nets[:2], "l": value(params.get("l", ""))}
        elif model == "cap_cmim":
            devices[words[0]] = {"kind": "cap", "nets": nets[:2], "w": value(params.get("w", "")),
                                 "l": value(params.get("l", ""))}
        else:
            raise DeviceError(f"{words[0]} is a {model}, which this check does not know")
    if not devices:
        raise DeviceError(f"no devices of {cell} in the schematic")
    return devices


# LAYOUT SCRIPT
def braced(text, start):
    """The text inside the braces that open at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index]
    raise DeviceError("unbalanced braces in the layout script")


def layout_devices(text):
    """{name: device} of the rows and filter capacitors of the core's layout script."""
    found = re.search(r"^set rows \{", text, re.MULTILINE)
    if not found:
        raise DeviceError("the layout script has no rows")
    words = braced(text, found.end() - 1).replace("{", " ").replace("}", " ").split()
    devices = {}
    index = 0
    while index < len(words):
        keyword = words[index]
        try:
            if keyword == "mos":
                name, kind, width, length, fingers, drain, gate, source = words[index + 1:index + 9]
                devices[name] = {"kind": "mos", "type": kind, "nets": [drain, gate, source],
                                 "w": float(width) * int(fingers), "l": float(length), "fingers": int(fingers)}
                index += 9
            elif keyword == "res":
                name, length, strips, end_a, end_b = words[index + 1:index + 6]
                devices[name] = {"kind": "res", "nets": [end_a, end_b], "l": float(length) * int(strips)}
                index += 6
            elif keyword == "space":
                float(words[index + 1])
                index += 2
            else:
                raise DeviceError(f"unknown row entry {keyword!r}")
        except ValueError as error:
            raise DeviceError(f"unreadable row entry at {keyword} {' '.join(words[index + 1:index + 3])}") from error
    caps = re.search(r"foreach \{name size net\} \{([^}]*)\}", text)
    if not caps:
        raise DeviceError("the layout script has no filter capacitors")
    entries = caps[1].split()
    if len(entries) % 3:
        raise DeviceError("a filter capacitor entry is incomplete")
    for name, size, net in zip(entries[0::3], entries[1::3], entries[2::3]):
        devices[name] = {"kind": "cap", "nets": [net, "vss"], "w": float(size), "l": float(size)}
    return devices


# COMPARISON
def close(first, second):
    return abs(first - second) <= 1e-6 * max(1.0, abs(first), abs(second))


def compare(schematic, layout, dummy_nets=("vdda", "vss")):
    """Every difference between the two lists, as lines of text; none when they agree."""
    problems = []
    drawn = set()
    for name, device in schematic.items():
        if name in layout:
            parts = [name]
        elif name + "a" in layout and name + "b" in layout:
            parts = [name + "a", name + "b"]
        else:
            problems.append(f"{name} is in the schematic but not drawn")
            continue
        drawn.update(parts)
        pieces = [layout[part] for part in parts]
        for part, piece in zip(parts, pieces):
            if piece["kind"] != device["kind"]:
                problems.append(f"{part} is drawn as a {piece['kind']}, not a {device['kind']}")
            elif piece["nets"] != device["nets"]:
                problems.append(f"{part} joins {' '.join(piece['nets'])}, the schematic {' '.join(device['nets'])}")
            elif device["kind"] == "mos" and piece["type"] != device["type"]:
                problems.append(f"{part} is drawn as {piece['type']}MOS, not {device['type']}MOS")
            elif not close(piece["l"], device["l"]):
                problems.append(f"{part} is drawn {piece['l']:g} um long, the schematic {device['l']:g} um")
        if any(piece["kind"] != device["kind"] for piece in pieces):
            continue
        if device["kind"] in ("mos", "cap"):
            width = sum(piece["w"] for piece in pieces)
            if not close(width, device["w"]):
                problems.append(f"{name} is drawn {width:g} um wide in all, the schematic {device['w']:g} um")
        if device["kind"] == "mos" and len(parts) == 1 and pieces[0]["fingers"] != device["fingers"]:
            problems.append(f"{name} is drawn in {pieces[0]['fingers']} fingers, the schematic {device['fingers']}")
    for name, device in layout.items():
        if name in drawn:
            continue
        if not (name.startswith("xdum") and set(device["nets"]) <= set(dummy_nets)):
            problems.append(f"{name} is drawn but not in the schematic, and is not a tied dummy")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--cell", default="gyrat_core")
    args = parser.parse_args(argv)
    try:
        for path in (args.layout, args.schematic):
            if not path.is_file():
                raise DeviceError(f"{path} is missing")
        schematic = schematic_devices(args.schematic.read_text(), args.cell)
        layout = layout_devices(args.layout.read_text())
        problems = compare(schematic, layout)
    except DeviceError as error:
        print(f"core devices: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"core devices: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"core devices: {len(schematic)} schematic devices drawn as {len(layout)} layout devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
