#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import WINDOW_V, FigureError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "gyrat_analog.sv"
LINES_SOURCE = ROOT / "circuits" / "gyrat_lines.spice"

# TEMPERATURES
# The model is fitted at three die temperatures and compared at five others.
FIT_CENTRE = 40.0
FIT_TEMPS = (-20.0, 40.0, 100.0)
CHECK_TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)
SLOPE_STEP = 5.0           # C, site-only step either side of the die temperature for S
CHECK_RISE = 10.0          # C, site A heated in the comparison
HOT_LIMIT = 115.0          # above this die temperature site A is cooled instead
SITES = "abcd"

# CONVERSION
# design values, not fitted: the reference taps (WINDOW_V), and the comparator's offset and
# dither step at tt (comparator bench, schematic)
COMPARATOR_OFFSET_V = 0.068e-3
DITHER_STEP_V = 0.469e-3

# VO1 outside this range means the core did not start or the operating point failed.
VO1_RANGE = (0.2, 0.9)


class BenchError(Exception):
    pass


# CASES
# Each case is a set of site selects and site A's rise, swept over die temperatures.
def case_name(selected, rise):
    sign = "p" if rise >= 0 else "m"
    return f"{''.join(selected)}_{sign}{abs(rise):g}".replace(".", "_")


def fit_cases():
    cases = [(("a",), 0.0), (("a",), SLOPE_STEP), (("a",), -SLOPE_STEP)]
    cases += [((site,), 0.0) for site in SITES[1:]]
    cases.append((tuple(SITES), 0.0))
    return cases


def check_rise(temp):
    return -CHECK_RISE if temp > HOT_LIMIT else CHECK_RISE


def check_cases():
    """(selected sites, rise of site A, die temperature) for every compared point."""
    cases = []
    for temp in CHECK_TEMPS:
        for site in SITES:
            cases.append(((site,), 0.0, temp))
        cases.append((("a",), check_rise(temp), temp))
        cases.append((tuple(SITES), 0.0, temp))
    return cases


# DECKS
def deck_head(title, header, netlist):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {LINES_SOURCE}",
        ".param sel_a=1 sel_b=0 sel_c=0 sel_d=0 rise_a=0",
        "",
        "* SUPPLY, ENABLE AND SITE SELECTS AT VDDA FROM 1 KOHM SOURCES",
        "vdda vdda 0 {vdd}",
        "vensrc ensrc 0 {vdd}",
        "ren ensrc en 1k",
        *[line for site in SITES for line in (
            f"vsel{site} s{site}src 0 {{sel_{site}*vdd}}",
            f"rsel{site} s{site}src sel{site} 1k")],
        "",
        "* CORE AND SITES ON THEIR LINES",
        "xcore vdda 0 en sela selb selc seld sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core",
        "xlines sa sb sc sd 0 gyrat_lines trise_a={rise_a}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=false",
        "save v(vo1)",
        "op",
    ]


def case_setup(selected, rise):
    lines = [f"alterparam sel_{site} = {1 if site in selected else 0}" for site in SITES]
    lines += [f"alterparam rise_a = {rise:g}", "reset"]
    return lines


def fit_deck(header, netlist):
    lines = deck_head("Gyrat model fit: VO1 of the core and sites at the fit temperatures",
                      header, netlist)
    low, middle, high = FIT_TEMPS
    for selected, rise in fit_cases():
        lines += case_setup(selected, rise)
        lines += [f"dc temp {low:g} {high:g} {middle - low:g}",
                  f"wrdata fit_{case_name(selected, rise)}.txt v(vo1)"]
    return "\n".join(lines + [".endc", ".end", ""])


def check_deck(header, netlist):
    lines = deck_head("Gyrat model check: VO1 of the core and sites at the compared temperatures",
                      header, netlist)
    for number, (selected, rise, temp) in enumerate(check_cases()):
        lines += case_setup(selected, rise)
        lines += [f"dc temp {temp:g} {temp:g} 1", f"wrdata check_{number:02d}.txt v(vo1)"]
    return "\n".join(lines + [".endc", ".end", ""])


# READING
def read_vo1(path, temps):
    """VO1 in V at each die temperature of a wrdata file, in the order given."""
    path = Path(path)
    try:
        rows = read_table(path, 2, least=0)
    except FigureError as error:
        raise BenchError(str(error)) from error
    if len(rows) != len(temps):
        raise BenchError(f"{path} has {len(rows)} rows, not {len(temps)}")
    for (temp, vo1), wanted in zip(rows, temps):
        if abs(temp - wanted) > 1e-6:
            raise BenchError(f"{path} holds {temp} C where {wanted} C was swept")
        if not VO1_RANGE[0] <= vo1 <= VO1_RANGE[1]:
            raise BenchError(f"{path}: VO1 = {vo1:.4f} V at {temp:g} C, outside "
                             f"{VO1_RANGE[0]} to {VO1_RANGE[1]} V, so the core is not running")
    return [vo1 for _, vo1 in rows]


# FITTING
def quadratic(temps, values, centre):
    """(a0, a1, a2) of a0 + a1*x + a2*x^2 through three points, x = T - centre."""
    if len(temps) != 3 or len(values) != 3:
        raise BenchError("a quadratic needs exactly three points")
    x = [temp - centre for temp in temps]
    if len(set(x)) != 3:
        raise BenchError("the three fit temperatures must differ")
    (x0, x1, x2), (y0, y1, y2) = x, values
    d01 = (y1 - y0) / (x1 - x0)
    d12 = (y2 - y1) / (x2 - x1)
    a2 = (d12 - d01) / (x2 - x0)
    a1 = d01 - a2 * (x0 + x1)
    a0 = y0 - a1 * x0 - a2 * x0 * x0
    return a0, a1, a2


def fit(vo1, centre=FIT_CENTRE, temps=FIT_TEMPS):
    """Model parameters from the fit runs; vo1 maps case names to VO1 lists at temps."""
    die = vo1[case_name(("a",), 0.0)]
    hot = vo1[case_name(("a",), SLOPE_STEP)]
    cold = vo1[case_name(("a",), -SLOPE_STEP)]
    together = vo1[case_name(tuple(SITES), 0.0)]

    level, linear, bow = quadratic(temps, die, centre)
    slopes = [(c - h) / (2 * SLOPE_STEP) for c, h in zip(cold, hot)]
    slope, drift, slope_bow = quadratic(temps, slopes, centre)
    for temp, value in zip(temps, slopes):
        if value <= 0:
            raise BenchError(f"site-only slope is {value * 1e3:.3f} mV/C at {temp:g} C, "
                             "not positive")

    # Four equal diodes in parallel drop VO1 by n*Ut*ln 4.
    factors = []
    for temp, single, four in zip(temps, die, together):
        thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
        factors.append((single - four) / (thermal * math.log(4)))
    if not all(0.5 < factor < 5 for factor in factors):
        raise BenchError(f"slope factors {factors} from the four sites in parallel are not physical")
    factor, factor_drift, factor_bow = quadratic(temps, factors, centre)

    # Offsets against site A at the fit centre; the model holds them constant.
    middle = list(temps).index(centre)
    offsets = [vo1[case_name((site,), 0.0)][middle] - die[middle] for site in SITES]

    return {
        "FitCentre": centre,
        "Vo1AtCentre": level,
        "DieSlope": -linear,
        "DieBow": bow,
        "SiteSlope": slope,
        "SiteSlopeDrift": drift,
        "SiteSlopeBow": slope_bow,
        "SlopeFactor": factor,
        "SlopeFactorDrift": factor_drift,
        "SlopeFactorBow": factor_bow,
        "Vrefl": WINDOW_V[0],
        "Vrefh": WINDOW_V[1],
        "ComparatorOffset": COMPARATOR_OFFSET_V,
        "DitherStep": DITHER_STEP_V,
        "offsets": offsets,
    }


def parameter_list(params):
    """The fitted parameters as an override list for gyrat_analog #( ... )."""
    names = [name for name in params if name != "offsets"]
    return ",\n".join(f"  .{name}({params[name]:.9g})" for name in names) + "\n"


# MODEL RUN
def testbench(params):
    offsets = "\n".join(f"    dut.offset_v[{i}] = {value:.9g};"
                        for i, value in enumerate(params["offsets"]))
    checks = []
    for number, (selected, rise, temp) in enumerate(check_cases()):
        mask = "".join("1" if site in selected else "0" for site in reversed(SITES))
        checks.append(f"    point({number}, 4'b{mask}, {temp:.6g}, {rise:.6g});")
    return f"""`timescale 1ns / 1ps
module model_check;
  logic [3:0] sel = 4'b0001;
  logic [8:0] dac = 9'd0;
  logic strobe = 1'b0, dither = 1'b0, en_a = 1'b1;
  wire decision;

  gyrat_analog #(
`include "fit.svh"
  ) dut (.sel, .dac, .strobe, .dither, .en_a, .decision);

  // A 9-bit search through the model's DAC and comparator, as the sequencer runs it.
  task automatic search(output logic [8:0] code);
    for (int bit_index = 8; bit_index >= 0; bit_index--) begin
      dac[bit_index] = 1'b1;
      #250 strobe = 1'b1;
      #250 strobe = 1'b0;
      if (!decision) dac[bit_index] = 1'b0;
    end
    code = dac;
    dac = 9'd0;
  endtask

  task automatic point(input int number, input logic [3:0] select, input real temp, input real rise);
    logic [8:0] plain, dithered;
    sel = select;
    dut.tdie = temp;
    dut.trise[0] = rise;
    dither = 1'b0;
    search(plain);
    dither = 1'b1;
    search(dithered);
    $display("point %0d vo1 %.9f codes %0d %0d", number, dut.vo1_now(), plain, dithered);
  endtask

  initial begin
{offsets}
{chr(10).join(checks)}
    $display("model check done");
    $finish;
  end
endmodule
"""


def run(command, folder, log_name):
    log = Path(folder) / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed with {result.returncode}; see {log}")
    return log.read_text()


def check_ngspice_log(text, name):
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation interrupted" in line.lower():
            raise BenchError(f"{name}: {line.strip()}")


def parse_model(text, count):
    """VO1 and the two search codes of every point the model printed."""
    points = {}
    for line in text.splitlines():
        match = re.fullmatch(r"point (\d+) vo1 (\S+) codes (\d+) (\d+)", line.strip())
        if not match:
            continue
        number = int(match.group(1))
        try:
            vo1 = float(match.group(2))
        except ValueError:
            raise BenchError(f"model printed VO1 {match.group(2)!r} for point {number}")
        if not math.isfinite(vo1):
            raise BenchError(f"model printed VO1 {vo1} for point {number}")
        points[number] = (vo1, int(match.group(3)), int(match.group(4)))
    if "model check done" not in text:
        raise BenchError("the model run did not finish")
    missing = [number for number in range(count) if number not in points]
    if missing:
        raise BenchError(f"the model printed no value for points {missing}")
    return points


def search_code(vo1, vref_low, vref_high, threshold):
    """The code a 9-bit search settles on, by the model's own DAC and comparator."""
    lsb = (vref_high - vref_low) / 512.0
    code = math.floor((vo1 - threshold - vref_low) / lsb)
    return min(max(code, 0), 511)


# COMPARISON
def worst(errors):
    """(key, magnitude) of the largest error magnitude in a mapping."""
    if not errors:
        raise BenchError("no errors to compare")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, abs(errors[key])


def temperature_label(temp):
    return f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"


def compare(model, transistors, cases=None):
    """Figures in mV from model and transistor VO1 (V), each keyed by point number."""
    cases = cases or check_cases()
    figures = {}
    by_temp = {temp: {} for temp in CHECK_TEMPS}
    heated = {}
    together = {}
    for number, (selected, rise, temp) in enumerate(cases):
        error = (model[number] - transistors[number]) * 1e3
        if len(selected) == 1:
            by_temp[temp][number] = error
            if rise != 0:
                heated[number] = error
        else:
            together[number] = error
    for temp, errors in by_temp.items():
        figures[f"vo1_error_{temperature_label(temp)}_mv"] = worst(errors)[1]
    figures["vo1_error_mv"] = max(figures[f"vo1_error_{temperature_label(temp)}_mv"]
                                  for temp in CHECK_TEMPS)
    figures["heated_site_error_mv"] = worst(heated)[1]
    figures["all_sites_error_mv"] = worst(together)[1]
    return figures


# BENCH
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    values = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names {values[name]}, which is missing")
    return values


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # fit runs
    (folder / "fit.sp").write_text(fit_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    check_ngspice_log(run(["ngspice", "-b", "fit.sp"], folder, "fit.log"), "fit runs")
    fit_vo1 = {case_name(selected, rise): read_vo1(folder / f"fit_{case_name(selected, rise)}.txt",
                                                   FIT_TEMPS)
               for selected, rise in fit_cases()}
    params = fit(fit_vo1)
    (folder / "fit.svh").write_text(parameter_list(params))

    # transistor runs at the compared temperatures
    (folder / "check.sp").write_text(check_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    check_ngspice_log(run(["ngspice", "-b", "check.sp"], folder, "check.log"), "check runs")
    cases = check_cases()
    transistors = {number: read_vo1(folder / f"check_{number:02d}.txt", [temp])[0]
                   for number, (_, _, temp) in enumerate(cases)}

    # model runs
    (folder / "model_check.sv").write_text(testbench(params))
    run(["iverilog", "-g2012", "-I", str(folder), "-s", "model_check", "-o", "model_check.vvp",
         str(MODEL_SOURCE), "model_check.sv"], folder, "iverilog.log")
    points = parse_model(run(["vvp", "-n", "model_check.vvp"], folder, "model.log"), len(cases))
    model = {number: points[number][0] for number in points}

    # The codes check the decision's polarity and the dither's sign against the model's own VO1.
    for number, (vo1, plain, dithered) in points.items():
        if len(cases[number][0]) != 1:
            continue
        expected = (search_code(vo1, *WINDOW_V, COMPARATOR_OFFSET_V + DITHER_STEP_V / 2),
                    search_code(vo1, *WINDOW_V, COMPARATOR_OFFSET_V - DITHER_STEP_V / 2))
        if abs(plain - expected[0]) > 1 or abs(dithered - expected[1]) > 1:
            raise BenchError(f"point {number}: the model's search gave {plain} and {dithered}, "
                             f"not {expected[0]} and {expected[1]} for VO1 = {vo1:.4f} V")

    for name, value in fit_figures(params).items():
        print(f"{name} = {value:.6g}")
    for name, value in compare(model, transistors, cases).items():
        print(f"{name} = {value:.4f}")


def fit_figures(params):
    return {
        "vo1_centre_mv": params["Vo1AtCentre"] * 1e3,
        "die_slope_mv_c": params["DieSlope"] * 1e3,
        "site_slope_mv_c": params["SiteSlope"] * 1e3,
        "slope_factor": params["SlopeFactor"],
    }


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
