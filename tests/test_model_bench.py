import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_bench as bench  # noqa: E402

THERMAL_PER_K = 1.380649e-23 / 1.602176634e-19

# A known circuit: VO1 falls by Sdie, bows upward, and a site heated by r drops by r*S(T).
KNOWN = {
    "level": 0.505,
    "die_slope": 0.9e-3,
    "bow": 4e-8,
    "site_slope": 1.15e-3,
    "slope_drift": 2e-6,
    "slope_factor": 1.45,
    "offset_c": 2.5e-3,
}


# A known conversion: loaded taps, and the comparator's offset and dither step in volts.
CONVERSION = {"vrefl": 0.2555, "vrefh": 0.7645, "offset_v": 0.07e-3, "dither_v": 0.45e-3,
              "quarter_v": 0.22e-3, "three_quarter_v": 0.74e-3}


def known_die(temp):
    x = temp - bench.FIT_CENTRE
    return KNOWN["level"] - KNOWN["die_slope"] * x + KNOWN["bow"] * x * x


def known_slope(temp):
    return KNOWN["site_slope"] + KNOWN["slope_drift"] * (temp - bench.FIT_CENTRE)


def known_fit_runs():
    """VO1 of every fit case; a linear S makes the central difference exact."""
    runs = {}
    for selected, rise in bench.fit_cases():
        values = []
        for temp in bench.FIT_TEMPS:
            if len(selected) == 4:
                thermal = KNOWN["slope_factor"] * THERMAL_PER_K * (temp + 273.15)
                value = known_die(temp) - thermal * math.log(4)
            else:
                value = known_die(temp) - rise * known_slope(temp)
                if selected == ("c",):
                    value += KNOWN["offset_c"]
            values.append(value)
        runs[bench.case_name(selected, rise)] = values
    return runs


def write_table(path, rows):
    path.write_text("".join(f" {temp:.10e}  {value:.10e} \n" for temp, value in rows))


# QUADRATIC
def test_quadratic_recovers_known_coefficients():
    temps = (-20.0, 40.0, 100.0)
    values = [1.5 - 0.2 * (t - 40) + 0.003 * (t - 40) ** 2 for t in temps]
    a0, a1, a2 = bench.quadratic(temps, values, 40.0)
    assert (a0, a1, a2) == pytest.approx((1.5, -0.2, 0.003), rel=1e-9)


def test_quadratic_needs_three_distinct_points():
    with pytest.raises(bench.BenchError):
        bench.quadratic((0.0, 0.0, 10.0), (1.0, 2.0, 3.0), 0.0)
    with pytest.raises(bench.BenchError):
        bench.quadratic((0.0, 10.0), (1.0, 2.0), 0.0)


# FIT
def test_fit_recovers_a_known_circuit():
    params = bench.fit(known_fit_runs(), CONVERSION)
    assert params["Vo1AtCentre"] == pytest.approx(KNOWN["level"], abs=1e-9)
    # VO1 falls with temperature, so Sdie and S are positive
    assert params["DieSlope"] == pytest.approx(KNOWN["die_slope"], rel=1e-6)
    assert params["DieBow"] == pytest.approx(KNOWN["bow"], rel=1e-6)
    assert params["SiteSlope"] == pytest.approx(KNOWN["site_slope"], rel=1e-6)
    assert params["SiteSlopeDrift"] == pytest.approx(KNOWN["slope_drift"], rel=1e-6)
    assert params["SiteSlopeBow"] == pytest.approx(0.0, abs=1e-12)
    assert params["SlopeFactor"] == pytest.approx(KNOWN["slope_factor"], rel=1e-6)
    assert params["SlopeFactorDrift"] == pytest.approx(0.0, abs=1e-9)
    assert params["offsets"] == pytest.approx([0.0, 0.0, KNOWN["offset_c"], 0.0], abs=1e-12)
    assert params["Vrefl"] == CONVERSION["vrefl"] and params["Vrefh"] == CONVERSION["vrefh"]
    assert params["ComparatorOffset"] == CONVERSION["offset_v"]
    assert params["DitherStep"] == CONVERSION["dither_v"]


def test_fit_rejects_a_site_slope_of_the_wrong_sign():
    runs = known_fit_runs()
    hot = bench.case_name(("a",), bench.SLOPE_STEP)
    cold = bench.case_name(("a",), -bench.SLOPE_STEP)
    runs[hot], runs[cold] = runs[cold], runs[hot]
    with pytest.raises(bench.BenchError):
        bench.fit(runs, CONVERSION)


def test_fit_rejects_four_sites_above_one():
    runs = known_fit_runs()
    runs[bench.case_name(tuple(bench.SITES), 0.0)] = runs[bench.case_name(("a",), 0.0)]
    with pytest.raises(bench.BenchError):
        bench.fit(runs, CONVERSION)


def test_fit_fails_on_a_missing_case():
    runs = known_fit_runs()
    del runs[bench.case_name(("a",), bench.SLOPE_STEP)]
    with pytest.raises(KeyError):
        bench.fit(runs, CONVERSION)


# READING
def test_read_vo1_in_order(tmp_path):
    path = tmp_path / "fit.txt"
    write_table(path, [(-20, 0.55), (40, 0.50), (100, 0.45)])
    assert bench.read_vo1(path, (-20.0, 40.0, 100.0)) == pytest.approx([0.55, 0.50, 0.45])


@pytest.mark.parametrize("rows, why", [
    ([(-20, 0.55), (40, 0.50)], "short"),
    ([(-20, 0.55), (40, 0.50), (120, 0.45)], "wrong temperature"),
    ([(-20, 0.55), (40, 0.02), (100, 0.45)], "core not running"),
    ([(-20, 0.55), (40, float("nan")), (100, 0.45)], "not finite"),
])
def test_read_vo1_rejects_bad_tables(tmp_path, rows, why):
    path = tmp_path / "fit.txt"
    write_table(path, rows)
    with pytest.raises(bench.BenchError):
        bench.read_vo1(path, (-20.0, 40.0, 100.0))


def test_read_vo1_rejects_garbled_and_missing_files(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text(" -2.0e+01  5.5e-01\n 4.0e+01  Error\n 1.0e+02 4.5e-01\n")
    with pytest.raises(bench.BenchError):
        bench.read_vo1(path, (-20.0, 40.0, 100.0))
    path.write_text(" -2.0e+01  5.5e-01 1.0\n")
    with pytest.raises(bench.BenchError):
        bench.read_vo1(path, (-20.0,))
    with pytest.raises(bench.BenchError):
        bench.read_vo1(tmp_path / "absent.txt", (-20.0,))


def test_ngspice_log_errors_fail():
    bench.check_ngspice_log("Note: Dynamic gmin stepping completed\n", "fit")
    with pytest.raises(bench.BenchError):
        bench.check_ngspice_log("Error: The operating point could not be simulated\n", "fit")
    with pytest.raises(bench.BenchError):
        bench.check_ngspice_log("    Simulation interrupted due to error!\n", "fit")


# MODEL OUTPUT
def model_text(count, skip=None, value="0.500000000"):
    lines = [f"point {n} vo1 {value} codes 246 247" for n in range(count) if n != skip]
    return "\n".join(lines + ["model check done", ""])


def test_parse_model_reads_every_point():
    points = bench.parse_model(model_text(3), 3)
    assert points[2] == (0.5, 246, 247)


def test_parse_model_fails_on_missing_point_unfinished_run_or_bad_value():
    with pytest.raises(bench.BenchError):
        bench.parse_model(model_text(3, skip=1), 3)
    with pytest.raises(bench.BenchError):
        bench.parse_model(model_text(3).replace("model check done", ""), 3)
    with pytest.raises(bench.BenchError):
        bench.parse_model(model_text(3, value="nan"), 3)


def test_search_code_known_answer():
    # 0.5005 V is 246.5 LSB above 0.254 V at 1 mV a step
    assert bench.search_code(0.5005, 0.254, 0.766, 0.0) == 246
    assert bench.search_code(0.5005, 0.254, 0.766, -0.6e-3) == 247
    assert bench.search_code(0.1, 0.254, 0.766, 0.0) == 0
    assert bench.search_code(0.9, 0.254, 0.766, 0.0) == 511


# COMPARISON
def test_worst_in_both_orders():
    assert bench.worst({"a": -3.0, "b": 1.0}) == ("a", 3.0)
    assert bench.worst({"a": 1.0, "b": -3.0}) == ("b", 3.0)
    with pytest.raises(bench.BenchError):
        bench.worst({})


@pytest.mark.parametrize("temp, error_mv", [(-40.0, 1.7), (125.0, -2.3), (27.0, 0.9)])
def test_compare_picks_the_worst_temperature(temp, error_mv):
    cases = bench.check_cases()
    transistors = {n: 0.5 for n in range(len(cases))}
    model = dict(transistors)
    # one single-site point at the chosen temperature carries the error, another a smaller one
    target = next(n for n, (sel, rise, t) in enumerate(cases) if t == temp and sel == ("b",))
    other = next(n for n, (sel, rise, t) in enumerate(cases) if t != temp and sel == ("a",))
    model[target] += error_mv * 1e-3
    model[other] += 0.1e-3
    figures = bench.compare(model, transistors, cases)
    assert figures["vo1_error_mv"] == pytest.approx(abs(error_mv), abs=1e-9)
    assert figures[f"vo1_error_{bench.temperature_label(temp)}_mv"] == pytest.approx(abs(error_mv))
    assert figures["heated_site_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_compare_counts_the_heated_site_and_leaves_four_sites_apart():
    cases = bench.check_cases()
    transistors = {n: 0.5 for n in range(len(cases))}
    model = dict(transistors)
    heated = next(n for n, (sel, rise, t) in enumerate(cases) if rise != 0 and t == 85.0)
    together = next(n for n, (sel, rise, t) in enumerate(cases) if len(sel) == 4)
    model[heated] -= 1.2e-3
    model[together] += 5e-3
    figures = bench.compare(model, transistors, cases)
    assert figures["vo1_error_mv"] == pytest.approx(1.2)
    assert figures["vo1_error_85_mv"] == pytest.approx(1.2)
    assert figures["heated_site_error_mv"] == pytest.approx(1.2)
    assert figures["all_sites_error_mv"] == pytest.approx(5.0)


def test_hot_die_cools_site_a():
    assert bench.check_rise(85.0) == bench.CHECK_RISE
    assert bench.check_rise(125.0) == -bench.CHECK_RISE


# DECKS
def test_bench_decks_carry_the_corner_files(tmp_path):
    for deck in (bench.comparator_deck("/h.spice", "/n.spice"), bench.noise_deck("/h.spice", "/n.spice"),
                 bench.decision_deck("/h.spice", "/n.spice")):
        lines = deck.splitlines()
        assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
        assert ".include circuits/" not in deck
    with pytest.raises(bench.BenchError):
        bench.bench_deck(tmp_path / "missing.sp", "title", "/h.spice", "/n.spice")


def test_decks_use_the_signoff_files_and_one_thread():
    for deck in (bench.fit_deck("/h.spice", "/n.spice"), bench.check_deck("/h.spice", "/n.spice")):
        assert ".include /h.spice" in deck and ".include /n.spice" in deck
        assert "set num_threads=1" in deck
        assert "gyrat_site" not in deck.split(".control")[0].replace("gyrat_lines", "")
    check = bench.check_deck("/h.spice", "/n.spice")
    for temp in bench.FIT_TEMPS:
        assert f"dc temp {temp:g} " not in check


# MODEL IN ICARUS
def test_model_matches_its_equations_in_icarus(tmp_path):
    params = bench.fit(known_fit_runs(), CONVERSION)
    (tmp_path / "fit.svh").write_text(bench.parameter_list(params))
    (tmp_path / "model_check.sv").write_text(bench.testbench(params))
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "model_check",
                    "-o", str(tmp_path / "check.vvp"), str(bench.MODEL_SOURCE),
                    str(tmp_path / "model_check.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(tmp_path / "check.vvp")], check=True,
                          capture_output=True, text=True).stdout
    cases = bench.check_cases()
    points = bench.parse_model(text, len(cases))
    for number, (selected, rise, temp) in enumerate(cases):
        vo1, plain, dithered = points[number]
        if len(selected) == 4:
            thermal = KNOWN["slope_factor"] * THERMAL_PER_K * (temp + 273.15)
            site_values = [known_die(temp) + (KNOWN["offset_c"] if site == "c" else 0.0)
                           for site in bench.SITES]
            expected = -thermal * math.log(sum(math.exp(-v / thermal) for v in site_values))
        else:
            expected = known_die(temp) - rise * known_slope(temp + rise / 2)
            if selected == ("c",):
                expected += KNOWN["offset_c"]
            # decision is high when VO1 is above VDAC, and dither moves the code up
            taps = (CONVERSION["vrefl"], CONVERSION["vrefh"])
            threshold = CONVERSION["offset_v"] + CONVERSION["dither_v"] / 2
            assert plain == bench.search_code(vo1, *taps, threshold)
            assert dithered == bench.search_code(vo1, *taps, threshold - CONVERSION["dither_v"])
        assert vo1 == pytest.approx(expected, abs=1e-7)


# COMPARATOR AND TRANSISTOR SEARCH
COMPARATOR_LOG = """comparator tt
offset_mv = 0.068
offset_signed_mv = -0.068
dither_lsb = 0.469
dither_quarter_lsb = 0.231
dither_three_quarter_lsb = 0.702
"""


def test_parse_comparator_known_answer():
    values = bench.parse_comparator(COMPARATOR_LOG)
    assert values["offset_v"] == pytest.approx(-0.068e-3)
    assert values["dither_v"] == pytest.approx(0.469e-3)
    assert values["quarter_v"] == pytest.approx(0.231e-3)
    assert values["three_quarter_v"] == pytest.approx(0.702e-3)


@pytest.mark.parametrize("text", [
    "offset_signed_mv = 0.1\n",
    COMPARATOR_LOG.replace("dither_lsb = 0.469", "dither_lsb = nan"),
    COMPARATOR_LOG.replace("dither_lsb = 0.469", "dither_lsb = x"),
    COMPARATOR_LOG.replace("dither_lsb = 0.469", "dither_lsb = -0.469"),
    COMPARATOR_LOG + "dither_lsb = 0.5\n",
    COMPARATOR_LOG.replace("dither_quarter_lsb = 0.231\n", ""),
    # levels out of order: the quarter and three-quarter steps swapped
    COMPARATOR_LOG.replace("0.231", "0.999").replace("0.702", "0.231"),
])
def test_parse_comparator_fails_on_missing_garbled_or_repeated_figures(text):
    with pytest.raises(bench.BenchError):
        bench.parse_comparator(text)


def search_log(plain, dithered, vo1=0.51, walk=((0, 1), (1, 0))):
    lines = [f"taps vo1={vo1} vrefl=0.2556 vrefh=0.7644"]
    for dither, code in ((0, plain), (1, dithered)):
        for offset, decision in walk:
            lines.append(f"trial dither={dither} code={code + offset} decision={decision}")
        lines.append(f"search dither={dither} code={code}")
    return "\n".join(lines) + "\n"


def test_parse_search_known_answer():
    found = bench.parse_search(search_log(255, 256))
    assert (found["plain"], found["dithered"]) == (255, 256)
    assert found["vo1"] == pytest.approx(0.51)
    assert (found["vrefl"], found["vrefh"]) == (pytest.approx(0.2556), pytest.approx(0.7644))


def test_parse_search_fails_on_a_short_garbled_unbracketed_or_dead_run():
    with pytest.raises(bench.BenchError):
        bench.parse_search("\n".join(search_log(255, 256).splitlines()[:-1]))
    with pytest.raises(bench.BenchError):
        bench.parse_search(search_log(255, 256).replace("decision=1", "decision=?"))
    with pytest.raises(bench.BenchError):
        bench.parse_search(search_log(255, 256, walk=((0, 1),)))
    with pytest.raises(bench.BenchError):
        bench.parse_search(search_log(255, -1))
    with pytest.raises(bench.BenchError):
        bench.parse_search(search_log(0, 0, vo1=0.0))


def test_search_deck_walks_from_the_model_code():
    deck = bench.search_deck("/h.spice", "/n.spice", 0.07e-3, 0.45e-3)
    assert ".include /h.spice" in deck and ".include /n.spice" in deck and "set num_threads=1" in deck
    assert "let offset = 7.000000e-05" in deck and "let step = 4.500000e-04" in deck
    assert "while found < 0 & moves < 6" in deck


def test_search_figures_count_the_worse_search_in_either_order():
    params = {"Vrefl": 0.254, "Vrefh": 0.766, "ComparatorOffset": 0.0, "DitherStep": 0.5e-3}
    # 0.5105 V is code 256.5: 256 plain (threshold +0.25 mV) and 256 dithered (-0.25 mV)
    assert bench.model_codes(0.5105, params) == (256, 256)
    near = {"plain": 256, "dithered": 256, "vo1": 0.5105, "vrefl": 0.254, "vrefh": 0.766}
    assert bench.search_figures(near, params)["search_code_difference"] == 0
    for plain, dithered in ((256, 259), (259, 256)):
        found = dict(near, plain=plain, dithered=dithered)
        assert bench.search_figures(found, params)["search_code_difference"] == 3


# WORST GRADIENT OVER PHASE
def test_phase_figures_add_the_noise_to_the_averaged_bound():
    params = bench.fit(known_fit_runs(), CONVERSION)
    figures = bench.phase_figures(params, 27.0, 0.15, 0.1)
    assert figures["gradient_worst_averaged_c"] == pytest.approx(figures["gradient_worst_averaged_quantised_c"] + 0.15)
    # 0.1 LSB on each of four conversions
    assert figures["gradient_settling_c"] == pytest.approx(0.4 * (CONVERSION["vrefh"] - CONVERSION["vrefl"]) / 512e-3
                                                           / 1.163, rel=1e-3)
    assert figures["gradient_worst_plain_c"] == pytest.approx(figures["gradient_quantisation_plain_c"]
                                                              + figures["gradient_settling_c"]
                                                              + figures["gradient_slope_part_c"])
    # 1 LSB of rounding and 0.4 LSB of settling over four conversions, plus the slope error
    assert 1.1 < figures["gradient_worst_averaged_quantised_c"] < 1.6
    assert figures["gradient_grid_plain_c"] <= figures["gradient_worst_plain_c"]
    assert figures["gradient_worst_plain_c"] >= figures["gradient_worst_averaged_quantised_c"]


def test_phase_figures_need_a_noise_figure_and_a_die_temperature(monkeypatch):
    params = bench.fit(known_fit_runs(), CONVERSION)
    with pytest.raises(bench.BenchError):
        bench.phase_figures(params, 27.0, math.nan, 0.1)
    with pytest.raises(bench.BenchError):
        bench.phase_figures(params, 27.0, 0.15, math.nan)
    still = bench.phase_figures(params, 27.0, 0.15, 0.0)["gradient_worst_plain_c"]
    moved = bench.phase_figures(params, 27.0, 0.15, 0.3)["gradient_worst_plain_c"]
    assert moved - still == pytest.approx(1.2 * (CONVERSION["vrefh"] - CONVERSION["vrefl"]) / 512e-3 / 1.163, rel=0.01)
    monkeypatch.setenv("SIGNOFF_TDIE", "warm")
    with pytest.raises(bench.BenchError):
        bench.die_temperature()
    monkeypatch.setenv("SIGNOFF_TDIE", "27")
    assert bench.die_temperature() == 27.0


def test_main_refuses_unknown_arguments_before_any_run(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="unknown arguments"):
        bench.main(["--gradients"])
    with pytest.raises(bench.BenchError, match="unknown arguments"):
        bench.main(["--gradient", "tt"])
    for args in ([], ["--gradient"]):
        with pytest.raises(bench.BenchError, match="not set"):
            bench.main(args)
