"""Writes the datasheet's table of characteristics from a sign-off run's values.csv.

The table goes between two marker lines of doc/datasheet.md, and every other line of the file is
left as it is.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- characteristics: written by tools/datasheet.py -->"
END = "<!-- end of characteristics -->"
CORNERS = ("tt", "ss_cold", "ff_hot")    # the limits' corners, which load_corners reads

# What each bench simulates
SOURCES = {
    "system": "extracted core and site, other blocks schematic",
    "linearity": "extracted core and site, other blocks schematic",
    "supply": "extracted core and site, other blocks schematic",
    "startup": "extracted core and site, other blocks schematic",
    "loop": "extracted core and site, other blocks schematic",
    "current": "extracted core and site, sequencer as kit cells, other blocks schematic",
    "noise": "extracted core and site, other blocks schematic, estimate from .noise",
    "decision": "extracted core and site, other blocks schematic",
    "comparator": "schematic",
    "dac": "schematic",
    "levels": "schematic",
    "model": "model against extracted core and site, comparator and DAC schematic",
    "gradient": "model fitted to the extracted core and site, noise and decision decks on the extracted core and site, other blocks schematic",
    "logic": "RTL and gate netlist in Icarus, around the model",
    "flow": "routed layout",
}


class DatasheetError(Exception):
    pass


def load_rows(config):
    """Spec rows of a configuration and of the files it includes, in their order."""
    return load(config)[0]


def load_corners(config):
    """Names of the corners of a configuration and of the files it includes, in their order."""
    corners = [corner["name"] for corner in load(config)[1]]
    if not corners:
        raise DatasheetError(f"{config} names no corner")
    return tuple(corners)


def load(config):
    rows = []
    corners = []
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(Path(name))
        rows.extend(data.get("spec", []))
        corners.extend(data.get("corner", []))

    read(Path(config))
    return rows, corners


def read_values(path, corners=CORNERS):
    """Values of each row at each corner in the order printed, mismatch samples kept apart."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the values header")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields, not 5")
        row, where, value, unit, _ = fields
        corner, _, sample = where.partition(" sample ")
        if corner not in corners:
            raise DatasheetError(f"{path} line {number} names an unknown corner {where!r}")
        try:
            number_value = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path} line {number} has no number: {value!r}") from error
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number} is not finite: {value!r}")
        entry = values.setdefault(row, {}).setdefault(corner, {"nominal": [], "samples": []})
        entry["samples" if sample else "nominal"].append(number_value)
    return values


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if high is not None:
        return f"at most {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    raise DatasheetError(f"row {row['name']} has no limit")


def meets(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def figure_text(row, value, unit):
    """A met figure to three digits; an unmet one unrounded, so rounding never hides the miss."""
    if meets(row, value):
        return f"{number(value)} {unit}"
    return f"**{value:.6g} {unit} (unmet)**"


def cell_text(entry, unit, row=None):
    row = row or {}
    if entry is None:
        return "no figure"
    parts = [figure_text(row, value, unit) for value in entry["nominal"]]
    if entry["samples"]:
        least, greatest = min(entry["samples"]), max(entry["samples"])
        count = len(entry["samples"])
        if meets(row, least) and meets(row, greatest):
            parts.append(f"{number(least)} to {number(greatest)} {unit} ({count} samples)")
        else:
            parts.append(f"{figure_text(row, least, unit)} to {figure_text(row, greatest, unit)} ({count} samples)")
    return ", ".join(parts)


def merge(runs):
    """Values of several runs, each row taken whole from the last run that holds it, with its run's number."""
    values = {}
    for number_of_run, found in enumerate(runs, start=1):
        for row, corners in found.items():
            values[row] = dict(corners, run=number_of_run)
    return values


def table(rows, values, corners=CORNERS):
    lines = ["| Parameter | Limit | " + " | ".join(corners) + " | Bench | Netlist | Run |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {row['name']} comes from bench {bench!r}, whose netlist is not known")
        # mismatch samples run at the first (typical) corner alone
        judged = row.get("corners", [corners[0]] if row.get("samples") else list(corners))
        found = values.get(row["name"], {})
        cells = []
        for corner in corners:
            if corner not in judged:
                cells.append("")
            else:
                cells.append(cell_text(found.get(corner), row.get("unit", ""), row))
        about = row.get("about", row["name"])
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch goal)"
        run = found.get("run", "")
        lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cells) + f" | {bench} | {SOURCES[bench]} | {run} |")
    return "\n".join(lines)


def write(document, runs, text):
    try:
        old = Path(document).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {document}: {error}") from error
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise DatasheetError(f"{document} needs one pair of characteristics markers")
    head, rest = old.split(BEGIN)
    _, tail = rest.split(END)
    named = "\n".join(f"{number_of_run}. {run}" for number_of_run, run in enumerate(runs, start=1))
    block = f"{BEGIN}\nRuns:\n\n{named}\n\n{text}\n{END}"
    Path(document).write_text(head + block + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="VALUES RUN",
                        help="values.csv of a sign-off run and that run in words, for each run; a later run's rows replace an earlier one's")
    parser.add_argument("--config", default="signoff/gyrat.toml")
    parser.add_argument("--document", action="append", help="default: doc/datasheet.md")
    args = parser.parse_args(argv)
    if len(args.runs) % 2:
        parser.error("each values file needs the run that made it")
    files, names = args.runs[0::2], args.runs[1::2]
    try:
        corners = load_corners(args.config)
        found = merge([read_values(path, corners) for path in files])
        text = table(load_rows(args.config), found, corners)
        for document in args.document or ["doc/datasheet.md"]:
            write(document, names, text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
