#!/usr/bin/env python3
"""Datasheet plots of Gyrat from the run folders of a signoff run (schematic runs)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, read_table  # noqa: E402


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise FigureError(f"{folder} is missing: run signoff run signoff/gyrat.toml first")
    return folder


def vo1_against_temperature(runs, out):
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
    axes.set_title("VO1, each site selected alone (schematic)")
    axes.grid(alpha=0.3)
    axes.legend(title="corner", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "vo1_temperature.png")
    plt.close(figure)


def system_run(runs, out):
    folder = run_folder(runs, "system", "tt")
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for run, colour in ((1, "C0"), (2, "C3")):
        rows = read_table(folder / f"system_run{run}.txt", 4)
        axes.plot([r[0] * 1e6 for r in rows], [r[1] * 1e3 for r in rows], lw=0.8, color=colour,
                  label="calibration and isothermal reading" if run == 1 else "site B 10 C above A")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VO1 (mV)")
    axes.set_ylim(540, 680)
    axes.set_title("System bench at tt (schematic)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "system_vo1.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/gyrat/spec", help="the spec folder of a signoff run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    try:
        vo1_against_temperature(runs, out)
        system_run(runs, out)
    except FigureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
