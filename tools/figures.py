#!/usr/bin/env python3
"""Figures of the Gyrat benches, from the files that their decks write in the run folder.

Each subcommand reads what one deck wrote (wrdata tables and the run log) and prints the
bench's figures as `name = number` lines. Any missing, short or garbled input is an error.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

# SITE SLOPE S, DERIVED FROM THE LOOP EQUATIONS
# typical process, from tools/loop_table.py (mV/C against the selected site's temperature)
DERIVED_SITE_SLOPE = ((-40.0, 1.044), (27.0, 1.163), (125.0, 1.300))
LSB_MV = 1.0
SETTLE_BAND_MV = 1.0

# DAC WINDOW
# the reference taps of every deck (V); tests/test_figures.py checks the decks against it
WINDOW_V = (0.254, 0.766)
# The string current lifts vrefl and lowers vrefh through the 1 kohm taps by up to 3.7 mV (3.66 at
# ff_hot, res bcs and 125 C), so the margins are taken against the loaded taps.
TAP_SHIFT_V = 0.0037


class FigureError(Exception):
    pass


def derived_slope(temp):
    """S in mV/C at a die temperature, by the quadratic through the derived points."""
    if not -40.0 <= temp <= 125.0:
        raise FigureError(f"die temperature {temp} C is outside -40 to 125 C")
    total = 0.0
    for i, (ti, si) in enumerate(DERIVED_SITE_SLOPE):
        weight = 1.0
        for j, (tj, _) in enumerate(DERIVED_SITE_SLOPE):
            if j != i:
                weight *= (temp - tj) / (ti - tj)
        total += weight * si
    return total


def read_table(path, columns, least=3):
    """Rows of floats from a wrdata file, checked for width and count."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FigureError(f"{path}:{number} is not a row of numbers: {line[:60]!r}")
        if len(values) != columns:
            raise FigureError(f"{path}:{number} has {len(values)} columns, not {columns}")
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < least:
        raise FigureError(f"{path} holds {len(rows)} rows, too few to measure")
    return rows


def line_residuals(xs, ys):
    """Distances of ys from their least-squares line, and the line's slope."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FigureError("the sweep has a single x value")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return [y - (mean_y + slope * (x - mean_x)) for x, y in zip(xs, ys)], slope


def settle_time(times, values, start, band, hold=2e-6):
    """Time from start until values stay within band of their last value for at least hold.

    None when they have not stayed there for hold before the run ends.
    """
    if times[-1] <= start:
        raise FigureError(f"the run ends at {times[-1]} s, before the start at {start} s")
    final = values[-1]
    last_out = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out > times[-1] - hold:
        return None
    return last_out - start


def crossing_time(times, values, level, tolerance=1e-4):
    """First time a rising signal reaches level, interpolated.

    A supply whose final value is exactly the level (2.97 V at the slow corner) reaches it
    within the tolerance at the end of its ramp.
    """
    if values and values[0] >= level - tolerance:
        return times[0]
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v0 < level - tolerance <= v1:
            target = min(level, v1)
            return t0 + (target - v0) * (t1 - t0) / (v1 - v0)
    raise FigureError(f"the supply never reaches {level} V")


def window_miss(vo1_mv):
    """The first VO1 outside the DAC window, said in words, or None when all lie inside it."""
    low, high = WINDOW_V[0] * 1e3, WINDOW_V[1] * 1e3
    outside = [value for value in vo1_mv if not low <= value <= high]
    if outside:
        return f"VO1 reaches {outside[0]:.1f} mV, outside the DAC window {low:.0f} to {high:.0f} mV"
    return None


def check_window(vo1_mv, what):
    """A VO1 outside the DAC window is a core that failed, not a figure."""
    miss = window_miss(vo1_mv)
    if miss:
        raise FigureError(f"{what}: {miss}")


def core_settle_us(times, vo1_mv, start, what):
    """Settling time of VO1 after start, in us, from a start-up run.

    A core whose VO1 ends the run outside the DAC window, or has not settled by its end, has not
    reached its operating point within the run, so its settling time is at least the run's length
    after start. That length is given, as a lower bound, and said on stderr. Each start-up run of
    the bench lasts 39 us or more after its start, longer than the specification's 20 us.
    """
    miss = window_miss(vo1_mv[-1:])
    settle = settle_time(times, vo1_mv, start, SETTLE_BAND_MV)
    if miss is None and settle is not None:
        return settle * 1e6
    bound = (times[-1] - start) * 1e6
    why = miss or "VO1 had not settled when the run ended"
    print(f"startup: {what}: {why}; settling time given as the run's {bound:.2f} us after the start, a lower bound",
          file=sys.stderr)
    return bound


# LINEARITY
def linearity(folder, temp):
    slope_c = derived_slope(temp)
    figures = []
    worst_c, low, high = 0.0, math.inf, -math.inf
    sweeps = {}
    for site in "abcd":
        rows = read_table(folder / f"linearity_{site}.txt", 2)
        temps = [row[0] for row in rows]
        vo1_mv = [row[1] * 1e3 for row in rows]
        if min(temps) > -40 or max(temps) < 125:
            raise FigureError(f"site {site}: the sweep spans {min(temps)} to {max(temps)} C, not -40 to 125 C")
        check_window(vo1_mv, f"site {site}")
        residuals, die_slope = line_residuals(temps, vo1_mv)
        if die_slope >= 0:
            raise FigureError(f"site {site}: VO1 does not fall with die temperature ({die_slope:.3g} mV/C)")
        # each deviation in C at its own die temperature, where S runs from 1.04 to 1.30 mV/C
        for temp_point, residual in zip(temps, residuals):
            worst_c = max(worst_c, abs(residual) / derived_slope(temp_point))
        low, high = min(low, min(vo1_mv)), max(high, max(vo1_mv))
        sweeps[site] = (temps, vo1_mv)
    step = read_table(folder / "site_step.txt", 3, least=1)
    measured = [row[2] * 1e-3 / row[0] for row in step if row[0] != 0]
    if not measured:
        raise FigureError("site_step.txt holds no temperature step")
    site_slope = sum(measured) / len(measured)
    if site_slope <= 0:
        raise FigureError(f"the site-only step gives a slope of {site_slope:.3g} mV/C, not positive")
    slope_error = 100 * (site_slope - slope_c) / slope_c
    figures.append(("nonlinearity_c", worst_c))
    figures.append(("offset_drift_c", offset_drift(sweeps)))
    figures.append(("site_slope_mv_c", site_slope))
    figures.append(("derived_slope_mv_c", slope_c))
    figures.append(("slope_error_pct", slope_error))
    figures.append(("slope_error_abs_pct", abs(slope_error)))
    figures.append(("vo1_min_mv", low))
    figures.append(("vo1_max_mv", high))
    figures.append(("window_floor_margin_mv", low - (WINDOW_V[0] + TAP_SHIFT_V) * 1e3))
    figures.append(("window_ceiling_margin_mv", (WINDOW_V[1] - TAP_SHIFT_V) * 1e3 - high))
    return figures


def offset_drift(sweeps):
    """Largest error of an offset stored at one die temperature and used at another, in C.

    The offset of site X against A is VO1(X) - VO1(A). Stored at Tc and applied at To, it
    misreads a gradient by the change of that difference over S at To.
    """
    temps = sweeps["a"][0]
    for site in "bcd":
        if sweeps[site][0] != temps:
            raise FigureError(f"site {site} is swept at other temperatures than site a")
    slopes = [derived_slope(temp) for temp in temps]
    worst = 0.0
    for site in "bcd":
        difference = [x - a for x, a in zip(sweeps[site][1], sweeps["a"][1])]
        low, high = min(difference), max(difference)
        for used, slope in zip(difference, slopes):
            worst = max(worst, max(used - low, high - used) / slope)
    return worst


# SUPPLY
def supply(folder, temp):
    rows = read_table(folder / "supply.txt", 2)
    supplies = [row[0] for row in rows]
    if min(supplies) > 2.97 + 1e-6 or max(supplies) < 3.63 - 1e-6:
        raise FigureError(f"the sweep spans {min(supplies)} to {max(supplies)} V, not 2.97 to 3.63 V")
    inside = [row[1] for row in rows if 2.97 - 1e-6 <= row[0] <= 3.63 + 1e-6]
    check_window([value * 1e3 for value in inside], "supply sweep")
    shift_mv = (max(inside) - min(inside)) * 1e3
    return [("supply_shift_c", shift_mv / derived_slope(temp)), ("supply_shift_mv", shift_mv)]


# STARTUP
def startup(folder, low_supply):
    figures = []
    for case in ("fast", "slow"):
        rows = read_table(folder / f"startup_{case}.txt", 3)
        times = [row[0] for row in rows]
        start = crossing_time(times, [row[1] for row in rows], low_supply)
        vo1_mv = [row[2] * 1e3 for row in rows]
        figures.append(("settle_us", core_settle_us(times, vo1_mv, start, f"{case} ramp")))
    rows = read_table(folder / "startup_novddl.txt", 2)
    figures.append(("off_without_vddl_mv", max(abs(row[1]) for row in rows) * 1e3))

    # enable rising into a settled VDDA, and VDDL arriving late, timed from the edge's end
    errors = []
    for case, name, error_name in (("enable", "enable_settle_us", "enable_settle_error_lsb"),
                                   ("late_vddl", "late_vddl_settle_us", "vddl_settle_error_lsb")):
        rows = read_table(folder / f"startup_{case}.txt", 3)
        times = [row[0] for row in rows]
        edge = [row[1] for row in rows]
        start = crossing_time(times, edge, max(edge), tolerance=0.01 * max(edge))
        if start <= times[0]:
            raise FigureError(f"{case}: the edge is already high when the run starts")
        vo1_mv = [row[2] * 1e3 for row in rows]
        figures.append((name, core_settle_us(times, vo1_mv, start, case)))
        errors.append((error_name, settle_error_lsb(times, vo1_mv, start, case)))
    return figures + errors


# The sequencer waits 48 cycles of 0.5 us after an edge before its first conversion; VO1's final
# value is read 200 us or more after the edge.
WAIT_AFTER_EDGE = 24e-6
FINAL_AFTER_EDGE = 200e-6


def settle_error_lsb(times, vo1_mv, start, what):
    """Largest distance of VO1 from its final value, from the end of the wait to 200 us after start.

    The final value is the run's last sample, which must lie 200 us or more after start. In LSB of
    1 mV, the nominal step of the 512 mV window over 512 codes.
    """
    if times[-1] < start + FINAL_AFTER_EDGE:
        raise FigureError(f"{what}: the run ends {(times[-1] - start) * 1e6:.1f} us after the edge, "
                          f"before VO1's final value at {FINAL_AFTER_EDGE * 1e6:.0f} us")
    final = vo1_mv[-1]
    miss = window_miss([final])
    if miss:
        # A dead core's flat VO1 would read as settled, so the distance from the window stands in,
        # a lower bound on how far VO1 is from a running core's value.
        low, high = WINDOW_V[0] * 1e3, WINDOW_V[1] * 1e3
        bound = max(low - final, final - high) / LSB_MV
        print(f"startup: {what}: {miss}; settling error given as its {bound:.1f} LSB from the window, a lower bound",
              file=sys.stderr)
        return bound
    window = [value for time, value in zip(times, vo1_mv)
              if start + WAIT_AFTER_EDGE <= time < start + FINAL_AFTER_EDGE]
    if len(window) < 3:
        raise FigureError(f"{what}: too few samples between the end of the wait and 200 us")
    return max(abs(value - final) for value in window) / LSB_MV


# DECISION
# Trial timing of the decision bench: the first trial is set at START and latched one cycle and a
# half later; trial i > 1 is set at START + i * PERIOD and latched at the falling edge 250 ns on.
# A decision is read 230 ns after its latch instant, just before the next rising edge.
START = 20e-9
PERIOD = 500e-9
LATCH_AFTER = 250e-9
READ_AFTER = 230e-9
PLACEMENT_LSB = 0.1
PLACEMENT_TOLERANCE_LSB = 0.03
RUN_LINE = re.compile(r"decision run (\d+): threshold (\d+) above ([01]) shift (\S+) vdd (\S+) codes ([\d ]+)")


def interpolate(xs, ys, x):
    """ys at x, linear between the neighbouring xs (increasing)."""
    if not xs[0] <= x <= xs[-1]:
        raise FigureError(f"{x:.6g} lies outside the table's {xs[0]:.6g} to {xs[-1]:.6g}")
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            if xs[i + 1] == xs[i]:
                return ys[i]
            return ys[i] + (x - xs[i]) * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])
    raise FigureError("the table's x column is not increasing")


def settled_point(sweep, shift):
    """VO1 - vdac, the latch input, the chain's gain and the loaded LSB at one tap shift.

    sweep rows are (shift, vo1, vdac, latch_p, latch_n, vrefl, vrefh), operating points of the code.
    """
    rows = sorted(sweep)
    shifts = [row[0] for row in rows]
    vin = [row[1] - row[2] for row in rows]
    vd = [row[3] - row[4] for row in rows]
    lsb = [(row[6] - row[5]) / 512 for row in rows]
    i = next((k for k in range(len(rows) - 1) if shifts[k] <= shift <= shifts[k + 1]), None)
    if i is None:
        raise FigureError(f"the run's shift {shift:.6g} V lies outside its code's sweep")
    if vin[i + 1] == vin[i]:
        raise FigureError("VO1 - vdac does not move along the sweep")
    gain = (vd[i + 1] - vd[i]) / (vin[i + 1] - vin[i])
    if not abs(gain) > 1:
        raise FigureError(f"the chain's gain {gain:.3g} is too small to refer its output to the input")
    # the code's threshold, where the settled latch input crosses zero
    crossing = next((k for k in range(len(rows) - 1) if vd[k] * vd[k + 1] <= 0), None)
    if crossing is None:
        raise FigureError("the settled latch input does not cross zero within the sweep")
    k = crossing
    threshold = vin[k] - vd[k] * (vin[k + 1] - vin[k]) / (vd[k + 1] - vd[k])
    return {"vin": interpolate(shifts, vin, shift), "vd": interpolate(shifts, vd, shift), "gain": gain,
            "lsb": interpolate(shifts, lsb, shift), "threshold": threshold}


def decision_runs(text):
    runs = []
    for line in text.splitlines():
        found = RUN_LINE.search(line)
        if found:
            codes = [int(word) for word in found[6].split()]
            if len(codes) < 2 or codes[-1] != int(found[2]):
                raise FigureError(f"run {found[1]}: codes {codes} do not end at the threshold code {found[2]}")
            runs.append({"run": int(found[1]), "threshold": int(found[2]), "above": found[3] == "1",
                         "shift": float(found[4]), "vdd": float(found[5]), "codes": codes})
    if not runs:
        raise FigureError("the run printed no decision runs")
    if [run["run"] for run in runs] != list(range(1, len(runs) + 1)):
        raise FigureError(f"runs {[run['run'] for run in runs]} are not numbered from 1 in order")
    return runs


def decision(folder):
    """Input-referred error at the latch instant of each run's last trial, and wrong decisions.

    The error is the latch input (latch_p - latch_n, the preamplifier chain's output) at the latch
    instant against its operating point for the same code and taps, divided by the chain's gain
    there. It holds the DAC's error, VO1's kick and both stages' memory together. Printed in loaded
    LSB, the taps' span over 512.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    text = log.read_text()
    runs = decision_runs(text)
    # the latch's own offset, found by the deck, moves every code's threshold from the chain's
    offsets = re.findall(r"decision latch offset (\S+)", text)
    try:
        latch_offset = float(offsets[0]) if len(offsets) == 1 else float("nan")
    except ValueError:
        latch_offset = float("nan")
    if not math.isfinite(latch_offset):
        raise FigureError("the run printed no latch offset")
    sweeps = {}
    worst, worst_kick, wrong = 0.0, 0.0, 0
    for run in runs:
        code = run["threshold"]
        if code not in sweeps:
            sweeps[code] = read_table(folder / f"decision_sweep_{code}.txt", 7)
        point = settled_point(sweeps[code], run["shift"])
        placed = (point["vin"] - point["threshold"] - latch_offset) / point["lsb"]
        wanted = PLACEMENT_LSB if run["above"] else -PLACEMENT_LSB
        if abs(placed - wanted) > PLACEMENT_TOLERANCE_LSB:
            raise FigureError(f"run {run['run']}: VO1 lies {placed:.3f} LSB from the threshold of {code}, not {wanted}")
        rows = read_table(folder / f"decision_run{run['run']}.txt", 6)
        times = [row[0] for row in rows]
        steps = len(run["codes"])
        latches = [START + PERIOD * i + LATCH_AFTER for i in range(1, steps)]
        if times[-1] < latches[-1] + READ_AFTER:
            raise FigureError(f"run {run['run']} ends at {times[-1]:.4g} s, before its last decision")
        at = latches[-1]
        vd = interpolate(times, [row[3] - row[4] for row in rows], at)
        vin = interpolate(times, [row[1] - row[2] for row in rows], at)
        error = (vd - point["vd"]) / point["gain"] / point["lsb"]
        kick = (vin - point["vin"]) / point["lsb"]
        worst = max(worst, abs(error))
        worst_kick = max(worst_kick, abs(kick))
        decisions = []
        for code_now, latch in zip(run["codes"][1:], latches):
            outb = interpolate(times, [row[5] for row in rows], latch + READ_AFTER)
            decided = 1 if outb < 0.2 * run["vdd"] else 0 if outb > 0.8 * run["vdd"] else None
            expected = 1 if code_now < code else 0 if code_now > code else int(run["above"])
            decisions.append(decided)
            wrong += decided != expected
        print(f"decision: run {run['run']} {run['codes']}, VO1 {placed:+.3f} LSB from the threshold of {code}: "
              f"error {error:+.4f} LSB at the latch, VO1 - vdac {kick:+.4f} LSB of it, decisions {decisions}",
              file=sys.stderr)
    return [("settle_error_lsb", worst), ("vo1_vdac_error_lsb", worst_kick), ("wrong_decisions", wrong),
            ("latch_offset_lsb", latch_offset / point["lsb"])]


# SYSTEM
SITES = "ABCD"
CODE_TOLERANCE = 3          # half-LSB between a conversion's code and VO1 settled at its end
REPEAT_TOLERANCE = 2        # half-LSB between the unheated site's codes in the two runs
EVENT = re.compile(r"seq: (\w+)((?: \w+=\S+)*)\s*$")


def parse_events(text):
    """The sequencer's event lines of each transient, split at the deck's run markers."""
    runs, current = [], None
    for line in text.splitlines():
        line = line.strip()
        marker = re.fullmatch(r"system: run (\d)", line)
        if marker:
            current = []
            runs.append(current)
            continue
        if not line.startswith("seq:"):
            continue
        found = EVENT.fullmatch(line)
        if not found or current is None:
            raise FigureError(f"unreadable sequencer line: {line[:80]!r}")
        fields = {}
        for pair in found[2].split():
            key, value = pair.split("=", 1)
            try:
                fields[key] = value if key in ("site", "p", "q") else float(value)
            except ValueError:
                raise FigureError(f"unreadable sequencer line: {line[:80]!r}")
        current.append((found[1], fields))
    if len(runs) != 2:
        raise FigureError(f"the log holds {len(runs)} runs, not 2")
    return runs


def conversions(events):
    """Pairs of searches on one site, plain then dithered, with their end time."""
    searches = [fields for kind, fields in events if kind == "search"]
    result = []
    index = 0
    while index < len(searches):
        first = searches[index]
        if index + 1 >= len(searches):
            raise FigureError(f"a search on site {first['site']} has no dithered partner")
        second = searches[index + 1]
        if first["dither"] != 0 or second["dither"] != 1 or first["site"] != second["site"]:
            raise FigureError(f"searches at {first['t_ns']} ns and {second['t_ns']} ns are not one conversion")
        result.append({"site": first["site"], "plain": int(first["code"]), "dithered": int(second["code"]),
                       "code": int(first["code"] + second["code"]), "t_ns": second["t_ns"]})
        index += 2
    return result


def value_at(rows, time):
    """Columns of a wrdata table at a time, linearly interpolated."""
    if not rows[0][0] <= time <= rows[-1][0]:
        raise FigureError(f"no waveform at {time} s")
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            share = 0.0 if after[0] == before[0] else (time - before[0]) / (after[0] - before[0])
            return [b + share * (a - b) for b, a in zip(before[1:], after[1:])]
    raise FigureError(f"no waveform at {time} s")


def code_misses(found, rows):
    """Conversions whose code disagrees with VO1 at their end, or whose two searches differ by more than a step."""
    misses = 0
    for conversion in found:
        vo1, vrefl, vrefh = value_at(rows, conversion["t_ns"] * 1e-9)
        expected = 2 * (vo1 - vrefl) / ((vrefh - vrefl) / 512)
        if abs(conversion["code"] - expected) > CODE_TOLERANCE:
            misses += 1
        elif conversion["dithered"] - conversion["plain"] not in (0, 1):
            misses += 1
    return misses


def single(events, kind):
    found = [fields for name, fields in events if name == kind]
    if len(found) != 1:
        raise FigureError(f"the run holds {len(found)} '{kind}' events, not 1")
    return found[0]


def offsets_of(events):
    table = {fields["site"]: int(fields["value"]) for name, fields in events if name == "offset"}
    if sorted(table) != ["B", "C", "D"]:
        raise FigureError(f"offsets read out for {sorted(table)}, not B, C and D")
    table["A"] = 0
    return table


def reading_misses(reading, codes, offsets):
    """The gradient and reading outputs against the arithmetic of the codes and offsets."""
    p, q = reading["p"], reading["q"]
    gradient = (codes[q] - offsets[q]) - (codes[p] - offsets[p])
    value = codes[p] - offsets[p]
    return int(int(reading["gradient"]) != gradient) + int(int(reading["reading"]) != value)


def system(folder, temp):
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    first, second = parse_events(log.read_text())
    waves = [read_table(folder / f"system_run{run}.txt", 4) for run in (1, 2)]
    misses = 0

    # calibration and isothermal reading
    found = conversions(first)
    if [c["site"] for c in found[:4]] != list(SITES):
        raise FigureError(f"the first run starts with conversions of {[c['site'] for c in found[:4]]}, not A to D")
    misses += code_misses(found, waves[0])
    calibration = {c["site"]: c["code"] for c in found[:4]}
    offsets = offsets_of(first)
    misses += sum(int(offsets[site] != calibration[site] - calibration["A"]) for site in "BCD")
    reading_first = single(first, "reading")
    codes_first = {c["site"]: c["code"] for c in found[4:]}
    misses += reading_misses(reading_first, codes_first, offsets)

    # heated reading with the offsets written back
    found_second = conversions(second)
    misses += code_misses(found_second, waves[1])
    if offsets_of(second) != offsets:
        misses += 1
    reading_second = single(second, "reading")
    codes_second = {c["site"]: c["code"] for c in found_second}
    misses += reading_misses(reading_second, codes_second, offsets)
    heated, unheated = ("A", "B") if temp > 115 else ("B", "A")
    if unheated not in codes_first or unheated not in codes_second:
        raise FigureError(f"site {unheated} was not read in both runs")
    repeat = abs(codes_second[unheated] - codes_first[unheated])
    misses += int(repeat > REPEAT_TOLERANCE)

    lsb_mv = [(row[3] - row[2]) / 512 * 1e3 for row in waves[1][-1:]][0]
    gradient_c = int(reading_second["gradient"]) * 0.5 * lsb_mv / derived_slope(temp)
    isothermal_c = int(reading_first["gradient"]) * 0.5 * lsb_mv / derived_slope(temp)
    return [("wrong_codes", misses), ("gradient_c", gradient_c), ("isothermal_gradient_c", isothermal_c),
            ("unheated_repeat_half_lsb", repeat), ("gradient_half_lsb", int(reading_second["gradient"]))]


# WAVEFORMS
def crossings(times, values, level):
    """Times where values cross level, rising (+1) or falling (-1), interpolated."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def average(times, values, start, end):
    """Mean of a piecewise-linear signal from start to end."""
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t0, start), min(t1, end)
        if high > low:
            slope = (v1 - v0) / (t1 - t0)
            area += (high - low) * (v0 + slope * ((low + high) / 2 - t0))
    return area / (end - start)


# NOISE
def read_integrated_noise(path):
    """{device: output noise in V rms} and the total from an ascii raw file of integrated noise.

    Each device's total is kept, and its parts (name_thermal, name_1overf and so on) are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not any(line.strip() == "Plotname: Integrated Noise" for line in lines):
        raise FigureError(f"{path} holds no integrated noise")
    try:
        variables = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise FigureError(f"{path} is not an ascii raw file")
    names = []
    for line in lines[variables + 1:values]:
        # the kit's resistors name their parts with spaces ("nr1_body 1/f noise")
        found = re.fullmatch(r"\s*\d+\s+v\((.*)\)\s+\w+\s*", line)
        if not found:
            raise FigureError(f"unreadable variable line in {path}: {line!r}")
        names.append(found[1])
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) != len(names) + 1:
        raise FigureError(f"{path} holds {len(numbers) - 1} values for {len(names)} variables")
    try:
        noise_of = {name: float(number) for name, number in zip(names, numbers[1:])}
    except ValueError:
        raise FigureError(f"unreadable value in {path}")
    prefix = "onoise_total_"
    if "onoise_total" not in noise_of:
        raise FigureError(f"{path} has no onoise_total")
    devices = {name[len(prefix):]: value for name, value in noise_of.items() if name.startswith(prefix)}
    totals = {name: value for name, value in devices.items()
              if not any(name[:index] in devices for index, letter in enumerate(name) if letter == "_")}
    if not totals or not all(math.isfinite(value) and value >= 0 for value in totals.values()):
        raise FigureError(f"{path} has no finite device noise")
    return totals, noise_of["onoise_total"]


def split_noise(totals, total, site_instance="xlines"):
    """(site, rest) of an output noise in V rms, where the site's devices sit under site_instance."""
    site_sq = sum(value ** 2 for name, value in totals.items() if f".{site_instance}." in f".{name}.")
    if site_sq == 0:
        raise FigureError(f"no device under {site_instance} makes noise")
    rest_sq = total ** 2 - site_sq
    if rest_sq < -1e-6 * total ** 2:
        raise FigureError("the site makes more noise than the whole")
    return math.sqrt(site_sq), math.sqrt(max(rest_sq, 0.0))


# A conversion of N searches carries the white noise w at the comparator input as w/sqrt(N), and
# its low band (below 1 kHz) unaveraged: c from the core, DAC and comparator, common to every site,
# and s from the selected site alone. A gradient, (read_q - read_p) - (cal_q - cal_p), takes four
# conversions: the calibration of sites p and q at Ncal searches and their reading at N.
# - The site's own part s never cancels: 4 s^2.
# - The common part enters each pair of conversions as a difference over the time T between them,
#   so its spectrum is weighted by |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T). The reading's pair is
#   one conversion apart and the calibration's up to three (site A against site D). Calibration and
#   reading are far apart, so their pairs are taken as independent.
#   D(T) = (c^2/L^2) * integral over f < 1 kHz of PSD(f) 4 sin^2(pi f T) df, with L^2 = c^2 + s^2
# - var_gradient(N, Ncal) = 2 w^2/N + 2 w^2/Ncal + 4 s^2 + D(T(N)) + D(3 T(Ncal))
# The common part's spectrum is taken to have the shape of the whole low band's, whose site share
# is about a tenth.
SEARCH_COUNTS = (2, 8, 32)
CLOCK_US = 0.5
SETTLE_CYCLES = 16
SEARCH_CYCLES = 10
LOW_BAND_HZ = 1001.0


def conversion_us(searches):
    if searches < 1:
        raise FigureError(f"{searches} searches a conversion")
    return (SETTLE_CYCLES + SEARCH_CYCLES * searches) * CLOCK_US


def pair_variance(spectrum, common_share, spacing_us):
    """D(T) in uV^2: the common low band in a difference of two conversions spacing_us apart.

    spectrum holds (frequency, input-referred density in uV^2/Hz) rows, summed by trapezoids.
    """
    total = 0.0
    for (f0, d0), (f1, d1) in zip(spectrum, spectrum[1:]):
        if f1 >= LOW_BAND_HZ:
            break
        middle = (f0 + f1) / 2
        total += (d0 + d1) / 2 * (f1 - f0) * 4 * math.sin(math.pi * middle * spacing_us * 1e-6) ** 2
    return common_share * total


def low_band_square(spectrum):
    return sum((d0 + d1) / 2 * (f1 - f0) for (f0, d0), (f1, d1) in zip(spectrum, spectrum[1:])
               if f1 < LOW_BAND_HZ)


def gradient_variance(white_uv, site_uv, pair, searches, calibration_searches):
    """Variance in uV^2 of a gradient from noise; pair(T) is D(T) for conversions T us apart."""
    if not all(math.isfinite(value) and value >= 0 for value in (white_uv, site_uv)):
        raise FigureError(f"no gradient noise for {white_uv} uV white and {site_uv} uV of site")
    spacing_us = conversion_us(searches), 3 * conversion_us(calibration_searches)
    return (2 * white_uv ** 2 / searches + 2 * white_uv ** 2 / calibration_searches + 4 * site_uv ** 2
            + pair(spacing_us[0]) + pair(spacing_us[1]))


def calibration_variance(white_uv, site_uv, pair, calibration_searches):
    """Variance in uV^2 that a calibration freezes into the offsets of a gradient's two sites."""
    return 2 * white_uv ** 2 / calibration_searches + 2 * site_uv ** 2 + pair(3 * conversion_us(calibration_searches))


def read_spectrum(path, gain):
    """(frequency, input-referred density in uV^2/Hz) rows of the deck's noise density table."""
    rows = read_table(path, 2)
    if any(not (math.isfinite(f) and math.isfinite(d) and d >= 0) for f, d in rows):
        raise FigureError(f"{path} holds a density that is not a finite power")
    if any(f1 <= f0 for (f0, _), (f1, _) in zip(rows, rows[1:])) or rows[0][0] <= 0:
        raise FigureError(f"{path} is not a rising frequency sweep")
    if rows[0][0] > 1.0 or rows[-1][0] < LOW_BAND_HZ:
        raise FigureError(f"{path} runs from {rows[0][0]:g} to {rows[-1][0]:g} Hz, not across the low band")
    return [(f, d / gain ** 2 * 1e12) for f, d in rows]


def noise(folder, temp):
    """Three-sigma gradient error from the input-referred noise, an estimate from .noise.

    The gradient at 2, 8 and 32 searches a conversion, the calibration at the same count, and the
    share that a calibration at 2 and at 32 searches freezes into the offsets (equations above).
    """
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    values = {}
    for line in log.read_text().splitlines():
        found = re.fullmatch(r"\s*(noise_low_uv|noise_white_uv) = (\S+)\s*", line)
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise FigureError(f"unreadable noise line: {line!r}")
    if sorted(values) != ["noise_low_uv", "noise_white_uv"]:
        raise FigureError(f"the run printed {sorted(values)}, not both noise bands")
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise FigureError(f"noise figures are not positive: {values}")
    white, low = values["noise_white_uv"], values["noise_low_uv"]
    gain = re.findall(r"^\s*preamp_gain = (\S+)\s*$", log.read_text(), re.MULTILINE)
    try:
        gain = float(gain[0]) if len(gain) == 1 else float("nan")
    except ValueError:
        gain = float("nan")
    if not (math.isfinite(gain) and gain > 0):
        raise FigureError("the run printed no preamplifier gain")

    # The site's own low band does not cancel between two sites; the rest is common to both.
    figures = []
    shares = {}
    for band in ("low", "white"):
        site, rest = split_noise(*read_integrated_noise(folder / f"noise_{band}.raw"))
        shares[band] = (site / gain * 1e6, rest / gain * 1e6)
        figures.append((f"noise_{band}_site_uv", shares[band][0]))
        figures.append((f"noise_{band}_common_uv", shares[band][1]))
    site_uv, common_uv = shares["low"]
    spectrum = read_spectrum(folder / "noise_spectrum.txt", gain)
    if abs(math.sqrt(low_band_square(spectrum)) - low) > 0.02 * low:
        raise FigureError(f"the density table gives {math.sqrt(low_band_square(spectrum)):.4g} uV below 1 kHz, "
                          f"the run {low:.4g} uV")
    common_share = common_uv ** 2 / (site_uv ** 2 + common_uv ** 2)

    def pair(spacing_us):
        return pair_variance(spectrum, common_share, spacing_us)

    slope = derived_slope(temp)
    for searches in SEARCH_COUNTS:
        sigma_uv = math.sqrt(gradient_variance(white, site_uv, pair, searches, searches))
        name = "noise_gradient" if searches == 2 else f"noise_gradient_{searches}"
        figures.append((f"{name}_c", 3 * sigma_uv * 1e-3 / slope))
        figures.append((f"{name}_uv", sigma_uv))
        figures.append((f"noise_low_pair_{searches}_uv", math.sqrt(pair(conversion_us(searches)))))
    for searches in (2, 32):
        sigma_uv = math.sqrt(calibration_variance(white, site_uv, pair, searches))
        figures.append((f"noise_calibration_{searches}_c", 3 * sigma_uv * 1e-3 / slope))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("linearity", "supply", "startup", "system", "noise", "decision"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        temp = float(os.environ.get("SIGNOFF_TDIE", os.environ.get("SIGNOFF_TEMP", "nan")))
        if math.isnan(temp):
            raise FigureError("SIGNOFF_TDIE is not set")
        if args.bench == "linearity":
            figures = linearity(folder, temp)
        elif args.bench == "supply":
            figures = supply(folder, temp)
        elif args.bench == "startup":
            figures = startup(folder, 2.97)
        elif args.bench == "noise":
            figures = noise(folder, temp)
        elif args.bench == "decision":
            figures = decision(folder)
        else:
            figures = system(folder, temp)
    except FigureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
