#!/usr/bin/env python3
"""Slack and routing figures of the sequencer's routed database.

Times 6_final.odb with OpenSTA once at the kit's slow and once at its fast Liberty corner, with the
flow's SDC (5 % derate early and late) and the flow's SPEF, and takes the worst of the two. The
detailed router's own report and a fresh check of the final database, fill cells included, give
the violations.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DRC_SCRIPT = ROOT / "flow" / "drc.tcl"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": CELLS / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": CELLS / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
TROUBLE = re.compile(r"^(\[(WARNING|ERROR)\b|Warning:|Error:)")


class FlowError(Exception):
    pass


def parse_slack(text):
    """Setup and hold slack (ns) from one OpenSTA session's report_worst_slack lines."""
    slack = {}
    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.match(line):
            raise FlowError(f"OpenSTA said: {line}")
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unparsed slack line: {line}")
        kind = "setup" if match.group(1) == "max" else "hold"
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unparsed slack value: {line}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path for {kind}: {line}")
        if kind in slack:
            raise FlowError(f"two {kind} slack lines")
        slack[kind] = value
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"no {kind} slack in the report")
    return slack


def worst(per_corner):
    """Worst setup and hold slack over the corners, with the corner that gave each."""
    if not per_corner:
        raise FlowError("no corner was timed")
    result = {}
    for kind in ("setup", "hold"):
        corner = min(per_corner, key=lambda name: per_corner[name][kind])
        result[kind] = (per_corner[corner][kind], corner)
    return result


def parse_drc(text):
    """Number of violations in a detailed-router DRC report (an empty report is clean)."""
    count = 0
    expect = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if expect is not None:
                raise FlowError(f"line {number}: violation without its {expect}")
            count += 1
            expect = "srcs"
        elif expect == "srcs" and stripped.startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.match(r"^bbox = \(.*\) - \(.*\) on Layer \S+", stripped):
            expect = None
        elif expect == "bbox" and stripped.startswith(("congested:", "comment:")):
            continue
        else:
            raise FlowError(f"line {number} of the DRC report not understood: {stripped}")
    if expect is not None:
        raise FlowError(f"last violation without its {expect}")
    return count


def openroad(script, env, log):
    result = subprocess.run(
        ["openroad", "-no_splash", "-no_init", "-exit", str(script)],
        env={**os.environ, **env}, capture_output=True, text=True, timeout=1800)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad {script.name} exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr


def require(path):
    if not Path(path).is_file():
        raise FlowError(f"missing {path}")
    return Path(path)


def measure(results, reports, sdc, cores):
    odb = require(results / "6_final.odb")
    spef = require(results / "6_final.spef")
    require(sdc)
    router = parse_drc(require(reports / "5_route_drc.rpt").read_text())

    per_corner = {}
    for corner, liberty in CORNERS.items():
        env = {"FLOW_ODB": str(odb), "FLOW_LIB": str(require(liberty)),
               "FLOW_SDC": str(sdc), "FLOW_SPEF": str(spef)}
        text = openroad(SLACK_SCRIPT, env, reports / f"gyrat_slack_{corner}.log")
        per_corner[corner] = parse_slack(text)

    final_drc = reports / "gyrat_final_drc.rpt"
    final_drc.unlink(missing_ok=True)
    openroad(DRC_SCRIPT, {"FLOW_ODB": str(odb), "FLOW_DRC": str(final_drc), "FLOW_CORES": str(cores)},
             reports / "gyrat_final_drc.log")
    final = parse_drc(require(final_drc).read_text())
    return per_corner, worst(per_corner), max(router, final)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", type=Path, required=True)
    parser.add_argument("--reports", type=Path, required=True)
    parser.add_argument("--sdc", type=Path, default=ROOT / "flow" / "gyrat_seq.sdc")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    try:
        per_corner, worst_slack, violations = measure(args.results, args.reports, args.sdc, args.cores)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, slack in per_corner.items():
        print(f"{corner}: setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {worst_slack['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst_slack['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
