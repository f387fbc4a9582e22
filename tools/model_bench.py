#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, decision, derived_slope, noise, read_table  # noqa: E402
from phase_sweep import (SweepError, conversion_error_range, gradient_bound, gradient_errors,  # noqa: E402
                         level_thresholds, worst_error)

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "gyrat_analog.sv"
LINES_SOURCE = ROOT / "circuits" / "gyrat_lines.spice"
COMPARATOR_BENCH = ROOT / "benches" / "comparator.sp"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
DECISION_BENCH = ROOT / "benches" / "decision.sp"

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
# The comparator's offset and dither step come from the comparator bench at the same corner, and
# the loaded reference taps from the transistor search below.
BITS = 9
SLOT_NS = 500              # one trial a clock cycle at 2 MHz
SEARCH_MOVES = 6           # trials a transistor search may take from the model's code

# WORST GRADIENT OVER PHASE
# Each conversion is moved by the decision bench's worst error at the latch, run at this corner.
PLAIN_SEARCHES = 2
AVERAGED_SEARCHES = 32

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


def bench_deck(bench, title, header, netlist):
    """A bench's own deck, with the corner's header and netlist in front."""
    if not bench.is_file():
        raise BenchError(f"{bench} is missing")
    body = bench.read_text().splitlines()[1:]
    body = [line.replace(".include circuits/", f".include {ROOT / 'circuits'}/") for line in body]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])


def comparator_deck(header, netlist):
    return bench_deck(COMPARATOR_BENCH, "Gyrat model: comparator offset and dither levels at this corner",
                      header, netlist)


def noise_deck(header, netlist):
    return bench_deck(NOISE_BENCH, "Gyrat model: noise at the comparator input at this corner", header, netlist)


def decision_deck(header, netlist):
    return bench_deck(DECISION_BENCH, "Gyrat model: error at the decision at this corner", header, netlist)


def decision_lines(measure, name, indent):
    """ngspice lines that set name to 1 (outb low: VO1 above the DAC), 0 (outb high) or -1 between."""
    return [
        f"{indent}let {name} = -1",
        f"{indent}if {measure} < 0.2 * vsupply",
        f"{indent}  let {name} = 1",
        f"{indent}end",
        f"{indent}if {measure} > 0.8 * vsupply",
        f"{indent}  let {name} = 0",
        f"{indent}end",
    ]


def search_deck(header, netlist, offset_v, dither_v):
    """Each search's result on transistors, site A at the die temperature.

    The search starts at the code that the model's equations give for the transistor VO1 and
    walks one code at a time until a decision above and one below bracket it. Each trial is a
    transient from its own operating point, judged on the second of two strobes so that the
    first sets a known history, and the result is the highest code with VO1 above VDAC.
    """
    bits = " ".join(f"d{bit}" for bit in range(BITS))
    bars = " ".join(f"d{bit}b" for bit in range(BITS))
    lines = [
        "Gyrat model: a transistor search of site A's VO1",
        f".include {header}",
        f".include {netlist}",
        f".include {LINES_SOURCE}",
        "",
        "* SUPPLY, REFERENCE TAPS AND CONTROLS FROM REAL SOURCES",
        "vdda vdda 0 {vdd}",
        "vrefl reflsrc 0 0.254",
        "rrefl reflsrc vrefl 1k",
        "vrefh refhsrc 0 0.766",
        "rrefh refhsrc vrefh 1k",
        "vensrc ensrc 0 {vdd}",
        "ren ensrc en 1k",
        "vselsrc selsrc 0 {vdd}",
        "rsel selsrc sela 1k",
        "vlow low 0 0",
        f"vstrobe strobesrc 0 pulse(0 {{vdd}} {SLOT_NS / 2:g}n 2n 2n {SLOT_NS / 2 - 2:g}n {SLOT_NS:g}n)",
        "rstrobe strobesrc strobe 1k",
        "vdither dithersrc 0 0",
        "rdither dithersrc dither 1k",
        *[line for bit in range(BITS) for line in (
            f"vd{bit} s{bit} 0 dc 0 pwl(0 0 1 0)", f"rd{bit} s{bit} d{bit} 2k",
            f"vb{bit} sb{bit} 0 dc {{vdd}} pwl(0 {{vdd}} 1 {{vdd}})", f"rb{bit} sb{bit} d{bit}b 2k")],
        "",
        "* CORE, SITES, DAC AND COMPARATOR",
        "xcore vdda 0 en sela low low low sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core",
        "xlines sa sb sc sd 0 gyrat_lines",
        f"xdac vrefl vrefh {bits} {bars} vdac 0 gyrat_dac",
        "xcomparator vdda 0 en vpb vpc vo1 vdac strobe dither low outb gyrat_comparator",
        ".nodeset v(xcomparator.hold)=3 v(outb)=0",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "let vsupply = @vdda[dc]",
        f"let offset = {offset_v:.6e}",
        f"let step = {dither_v:.6e}",
        "let vo1_level = 0",
        "let tap_low = 0",
        "let tap_high = 0",
        "let lsb = 0",
        "let dith = 0",
        "let trial = 0",
        "let found = -1",
        "let above = -1",
        "let below = -1",
        "let moves = 0",
        "let decision = -1",
        "let outb_now = 0",
        "let outb_next = 0",
        "let decision_next = -1",
        "let next_bit = 0",
        "let next_code = 0",
        "let wave = vector(8)",
        "let flat = vector(4)",
        "let level = 0",
        "let weight = 1",
        "let high_bit = 0",
        "op",
        "let vo1_level = v(vo1)",
        "let tap_low = v(vrefl)",
        "let tap_high = v(vrefh)",
        f"let lsb = (tap_high - tap_low) / {1 << BITS}",
        "echo \"taps vo1=$&vo1_level vrefl=$&tap_low vrefh=$&tap_high\"",
        "destroy all",
        "while dith < 2",
        "  alter vdither dc = dith * vsupply",
        "  let trial = floor((vo1_level - offset - (0.5 - dith) * step - tap_low) / lsb)",
        "  if trial < 0",
        "    let trial = 0",
        "  end",
        f"  if trial > {(1 << BITS) - 2}",
        f"    let trial = {(1 << BITS) - 2}",
        "  end",
        "  let found = -1",
        "  let above = -1",
        "  let below = -1",
        "  let moves = 0",
        "",
        "  * the model's code and the one above in one transient, two strobes each",
        "  let level = 0",
        "  let weight = 1",
        f"  while level < {BITS}",
        "    set name = $&level",
        "    let high_bit = floor(trial / weight) - 2 * floor(trial / (2 * weight))",
        "    let next_bit = floor((trial + 1) / weight) - 2 * floor((trial + 1) / (2 * weight))",
        "    let wave = vector(8)",
        f"    let wave[2] = {2 * SLOT_NS:g}n",
        f"    let wave[4] = {2 * SLOT_NS + 2:g}n",
        f"    let wave[6] = {4.6 * SLOT_NS:g}n",
        "    let wave[1] = high_bit * vsupply",
        "    let wave[3] = high_bit * vsupply",
        "    let wave[5] = next_bit * vsupply",
        "    let wave[7] = next_bit * vsupply",
        "    alter vd$name dc = wave[1]",
        "    alter @vd{$name}[pwl] = wave",
        "    let wave[1] = (1 - high_bit) * vsupply",
        "    let wave[3] = (1 - high_bit) * vsupply",
        "    let wave[5] = (1 - next_bit) * vsupply",
        "    let wave[7] = (1 - next_bit) * vsupply",
        "    alter vb$name dc = wave[1]",
        "    alter @vb{$name}[pwl] = wave",
        "    let weight = 2 * weight",
        "    let level = level + 1",
        "  end",
        f"  tran 2n {4.4 * SLOT_NS:g}n",
        f"  meas tran outb_now find v(outb) at={2.2 * SLOT_NS:g}n",
        f"  meas tran outb_next find v(outb) at={4.4 * SLOT_NS:g}n",
        *decision_lines("outb_now", "decision", "  "),
        *decision_lines("outb_next", "decision_next", "  "),
        "  destroy all",
        "  let next_code = trial + 1",
        "  echo \"trial dither=$&dith code=$&trial decision=$&decision\"",
        "  echo \"trial dither=$&dith code=$&next_code decision=$&decision_next\"",
        "  if decision < 0 | decision_next < 0",
        "    echo \"error: no clean decision at code $&trial or the one above\"",
        "  end",
        "  let moves = 2",
        "  if decision = 1 & decision_next = 0",
        "    let found = trial",
        "  end",
        "  if decision = 1 & decision_next = 1",
        "    let below = trial + 1",
        "    let trial = trial + 2",
        "  end",
        "  if decision = 0",
        "    let above = trial",
        "    let trial = trial - 1",
        "  end",
        "",
        "  * one code at a time from there, each from its own operating point",
        f"  while found < 0 & moves < {SEARCH_MOVES}",
        "    let level = 0",
        "    let weight = 1",
        f"    while level < {BITS}",
        "      set name = $&level",
        "      let high_bit = floor(trial / weight) - 2 * floor(trial / (2 * weight))",
        "      let flat = vector(4)",
        "      let flat[2] = 1",
        "      let flat[1] = high_bit * vsupply",
        "      let flat[3] = high_bit * vsupply",
        "      alter vd$name dc = flat[1]",
        "      alter @vd{$name}[pwl] = flat",
        "      let flat[1] = (1 - high_bit) * vsupply",
        "      let flat[3] = (1 - high_bit) * vsupply",
        "      alter vb$name dc = flat[1]",
        "      alter @vb{$name}[pwl] = flat",
        "      let weight = 2 * weight",
        "      let level = level + 1",
        "    end",
        f"    tran 2n {2.2 * SLOT_NS:g}n",
        f"    meas tran outb_now find v(outb) at={2.2 * SLOT_NS:g}n",
        *decision_lines("outb_now", "decision", "    "),
        "    destroy all",
        "    echo \"trial dither=$&dith code=$&trial decision=$&decision\"",
        "    if decision < 0",
        "      echo \"error: no clean decision at code $&trial\"",
        "      break",
        "    end",
        "    if decision = 1",
        "      let below = trial",
        "      if above = trial + 1",
        "        let found = trial",
        "      end",
        "      let trial = trial + 1",
        "    else",
        "      let above = trial",
        "      if below = trial - 1",
        "        let found = below",
        "      end",
        "      let trial = trial - 1",
        "    end",
        "    let moves = moves + 1",
        "  end",
        "  echo \"search dither=$&dith code=$&found\"",
        "  let dith = dith + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# READING
def parse_comparator(text):
    """Offset and the three dither steps in volts from the comparator bench's printed figures."""
    values = {}
    for name in ("offset_signed_mv", "dither_lsb", "dither_quarter_lsb", "dither_three_quarter_lsb"):
        found = re.findall(rf"^\s*{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the comparator run printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"the comparator run printed {name} = {found[0]!r}")
        if not math.isfinite(values[name]):
            raise BenchError(f"the comparator run printed {name} = {found[0]}")
    steps = (values["dither_quarter_lsb"], values["dither_lsb"], values["dither_three_quarter_lsb"])
    if not 0 < steps[0] < steps[1] < steps[2] < 2:
        raise BenchError(f"dither steps of {steps} LSB are not steps the comparator makes")
    # The comparator bench states every figure in units of the nominal 1 mV LSB.
    return {"offset_v": values["offset_signed_mv"] * 1e-3, "dither_v": values["dither_lsb"] * 1e-3,
            "quarter_v": values["dither_quarter_lsb"] * 1e-3,
            "three_quarter_v": values["dither_three_quarter_lsb"] * 1e-3}


def parse_search(text):
    """Codes of the plain and dithered search on transistors, with VO1 and the loaded taps."""
    number = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
    taps = None
    trials = {0: 0, 1: 0}
    codes = {}
    for line in text.splitlines():
        line = line.strip()
        found = re.fullmatch(rf"taps vo1={number} vrefl={number} vrefh={number}", line, re.IGNORECASE)
        if found:
            taps = [float(value) for value in found.groups()]
            continue
        found = re.fullmatch(rf"trial dither=([01]) code={number} decision=([01])", line, re.IGNORECASE)
        if found:
            trials[int(found[1])] += 1
            continue
        found = re.fullmatch(rf"search dither=([01]) code={number}", line, re.IGNORECASE)
        if found:
            codes[int(found[1])] = int(round(float(found[2])))
        elif line.lower().startswith(("taps ", "trial ", "search ")):
            raise BenchError(f"unreadable search line: {line[:80]!r}")
    if taps is None or sorted(codes) != [0, 1] or min(trials.values()) < 2:
        raise BenchError(f"the transistor search printed {len(codes)} results and {trials} trials, "
                         "not two bracketed searches")
    if any(code < 0 for code in codes.values()):
        raise BenchError(f"a transistor search found no bracket within {SEARCH_MOVES} codes: {codes}")
    if not VO1_RANGE[0] <= taps[0] <= VO1_RANGE[1] or not 0 < taps[1] < taps[2]:
        raise BenchError(f"VO1 {taps[0]:.4f} V and taps {taps[1]:.4f} to {taps[2]:.4f} V: the circuit is not running")
    return {"plain": codes[0], "dithered": codes[1], "vo1": taps[0], "vrefl": taps[1], "vrefh": taps[2]}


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


def fit(vo1, conversion, centre=FIT_CENTRE, temps=FIT_TEMPS):
    """Model parameters from the fit runs and the conversion's own figures.

    vo1 maps case names to VO1 lists at temps; conversion holds the loaded taps (vrefl, vrefh)
    and the comparator's offset and dither step (offset_v, dither_v).
    """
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
        "Vrefl": conversion["vrefl"],
        "Vrefh": conversion["vrefh"],
        "ComparatorOffset": conversion["offset_v"],
        "DitherStep": conversion["dither_v"],
        "DitherQuarterStep": conversion["quarter_v"],
        "DitherThreeQuarterStep": conversion["three_quarter_v"],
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
  logic strobe = 1'b0, dither = 1'b0, dither_quarter = 1'b0, en_a = 1'b1;
  wire decision;

  gyrat_analog #(
`include "fit.svh"
  ) dut (.sel, .dac, .strobe, .dither, .dither_quarter, .en_a, .decision);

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


USAGE = "usage: model_bench.py [--gradient]"


def main(argv=None):
    """Without arguments: fit the model and compare it with the transistors (the model bench).
    With --gradient: fit it the same way, then bound the gradient over every quantisation phase
    with the noise and decision decks run at this corner (the gradient bench). The two are
    separate benches so that a planted fault of the model's rows reruns the short one."""
    args = sys.argv[1:] if argv is None else list(argv)
    if args not in ([], ["--gradient"]):
        raise BenchError(f"unknown arguments {' '.join(args)}; {USAGE}")
    gradient = args == ["--gradient"]
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # fit runs
    (folder / "fit.sp").write_text(fit_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    check_ngspice_log(run(["ngspice", "-b", "fit.sp"], folder, "fit.log"), "fit runs")
    fit_vo1 = {case_name(selected, rise): read_vo1(folder / f"fit_{case_name(selected, rise)}.txt",
                                                   FIT_TEMPS)
               for selected, rise in fit_cases()}

    # comparator and a transistor search at this corner
    (folder / "comparator.sp").write_text(comparator_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    comparator_log = run(["ngspice", "-b", "comparator.sp"], folder, "comparator.log")
    check_ngspice_log(comparator_log, "comparator run")
    conversion = parse_comparator(comparator_log)
    (folder / "search.sp").write_text(search_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                  conversion["offset_v"], conversion["dither_v"]))
    search_log = run(["ngspice", "-b", "search.sp"], folder, "search.log")
    check_ngspice_log(search_log, "search run")
    transistor_search = parse_search(search_log)
    conversion.update(vrefl=transistor_search["vrefl"], vrefh=transistor_search["vrefh"])

    params = fit(fit_vo1, conversion)
    (folder / "fit.svh").write_text(parameter_list(params))
    if gradient:
        phase_bound(env, folder, params)
        return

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

    # The model's codes check the decision's polarity and the dither's sign against its own VO1.
    for number, (vo1, plain, dithered) in points.items():
        if len(cases[number][0]) != 1:
            continue
        expected = model_codes(vo1, params)
        if abs(plain - expected[0]) > 1 or abs(dithered - expected[1]) > 1:
            raise BenchError(f"point {number}: the model's search gave {plain} and {dithered}, "
                             f"not {expected[0]} and {expected[1]} for VO1 = {vo1:.4f} V")

    for name, value in fit_figures(params).items():
        print(f"{name} = {value:.6g}")
    for name, value in compare(model, transistors, cases).items():
        print(f"{name} = {value:.4f}")
    for name, value in search_figures(transistor_search, params).items():
        print(f"{name} = {value:.6g}")


def phase_bound(env, folder, params):
    """The worst gradient over quantisation phase, from the fitted model, the noise deck and the
    decision deck at this corner."""
    # noise at the comparator input, for the averaged gradient
    noise_folder = folder / "noise"
    noise_folder.mkdir(exist_ok=True)
    (noise_folder / "noise.sp").write_text(noise_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    check_ngspice_log(run(["ngspice", "-b", "noise.sp"], noise_folder, "run.log"), "noise run")
    temp = die_temperature()
    try:
        noise_figures = dict(noise(noise_folder, temp))
    except FigureError as error:
        raise BenchError(f"noise run: {error}") from error
    if "noise_gradient_32_c" not in noise_figures:
        raise BenchError("the noise run gave no figure at 32 searches")

    # error at the decision, DAC, VO1's kick and the comparator together
    decision_folder = folder / "decision"
    decision_folder.mkdir(exist_ok=True)
    (decision_folder / "decision.sp").write_text(decision_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    check_ngspice_log(run(["ngspice", "-b", "decision.sp"], decision_folder, "run.log"), "decision run")
    try:
        settle_lsb = dict(decision(decision_folder))["settle_error_lsb"]
    except (FigureError, KeyError) as error:
        raise BenchError(f"decision run: {error}") from error

    for name, value in phase_figures(params, temp, noise_figures["noise_gradient_32_c"], settle_lsb).items():
        print(f"{name} = {value:.4f}")


def model_codes(vo1, params):
    """The plain and dithered codes that the model's DAC and comparator give for a VO1."""
    taps = (params["Vrefl"], params["Vrefh"])
    return (search_code(vo1, *taps, params["ComparatorOffset"] + params["DitherStep"] / 2),
            search_code(vo1, *taps, params["ComparatorOffset"] - params["DitherStep"] / 2))


def search_figures(transistor_search, params):
    """The transistor search against the model's equations at the same VO1."""
    expected = model_codes(transistor_search["vo1"], params)
    difference = max(abs(transistor_search["plain"] - expected[0]),
                     abs(transistor_search["dithered"] - expected[1]))
    return {
        "search_vo1_v": transistor_search["vo1"],
        "search_plain_code": transistor_search["plain"],
        "search_dithered_code": transistor_search["dithered"],
        "model_plain_code": expected[0],
        "model_dithered_code": expected[1],
        "search_code_difference": difference,
        "comparator_offset_mv": params["ComparatorOffset"] * 1e3,
        "dither_step_mv": params["DitherStep"] * 1e3,
        "vrefl_loaded_v": params["Vrefl"],
        "vrefh_loaded_v": params["Vrefh"],
    }


def die_temperature():
    text = os.environ.get("SIGNOFF_TDIE", "")
    try:
        temp = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TDIE is {text!r}, not a die temperature")
    if not -40.0 <= temp <= 125.0:
        raise BenchError(f"die temperature {temp} C is outside -40 to 125 C")
    return temp


def phase_figures(params, temp, noise_32_c, settle_lsb):
    """Worst error of a 10 C gradient over quantisation phase, at 2 and at 32 searches (C)."""
    thresholds = level_thresholds(params["ComparatorOffset"], params["DitherStep"],
                                  params["DitherQuarterStep"], params["DitherThreeQuarterStep"])
    offsets = (params["offsets"][0], params["offsets"][1])
    taps = (params["Vrefl"], params["Vrefh"])
    slope = derived_slope(temp)
    if not (math.isfinite(noise_32_c) and noise_32_c > 0):
        raise BenchError(f"noise at 32 searches of {noise_32_c} C is not a figure")
    if not (math.isfinite(settle_lsb) and settle_lsb >= 0):
        raise BenchError(f"error at the decision of {settle_lsb} LSB is not a figure")
    try:
        plain = gradient_bound(params, offsets, thresholds, *taps, temp, slope, PLAIN_SEARCHES, settle_lsb)
        averaged = gradient_bound(params, offsets, thresholds, *taps, temp, slope, AVERAGED_SEARCHES, settle_lsb)
        grid = worst_error(gradient_errors(params, offsets, thresholds, *taps, temp, slope, PLAIN_SEARCHES,
                                           settle_lsb, steps=8))
        parts = {searches: conversion_error_range(*taps, thresholds, searches)
                 for searches in (PLAIN_SEARCHES, AVERAGED_SEARCHES)}
    except SweepError as error:
        raise BenchError(str(error)) from error
    lsb = (taps[1] - taps[0]) / 512
    quantised = {searches: 2 * (high - low) * 1e3 / slope for searches, (low, high) in parts.items()}
    settling = 4 * settle_lsb * lsb * 1e3 / slope
    return {
        "gradient_worst_plain_c": plain,
        "gradient_grid_plain_c": grid,
        "gradient_worst_averaged_quantised_c": averaged,
        "gradient_noise_32_c": noise_32_c,
        "gradient_worst_averaged_c": averaged + noise_32_c,
        "gradient_quantisation_plain_c": quantised[PLAIN_SEARCHES],
        "gradient_quantisation_averaged_c": quantised[AVERAGED_SEARCHES],
        "gradient_settling_c": settling,
        "gradient_slope_part_c": plain - quantised[PLAIN_SEARCHES] - settling,
        "decision_settle_lsb": settle_lsb,
        "dither_quarter_mv": params["DitherQuarterStep"] * 1e3,
        "dither_three_quarter_mv": params["DitherThreeQuarterStep"] * 1e3,
    }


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
