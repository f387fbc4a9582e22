#!/usr/bin/env python3
"""Datasheet plots of Gyrat from the run folders of a signoff run, and from the model."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import LSB_MV, FigureError, conversions, derived_slope, parse_events, read_table  # noqa: E402


# Matplotlib is loaded only to draw, so the parsers and conversions can be tested without it.
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise FigureError(f"{folder} is missing: run signoff run signoff/gyrat.toml first")
    return folder


def vo1_against_temperature(runs, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = run_folder(runs, "linearity", corner)
        for site in "abcd":
            rows = read_table(folder / f"linearity_{site}.txt", 2)
            label = corner if site == "a" else None
            axes.plot([r[0] for r in rows], [r[1] * 1e3 for r in rows], lw=1, label=label,
                      color={"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}[corner])
    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("VO1 (mV)")
    axes.set_title("VO1 of each site alone, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(title="corner", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "vo1_temperature.png")
    plt.close(figure)


def system_run(runs, out):
    folder = run_folder(runs, "system", "tt")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    settled = []
    for run, colour in ((1, "C0"), (2, "C3")):
        rows = read_table(folder / f"system_run{run}.txt", 4)
        axes.plot([r[0] * 1e6 for r in rows], [r[1] * 1e3 for r in rows], lw=0.8, color=colour,
                  label="calibration and isothermal reading" if run == 1 else "site B 10 C above A")
        settled += [r[1] * 1e3 for r in rows if r[0] > 20e-6]
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VO1 (mV)")
    # the power-up ramp would flatten the conversions
    axes.set_ylim(min(settled) - 40, max(settled) + 40)
    axes.set_title("System bench at tt, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "system_vo1.png")
    plt.close(figure)


# CALIBRATION CODES
def system_codes(text):
    """Searches, conversions, reading and length of each run in a system bench log, and cal_done."""
    events = parse_events(text)
    runs = []
    for number, run in enumerate(events, 1):
        found = conversions(run)
        if not found:
            raise FigureError(f"run {number} of the system bench holds no conversion")
        readings = [fields for kind, fields in run if kind == "reading"]
        if len(readings) != 1:
            raise FigureError(f"run {number} holds {len(readings)} readings, not 1")
        runs.append({"searches": [fields for kind, fields in run if kind == "search"], "conversions": found,
                     "reading": readings[0],
                     "length_us": max(fields["t_ns"] for _, fields in run if "t_ns" in fields) * 1e-3})
    calibrated = [fields["t_ns"] for kind, fields in events[0] if kind == "cal_done"]
    if len(calibrated) != 1:
        raise FigureError(f"the first run holds {len(calibrated)} cal_done events, not 1")
    return runs, calibrated[0] * 1e-3


def calibration_codes(runs, out):
    log = run_folder(runs, "system", "tt") / "run.log"
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    system, calibrated = system_codes(log.read_text())
    lengths = [run["length_us"] + 8 for run in system]

    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.2), dpi=100, sharey="row",
                                gridspec_kw={"width_ratios": lengths})
    titles = ("run 1: calibration, isothermal reading", "run 2: site B 10 C above A")
    for column, run in enumerate(system):
        top, bottom = axes[0][column], axes[1][column]
        for dithered, marker, colour, label in ((0, "o", "C0", "plain"), (1, "x", "C3", "dithered")):
            chosen = [fields for fields in run["searches"] if fields["dither"] == dithered]
            top.plot([fields["t_ns"] * 1e-3 for fields in chosen], [fields["code"] for fields in chosen],
                     marker, ms=5, mfc="none", color=colour, label=label)
        times = [conversion["t_ns"] * 1e-3 for conversion in run["conversions"]]
        codes = [conversion["code"] for conversion in run["conversions"]]
        bottom.plot(times, codes, "s", ms=5, color="C2", label="sum")
        for time, conversion in zip(times, run["conversions"]):
            bottom.annotate(conversion["site"], (time, conversion["code"]), textcoords="offset points",
                            xytext=(0, 5), ha="center", fontsize=8)
        reading = run["reading"]
        gradient = int(reading["gradient"])
        bottom.text(0.03, 0.5, f"gradient {reading['p']} - {reading['q']}\n{gradient} half-LSB\n"
                    f"{gradient_degrees(gradient, 27.0):.1f} C", transform=bottom.transAxes, fontsize=7,
                    va="center")
        top.set_title(titles[column], fontsize=8)
        bottom.set_xlabel("time (us)")
        for frame in (top, bottom):
            frame.set_xlim(0, lengths[column])
            frame.grid(alpha=0.3)
    for frame in axes[:, 0]:
        frame.axvline(calibrated, color="0.5", lw=0.8, ls="--")
    axes[0][0].text(calibrated + 1, 0.9, "cal_done", transform=axes[0][0].get_xaxis_transform(),
                    fontsize=7, color="0.4")
    axes[0][0].set_ylabel("search code (LSB)")
    axes[1][0].set_ylabel("conversion (half-LSB)")
    for row in (0, 1):
        low, high = axes[row][0].get_ylim()
        axes[row][0].set_ylim(low - 2 * row, high + 3 + 3 * row)
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[1][0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Sequencer codes of the system bench at tt (extracted core and sites)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "calibration_codes.png")
    plt.close(figure)


# GRADIENT TRANSFER
TRANSFER_LINE = re.compile(r"transfer: tdie=(\S+) applied=(\S+) gradient=(-?\d+)")
TRANSFER_TEMPS = (-40.0, 27.0, 125.0)
TRANSFER_APPLIED = [float(value) for value in range(-20, 21, 2)]


def gradient_degrees(count, temp):
    """A gradient in half-LSB counts as degrees, through the derived S at the die temperature."""
    return count * 0.5 * LSB_MV / derived_slope(temp)


def parse_transfer(text):
    """Points of the gradient transfer bench by die temperature, as (applied C, count) pairs."""
    points = {temp: [] for temp in TRANSFER_TEMPS}
    failures = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            raise FigureError(f"the bench failed: {line[:80]!r}")
        if line.startswith("failures = "):
            failures = line
            continue
        if not line.startswith("transfer:"):
            continue
        found = TRANSFER_LINE.fullmatch(line)
        if not found:
            raise FigureError(f"unreadable transfer line: {line[:80]!r}")
        try:
            temp, applied = float(found[1]), float(found[2])
        except ValueError:
            raise FigureError(f"unreadable transfer line: {line[:80]!r}")
        if temp not in points:
            raise FigureError(f"a point at {temp} C, not at one of {TRANSFER_TEMPS}")
        points[temp].append((applied, int(found[3])))
    if failures != "failures = 0":
        raise FigureError(f"the bench did not end with failures = 0 ({failures!r})")
    for temp, pairs in points.items():
        if [applied for applied, _ in pairs] != TRANSFER_APPLIED:
            raise FigureError(f"the points at {temp} C are not -20 to 20 C in 2 C steps")
    return points


def gradient_transfer(log, out):
    log = Path(log)
    if not log.is_file():
        raise FigureError(f"{log} is missing: run make plots-model")
    points = parse_transfer(log.read_text())

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": (2.2, 1)})
    upper.plot([-20, 20], [-20, 20], color="0.5", lw=1, ls="--", label="ideal")
    lower.axhline(0, color="0.5", lw=1, ls="--")
    for temp, colour in zip(TRANSFER_TEMPS, ("C0", "C2", "C3")):
        applied = [value for value, _ in points[temp]]
        measured = [gradient_degrees(count, temp) for _, count in points[temp]]
        upper.plot(applied, measured, "o-", ms=3, lw=1, color=colour, label=f"{temp:.0f} C")
        lower.plot(applied, [m - a for m, a in zip(measured, applied)], "o-", ms=3, lw=1, color=colour)
    upper.set_ylabel("measured gradient (C)")
    upper.set_title("Gradient B against A, model at the tt fit", fontsize=10)
    upper.legend(title="die", fontsize=8)
    lower.set_xlabel("applied gradient, B - A (C)")
    lower.set_ylabel("error (C)")
    for frame in (upper, lower):
        frame.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "gradient_transfer.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", nargs="?", default="signoff", choices=("signoff", "codes", "transfer"),
                        help="signoff: every plot of a signoff run, codes: the system bench's codes, "
                             "transfer: the model's gradient transfer")
    parser.add_argument("--runs", default="build/signoff/gyrat/spec", help="the spec folder of a signoff run")
    parser.add_argument("--log", default="build/plots/gradient_transfer.log", help="the transfer bench's log")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    try:
        if args.plot == "transfer":
            gradient_transfer(args.log, out)
        elif args.plot == "codes":
            calibration_codes(runs, out)
        else:
            vo1_against_temperature(runs, out)
            system_run(runs, out)
            calibration_codes(runs, out)
    except FigureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
