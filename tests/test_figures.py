import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import figures  # noqa: E402


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


def sweep(bow_mv=0.0, slope_mv=-0.8, offset_v=0.63):
    # VO1 in volts over -40..125 C with a parabolic bow of known depth
    rows = []
    for temp in range(-40, 130, 5):
        x = (temp - 42.5) / 82.5
        rows.append((temp, offset_v + (slope_mv * (temp - 27) + bow_mv * (x * x)) * 1e-3))
    return rows


# DERIVED SLOPE
def test_derived_slope_hits_its_points():
    for temp, slope in figures.DERIVED_SITE_SLOPE:
        assert figures.derived_slope(temp) == pytest.approx(slope, abs=1e-9)


def test_derived_slope_rejects_out_of_range():
    with pytest.raises(figures.FigureError):
        figures.derived_slope(150)


# LINE DEVIATION
def test_line_residuals_of_a_parabola():
    xs = [i / 100 for i in range(-100, 101)]
    ys = [3 * x + x * x for x in xs]
    residuals, slope = figures.line_residuals(xs, ys)
    # best line to x^2 on [-1, 1] is 1/3 (mean), largest distance 2/3 at the ends
    assert residuals[0] == pytest.approx(2 / 3, abs=6e-3)
    assert residuals[100] == pytest.approx(-1 / 3, abs=6e-3)
    assert max(abs(r) for r in residuals) == pytest.approx(2 / 3, abs=6e-3)
    assert slope == pytest.approx(3, abs=1e-6)


def test_line_residuals_keep_sign_of_slope():
    xs = [0, 1, 2, 3]
    assert figures.line_residuals(xs, [-2 * x for x in xs])[1] == pytest.approx(-2)


# SETTLE AND CROSSING
def test_settle_time_of_a_step():
    times = [i * 1e-7 for i in range(400)]
    values = [0.0 if t < 5e-6 else 10.0 for t in times]
    assert figures.settle_time(times, values, 1e-6, 1.0) == pytest.approx(4e-6, abs=2e-7)


def test_settle_time_is_none_when_still_moving():
    times = [i * 1e-7 for i in range(100)]
    assert figures.settle_time(times, [t * 1e9 for t in times], 0.0, 1.0) is None


def test_settle_time_fails_when_the_run_ends_before_the_start():
    times = [i * 1e-7 for i in range(100)]
    with pytest.raises(figures.FigureError):
        figures.settle_time(times, [0.0] * 100, 2e-5, 1.0)


def test_crossing_time_interpolates():
    assert figures.crossing_time([0, 1, 2], [0, 2, 4], 3) == pytest.approx(1.5)
    with pytest.raises(figures.FigureError):
        figures.crossing_time([0, 1, 2], [0, 1, 2], 3)


def test_crossing_time_of_a_supply_ending_at_the_level():
    times = [i * 1e-7 for i in range(21)]
    ramp = [min(2.97 * 0.9999999, 2.97 * t / 1e-6) for t in times]
    assert figures.crossing_time(times, ramp, 2.97) == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(figures.FigureError):
        figures.crossing_time(times, [min(2.96, v) for v in ramp], 2.97)


# LINEARITY
def linearity_folder(tmp_path, bows):
    for site, bow in zip("abcd", bows):
        write(tmp_path / f"linearity_{site}.txt", sweep(bow_mv=bow))
    write(tmp_path / "site_step.txt", [(2, 0.6330, 1800.0)])
    return tmp_path


def test_linearity_worst_site_in_either_order(tmp_path):
    first = dict(figures.linearity(linearity_folder(tmp_path, [4.0, 1.0, 1.0, 1.0]), 27.0))
    second = dict(figures.linearity(linearity_folder(tmp_path, [1.0, 1.0, 1.0, 4.0]), 27.0))
    # a bow of depth 4 mV leaves 4*2/3 mV at the ends of the best line, worst at -40 C where S is lowest
    expected = 4.0 * 2 / 3 / figures.derived_slope(-40.0)
    assert first["nonlinearity_c"] == pytest.approx(expected, rel=0.05)
    assert second["nonlinearity_c"] == pytest.approx(expected, rel=0.05)


def bent(temp_end, bend_mv, offset_v=0.63):
    # a straight sweep with one end point moved so that its distance from the best line is bend_mv
    rows = sweep(offset_v=offset_v)
    temps = [row[0] for row in rows]
    mean = sum(temps) / len(temps)
    leverage = 1 / len(temps) + (temp_end - mean) ** 2 / sum((t - mean) ** 2 for t in temps)
    return [(t, v + (bend_mv / (1 - leverage) * 1e-3 if t == temp_end else 0)) for t, v in rows]


def test_linearity_divides_by_s_at_the_bend(tmp_path):
    # 1.734 mV at -40 C reads 1.66 C with S(-40 C), 1.49 C with S(27 C); 2 mV at 125 C reads 1.54 C
    # with S(125 C) but 1.72 C with S(27 C), so only S(T) makes the cold bend the worst
    linearity_folder(tmp_path, [0, 0, 0, 0])
    for cold, hot in (("b", "c"), ("c", "b")):
        write(tmp_path / f"linearity_{cold}.txt", bent(-40, 1.734))
        write(tmp_path / f"linearity_{hot}.txt", bent(125, 2.0))
        result = dict(figures.linearity(tmp_path, 27.0))
        assert result["nonlinearity_c"] == pytest.approx(1.734 / figures.derived_slope(-40.0), rel=2e-3)
        assert result["nonlinearity_c"] == pytest.approx(1.66, abs=0.01)
    write(tmp_path / "linearity_b.txt", sweep())
    write(tmp_path / "linearity_c.txt", bent(125, 2.0))
    result = dict(figures.linearity(tmp_path, 27.0))
    assert result["nonlinearity_c"] == pytest.approx(2.0 / figures.derived_slope(125.0), rel=2e-3)


def test_linearity_site_slope_sign(tmp_path):
    result = dict(figures.linearity(linearity_folder(tmp_path, [0, 0, 0, 0]), 27.0))
    assert result["site_slope_mv_c"] == pytest.approx(0.9, abs=1e-6)
    derived = figures.derived_slope(27.0)
    assert result["slope_error_pct"] == pytest.approx(100 * (0.9 - derived) / derived, abs=1e-3)
    assert result["slope_error_abs_pct"] == pytest.approx(abs(result["slope_error_pct"]), abs=1e-9)


def test_linearity_window_margins(tmp_path):
    result = dict(figures.linearity(linearity_folder(tmp_path, [0, 0, 0, 0]), 27.0))
    # sweep(): 0.63 V at 27 C falling 0.8 mV/C, so 0.6836 V at -40 C and 0.5516 V at 125 C
    # margins against the loaded taps, 257.7 and 762.3 mV
    assert result["window_floor_margin_mv"] == pytest.approx(551.6 - 257.7, abs=0.01)
    assert result["window_ceiling_margin_mv"] == pytest.approx(762.3 - 683.6, abs=0.01)


def test_linearity_flat_vo1_fails(tmp_path):
    # a core that never started: VO1 flat (at 0 V, or held anywhere) and no site step
    for site in "abcd":
        write(tmp_path / f"linearity_{site}.txt", [(t, 0.0) for t, _ in sweep()])
    write(tmp_path / "site_step.txt", [(2, 0.0, 0.0)])
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)
    for site in "abcd":
        write(tmp_path / f"linearity_{site}.txt", [(t, 0.6) for t, _ in sweep()])
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)


def test_linearity_fails_outside_the_window(tmp_path):
    linearity_folder(tmp_path, [0, 0, 0, 0])
    write(tmp_path / "linearity_d.txt", sweep(offset_v=figures.WINDOW_V[1] - 0.02))
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)
    write(tmp_path / "linearity_d.txt", sweep(offset_v=figures.WINDOW_V[0] + 0.02))
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)


def test_linearity_site_step_of_wrong_sign_fails(tmp_path):
    linearity_folder(tmp_path, [0, 0, 0, 0])
    write(tmp_path / "site_step.txt", [(2, 0.6312, -1800.0)])
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)


def test_linearity_needs_the_whole_range(tmp_path):
    linearity_folder(tmp_path, [0, 0, 0, 0])
    write(tmp_path / "linearity_c.txt", [row for row in sweep() if row[0] <= 100])
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)


def test_linearity_missing_site_fails(tmp_path):
    linearity_folder(tmp_path, [0, 0, 0, 0])
    (tmp_path / "linearity_b.txt").unlink()
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)

def test_offset_drift_of_a_tilted_site_in_either_order(tmp_path):
    # site b (or d) gains 1.65 mV against a over -40..125 C: the worst case stores the offset at
    # 125 C and uses it at -40 C, where S is lowest
    def tilted(site_rows):
        return [(t, v + (t + 40) / 165 * 1.65e-3) for t, v in site_rows]
    expected = 1.65 / figures.derived_slope(-40.0)
    for tilted_site in ("b", "d"):
        for site in "abcd":
            rows = sweep()
            write(tmp_path / f"linearity_{site}.txt", tilted(rows) if site == tilted_site else rows)
        write(tmp_path / "site_step.txt", [(2, 0.63, 1800.0)])
        result = dict(figures.linearity(tmp_path, 27.0))
        assert result["offset_drift_c"] == pytest.approx(expected, rel=0.02)


def test_offset_drift_ignores_a_constant_offset(tmp_path):
    for site in "abcd":
        write(tmp_path / f"linearity_{site}.txt", sweep(offset_v=0.63 + (0.008 if site == "c" else 0)))
    write(tmp_path / "site_step.txt", [(2, 0.63, 1800.0)])
    assert dict(figures.linearity(tmp_path, 27.0))["offset_drift_c"] == pytest.approx(0, abs=1e-6)


def test_offset_drift_needs_matching_sweeps(tmp_path):
    linearity_folder(tmp_path, [0, 0, 0, 0])
    write(tmp_path / "linearity_d.txt", [row for row in sweep() if row[0] != 50])
    with pytest.raises(figures.FigureError):
        figures.linearity(tmp_path, 27.0)



# SUPPLY
def test_supply_shift_in_degrees(tmp_path):
    write(tmp_path / "supply.txt", [(2.95 + i * 0.01, 0.63 + 0.002 * i / 70) for i in range(71)])
    result = dict(figures.supply(tmp_path, 27.0))
    inside = 0.002 * (68 - 2) / 70 * 1e3
    assert result["supply_shift_mv"] == pytest.approx(inside, rel=1e-3)
    assert result["supply_shift_c"] == pytest.approx(inside / figures.derived_slope(27.0), rel=1e-3)


def test_supply_of_a_dead_core_fails(tmp_path):
    write(tmp_path / "supply.txt", [(2.95 + i * 0.01, 0.0) for i in range(71)])
    with pytest.raises(figures.FigureError):
        figures.supply(tmp_path, 27.0)


def test_supply_garbled_fails(tmp_path):
    (tmp_path / "supply.txt").write_text("2.97 0.63\n3.0 nan\n3.3 0.63\n3.63 0.63\n")
    with pytest.raises(figures.FigureError):
        figures.supply(tmp_path, 27.0)
    (tmp_path / "supply.txt").write_text("2.97 0.63\n3.0 abc\n3.3 0.63\n")
    with pytest.raises(figures.FigureError):
        figures.supply(tmp_path, 27.0)


# STARTUP
def startup_rows(settle_at):
    rows = []
    for i in range(801):
        t = i * 5e-8
        supply = min(3.3, 3.3 * t / 1e-6)
        vo1 = 0.63 if t >= settle_at else 0.2
        rows.append((t, supply, vo1))
    return rows


def edge_rows(edge_at, settle_at, high=1.2, tail_mv=0.0, tail_end=0.0, end=225e-6):
    """An edge rising over 1 us from edge_at, and VO1 that steps into place at settle_at.

    VO1 then sits tail_mv above its final value until tail_end. Steps of 50 ns to 60 us, then 1 us.
    """
    times = [i * 5e-8 for i in range(1200)] + [60e-6 + i * 1e-6 for i in range(int(round((end - 60e-6) / 1e-6)) + 1)]
    rows = []
    for t in times:
        edge = min(high, max(0.0, high * (t - edge_at) / 1e-6))
        vo1 = 0.0
        if t >= settle_at:
            vo1 = 0.63 + (tail_mv * 1e-3 if t < tail_end else 0.0)
        rows.append((t, edge, vo1))
    return rows


def write_late_cases(folder, enable=(20e-6, 23e-6), late=(20e-6, 26e-6)):
    write(folder / "startup_enable.txt", edge_rows(*enable))
    write(folder / "startup_late_vddl.txt", edge_rows(*late))


def test_startup_settle_from_supply_crossing(tmp_path):
    write(tmp_path / "startup_fast.txt", startup_rows(10e-6))
    write(tmp_path / "startup_slow.txt", startup_rows(4e-6))
    write(tmp_path / "startup_novddl.txt", [(i * 1e-6, 0.001) for i in range(10)])
    write_late_cases(tmp_path)
    result = figures.startup(tmp_path, 2.97)
    assert [name for name, _ in result] == ["settle_us", "settle_us", "off_without_vddl_mv",
                                            "enable_settle_us", "late_vddl_settle_us",
                                            "enable_settle_error_lsb", "vddl_settle_error_lsb"]
    assert result[0][1] == pytest.approx(10 - 0.9, abs=0.06)
    assert result[1][1] == pytest.approx(4 - 0.9, abs=0.06)
    assert result[2][1] == pytest.approx(1.0)
    # timed from the end of each 1 us edge
    assert result[3][1] == pytest.approx(2.0, abs=0.06)
    assert result[4][1] == pytest.approx(5.0, abs=0.06)


def test_startup_late_cases_in_both_orders(tmp_path):
    write(tmp_path / "startup_fast.txt", startup_rows(10e-6))
    write(tmp_path / "startup_slow.txt", startup_rows(4e-6))
    write(tmp_path / "startup_novddl.txt", [(i * 1e-6, 0.001) for i in range(10)])
    write_late_cases(tmp_path, enable=(20e-6, 26e-6), late=(20e-6, 23e-6))
    result = dict(figures.startup(tmp_path, 2.97)[3:])
    assert result["enable_settle_us"] == pytest.approx(5.0, abs=0.06)
    assert result["late_vddl_settle_us"] == pytest.approx(2.0, abs=0.06)


def test_startup_late_cases_bound_a_dead_core_and_fail_on_an_edge_high_from_the_start(tmp_path):
    write(tmp_path / "startup_fast.txt", startup_rows(10e-6))
    write(tmp_path / "startup_slow.txt", startup_rows(4e-6))
    write(tmp_path / "startup_novddl.txt", [(i * 1e-6, 0.001) for i in range(10)])
    # VO1 never steps into place after the enable edge: 225 us run, edge ends at 21 us
    write_late_cases(tmp_path, enable=(20e-6, 300e-6))
    result = dict(figures.startup(tmp_path, 2.97)[3:])
    assert result["enable_settle_us"] == pytest.approx(204.0, abs=0.06)
    # VO1 at 0 V is 254 mV below the window: a flat dead core does not read as settled
    assert result["enable_settle_error_lsb"] == pytest.approx(254.0, abs=0.01)
    assert result["vddl_settle_error_lsb"] == 0.0
    assert result["late_vddl_settle_us"] == pytest.approx(5.0, abs=0.06)
    write_late_cases(tmp_path, late=(-2e-6, 3e-6))
    with pytest.raises(figures.FigureError):
        figures.startup(tmp_path, 2.97)


def test_startup_settle_error_from_the_end_of_the_wait(tmp_path):
    write(tmp_path / "startup_fast.txt", startup_rows(10e-6))
    write(tmp_path / "startup_slow.txt", startup_rows(4e-6))
    write(tmp_path / "startup_novddl.txt", [(i * 1e-6, 0.001) for i in range(10)])
    # edges end at 21 us, so the wait ends at 45 us: a tail to 46 us counts, one to 44 us does not
    write(tmp_path / "startup_enable.txt", edge_rows(20e-6, 23e-6, tail_mv=0.3, tail_end=46e-6))
    write(tmp_path / "startup_late_vddl.txt", edge_rows(20e-6, 23e-6, tail_mv=0.6, tail_end=44e-6))
    result = dict(figures.startup(tmp_path, 2.97)[3:])
    assert result["enable_settle_error_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert result["vddl_settle_error_lsb"] == 0.0
    # below the final value too, and the worst of the two in the other order
    write(tmp_path / "startup_enable.txt", edge_rows(20e-6, 23e-6, tail_mv=-0.05, tail_end=150e-6))
    write(tmp_path / "startup_late_vddl.txt", edge_rows(20e-6, 23e-6, tail_mv=0.6, tail_end=100e-6))
    result = dict(figures.startup(tmp_path, 2.97)[3:])
    assert result["enable_settle_error_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert result["vddl_settle_error_lsb"] == pytest.approx(0.6, abs=1e-6)


def test_startup_settle_error_needs_200_us_after_the_edge(tmp_path):
    write(tmp_path / "startup_fast.txt", startup_rows(10e-6))
    write(tmp_path / "startup_slow.txt", startup_rows(4e-6))
    write(tmp_path / "startup_novddl.txt", [(i * 1e-6, 0.001) for i in range(10)])
    write(tmp_path / "startup_enable.txt", edge_rows(20e-6, 23e-6))
    write(tmp_path / "startup_late_vddl.txt", edge_rows(20e-6, 23e-6, end=200e-6))
    with pytest.raises(figures.FigureError):
        figures.startup(tmp_path, 2.97)


def test_startup_of_a_dead_core_gives_the_run_as_a_lower_bound(tmp_path):
    # VO1 never leaves 0 V: it is settled from the start, but outside the DAC window
    dead = [(t, supply, 0.0) for t, supply, _ in startup_rows(0)]
    write(tmp_path / "startup_fast.txt", dead)
    write(tmp_path / "startup_slow.txt", startup_rows(4e-6))
    write(tmp_path / "startup_novddl.txt", [(i * 1e-6, 0.001) for i in range(10)])
    write_late_cases(tmp_path)
    result = figures.startup(tmp_path, 2.97)
    # the 40 us run less the supply's crossing of 2.97 V at 0.9 us: a lower bound over 20 us
    assert result[0] == ("settle_us", pytest.approx(39.1, abs=0.06))
    assert result[1][1] == pytest.approx(4.0 - 0.9, abs=0.06)


def test_startup_of_a_core_still_moving_gives_the_run_as_a_lower_bound(tmp_path):
    moving = [(t, supply, 0.3 + 1e3 * t) for t, supply, _ in startup_rows(0)]
    write(tmp_path / "startup_fast.txt", startup_rows(10e-6))
    write(tmp_path / "startup_slow.txt", moving)
    write(tmp_path / "startup_novddl.txt", [(i * 1e-6, 0.001) for i in range(10)])
    write_late_cases(tmp_path)
    result = figures.startup(tmp_path, 2.97)
    assert result[0][1] == pytest.approx(10.0 - 0.9, abs=0.06)
    assert result[1][1] == pytest.approx(39.1, abs=0.06)


def test_startup_missing_case_fails(tmp_path):
    write(tmp_path / "startup_fast.txt", startup_rows(10e-6))
    with pytest.raises(figures.FigureError):
        figures.startup(tmp_path, 2.97)


def test_main_fails_without_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TDIE", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert figures.main(["supply", "--folder", str(tmp_path)]) == 1


# DECKS AGAINST THE WINDOW
def test_every_deck_uses_the_window():
    decks = sorted((Path(__file__).resolve().parent.parent / "benches").glob("*.sp"))
    seen = 0
    for deck in decks:
        for line in deck.read_text().splitlines():
            words = line.split()
            if len(words) >= 4 and words[0].lower() in ("vrefl", "vrefh"):
                expected = figures.WINDOW_V[0] if words[0].lower() == "vrefl" else figures.WINDOW_V[1]
                assert float(words[3]) == pytest.approx(expected), f"{deck.name}: {line}"
                seen += 1
    assert seen >= 2


# SYSTEM
VREFL, VREFH = figures.WINDOW_V
LSB = (VREFH - VREFL) / 512


def conversion_lines(site, vo1, t_ns, vrefl=VREFL, lsb=LSB):
    x = (vo1 - vrefl) / lsb
    plain, dithered = math.floor(x), math.floor(x + 0.5)
    return [f"seq: search t_ns={t_ns - 5000:.1f} site={site} dither=0 code={plain}",
            f"seq: search t_ns={t_ns:.1f} site={site} dither=1 code={dithered}"], plain + dithered


def system_folder(tmp_path, vo1_first, vo1_second, gradient_shift=0, offset_shift=0, vrefl=VREFL,
                  span=VREFH - VREFL):
    # vo1_*: site -> VO1 in volts, held for the whole run
    vrefh = vrefl + span

    def conversion_lines(site, vo1, t_ns):
        return globals()["conversion_lines"](site, vo1, t_ns, vrefl, span / 512)

    lines, waves, codes = ["system: run 1"], [], {}
    t_ns, times = 30000.0, []
    for site in "ABCD":
        more, codes[site] = conversion_lines(site, vo1_first[site], t_ns)
        lines += more
        times.append((t_ns, vo1_first[site]))
        t_ns += 18000
    offsets = {site: codes[site] - codes["A"] for site in "BCD"}
    offsets["A"] = 0
    read = {}
    for site in "BA":
        more, read[site] = conversion_lines(site, vo1_first[site], t_ns)
        lines += more
        times.append((t_ns, vo1_first[site]))
        t_ns += 18000
    gradient = (read["A"] - offsets["A"]) - (read["B"] - offsets["B"])
    lines.append(f"seq: reading t_ns={t_ns:.1f} p=B q=A gradient={gradient} reading={read['B'] - offsets['B']} overrange=0")
    # the firmware writes back in the second run what it read in the first
    read_out = [f"seq: offset site={site} value={offsets[site] + (offset_shift if site == 'C' else 0)}" for site in "BCD"]
    lines += read_out
    waves.append(times)
    lines.append("system: run 2")
    lines += read_out
    t_ns, times, read2 = 30000.0, [], {}
    for site in "BA":
        more, read2[site] = conversion_lines(site, vo1_second[site], t_ns)
        lines += more
        times.append((t_ns, vo1_second[site]))
        t_ns += 18000
    gradient2 = (read2["A"] - offsets["A"]) - (read2["B"] - offsets["B"]) + gradient_shift
    lines.append(f"seq: reading t_ns={t_ns:.1f} p=B q=A gradient={gradient2} reading={read2['B'] - offsets['B']} overrange=0")
    waves.append(times)
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    for run, held in enumerate(waves, 1):
        rows = []
        for (t_end, vo1), start in zip(held, [0.0] + [t for t, _ in held[:-1]]):
            rows.append((start * 1e-9 + 1e-9, vo1, vrefl, vrefh))
            rows.append((t_end * 1e-9 + 1e-9, vo1, vrefl, vrefh))
        (tmp_path / f"system_run{run}.txt").write_text("".join(" ".join(f"{v:.9g}" for v in r) + "\n" for r in rows))
    return tmp_path


ISOTHERMAL = {"A": 0.6320, "B": 0.6402, "C": 0.6281, "D": 0.6355}


def test_system_heated_site_reads_ten_degrees(tmp_path):
    slope = figures.derived_slope(27.0) * 1e-3
    heated = dict(ISOTHERMAL, B=ISOTHERMAL["B"] - 10 * slope)
    result = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, heated), 27.0))
    assert result["wrong_codes"] == 0
    assert result["gradient_c"] == pytest.approx(10, abs=0.8)
    assert abs(result["isothermal_gradient_c"]) < 0.8
    assert result["unheated_repeat_half_lsb"] == 0


def test_system_cooled_site_gives_a_positive_gradient(tmp_path):
    slope = figures.derived_slope(27.0) * 1e-3
    cooled = dict(ISOTHERMAL, A=ISOTHERMAL["A"] + 10 * slope)
    result = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, cooled), 27.0))
    assert result["gradient_c"] == pytest.approx(10, abs=0.8)
    # site A moved, so with the cold reference at 27 C the unheated site B still repeats
    assert result["unheated_repeat_half_lsb"] > 2
    assert result["wrong_codes"] == 1


def test_system_cooled_reference_above_115_c(tmp_path):
    # at 125 C the deck cools site A instead of heating B, so B is the site that must repeat
    slope = figures.derived_slope(125.0) * 1e-3
    cooled = dict(ISOTHERMAL, A=ISOTHERMAL["A"] + 10 * slope)
    result = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, cooled), 125.0))
    assert result["gradient_c"] == pytest.approx(10, abs=0.6)
    assert result["unheated_repeat_half_lsb"] == 0
    assert result["wrong_codes"] == 0
    # a heated B at 125 C is the wrong branch, and B then fails to repeat
    heated = dict(ISOTHERMAL, B=ISOTHERMAL["B"] - 10 * slope)
    result = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, heated), 125.0))
    assert result["unheated_repeat_half_lsb"] > 2
    assert result["wrong_codes"] == 1


def test_system_half_span_reference(tmp_path):
    # a 256 mV span from 0.5 V halves the LSB: the codes double and the gradient in C must not
    slope = figures.derived_slope(27.0) * 1e-3
    heated = dict(ISOTHERMAL, B=ISOTHERMAL["B"] - 10 * slope)
    result = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, heated, vrefl=0.5, span=0.256), 27.0))
    full = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, heated), 27.0))
    assert result["wrong_codes"] == 0
    assert result["gradient_c"] == pytest.approx(10, abs=0.5)
    assert result["gradient_half_lsb"] == pytest.approx(2 * full["gradient_half_lsb"], abs=2)


def test_system_counts_a_wrong_gradient_and_offset(tmp_path):
    result = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, ISOTHERMAL, gradient_shift=1), 27.0))
    assert result["wrong_codes"] == 1
    result = dict(figures.system(system_folder(tmp_path, ISOTHERMAL, ISOTHERMAL, offset_shift=-1), 27.0))
    assert result["wrong_codes"] == 1


def test_system_counts_a_code_off_its_vo1(tmp_path):
    folder = system_folder(tmp_path, ISOTHERMAL, ISOTHERMAL)
    text = (folder / "system_run1.txt").read_text().splitlines()
    text[1] = " ".join(f"{v:.9g}" for v in (float(text[1].split()[0]), ISOTHERMAL["A"] + 0.003, VREFL, VREFH))
    (folder / "system_run1.txt").write_text("\n".join(text) + "\n")
    result = dict(figures.system(folder, 27.0))
    assert result["wrong_codes"] == 1


def test_system_garbled_or_missing_log_fails(tmp_path):
    folder = system_folder(tmp_path, ISOTHERMAL, ISOTHERMAL)
    log = (folder / "run.log").read_text()
    (folder / "run.log").write_text(log.replace("site=B dither=1", "site=B dither=1 broken"))
    with pytest.raises(figures.FigureError):
        figures.system(folder, 27.0)
    (folder / "run.log").write_text(log.replace("system: run 2\n", ""))
    with pytest.raises(figures.FigureError):
        figures.system(folder, 27.0)
    (folder / "run.log").unlink()
    with pytest.raises(figures.FigureError):
        figures.system(folder, 27.0)


# NOISE
def write_raw(path, values):
    names = list(values)
    lines = ["Title: noise", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[names[0]]:.15e}")
    lines += [f"\t{values[name]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def band(site, core, part=0.0):
    """Integrated output noise of a site device and a core device, with a part of the site's."""
    return {"onoise_total": math.hypot(site, core), f"onoise_total_n.xlines.xa.m3": site,
            f"onoise_total_n.xlines.xa.m3_thermal": part, "onoise_total_n.xcore.xm1": core,
            "inoise_total": 1.0}


# The deck's sweep: ten points a decade from 1 mHz to 1 GHz.
SWEEP_HZ = [10 ** (k / 10) for k in range(-30, 91)]


def flat_spectrum(folder, low_uv=40.0, gain=5.0):
    """A density table whose input-referred density is flat and gives low_uv below 1 kHz."""
    density = low_uv ** 2 / (1000 - 1e-3) * gain ** 2 * 1e-12
    (folder / "noise_spectrum.txt").write_text("".join(f"{f:.12e} {density:.12e}\n" for f in SWEEP_HZ))
    return low_uv ** 2 / (1000 - 1e-3)


def flat_pair(density, spacing_us, top=1000.0, bottom=1e-3):
    """The exact integral of a flat density times 4 sin^2(pi f T) from bottom to top."""
    t = spacing_us * 1e-6
    return density * (2 * (top - bottom) - (math.sin(2 * math.pi * top * t)
                                            - math.sin(2 * math.pi * bottom * t)) / (math.pi * t))


def write_noise_run(folder, low=(30e-6, 40e-6), white=(50e-6, 120e-6), gain=5.0):
    (folder / "run.log").write_text(f"noise_low_uv = 40\nnoise_white_uv = 100\npreamp_gain = {gain}\n")
    write_raw(folder / "noise_low.raw", band(*low))
    write_raw(folder / "noise_white.raw", band(*white))
    flat_spectrum(folder, gain=gain if math.isfinite(gain) and gain > 0 else 5.0)


def test_noise_split_of_site_and_common(tmp_path):
    write_noise_run(tmp_path)
    result = dict(figures.noise(tmp_path, 27.0))
    # output-referred through a gain of 5
    assert result["noise_low_site_uv"] == pytest.approx(6.0)
    assert result["noise_low_common_uv"] == pytest.approx(8.0)
    assert result["noise_white_site_uv"] == pytest.approx(10.0)
    assert result["noise_white_common_uv"] == pytest.approx(24.0)
    write_noise_run(tmp_path, low=(40e-6, 30e-6))
    result = dict(figures.noise(tmp_path, 27.0))
    assert result["noise_low_site_uv"] == pytest.approx(8.0)
    assert result["noise_low_common_uv"] == pytest.approx(6.0)


def test_noise_split_drops_device_parts(tmp_path):
    write_raw(tmp_path / "n.raw", band(3e-6, 4e-6, part=3e-6))
    totals, total = figures.read_integrated_noise(tmp_path / "n.raw")
    assert sorted(totals) == ["n.xcore.xm1", "n.xlines.xa.m3"]
    assert total == pytest.approx(5e-6)


def test_noise_split_fails_on_missing_garbled_or_siteless_files(tmp_path):
    write_noise_run(tmp_path)
    (tmp_path / "noise_white.raw").unlink()
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    write_noise_run(tmp_path)
    text = (tmp_path / "noise_low.raw").read_text()
    (tmp_path / "noise_low.raw").write_text(text.replace("Integrated Noise", "Noise Spectral Density Curves"))
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    (tmp_path / "noise_low.raw").write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    write_noise_run(tmp_path, low=(0.0, 40e-6))
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    write_noise_run(tmp_path, gain=float("nan"))
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)


def test_conversion_spacing():
    assert figures.conversion_us(2) == pytest.approx(18.0)
    assert figures.conversion_us(8) == pytest.approx(48.0)
    assert figures.conversion_us(32) == pytest.approx(168.0)


@pytest.mark.parametrize("spacing_us", [18.0, 54.0, 168.0, 504.0])
def test_pair_variance_of_a_flat_density(tmp_path, spacing_us):
    density = flat_spectrum(tmp_path)
    spectrum = figures.read_spectrum(tmp_path / "noise_spectrum.txt", 5.0)
    assert figures.pair_variance(spectrum, 0.5, spacing_us) == pytest.approx(0.5 * flat_pair(density, spacing_us),
                                                                           rel=0.03)


def test_pair_variance_falls_with_closer_conversions(tmp_path):
    flat_spectrum(tmp_path)
    spectrum = figures.read_spectrum(tmp_path / "noise_spectrum.txt", 5.0)
    values = [figures.pair_variance(spectrum, 1.0, spacing) for spacing in (18.0, 168.0, 504.0)]
    # far apart, the two conversions' low bands are independent: twice 40 uV squared
    assert values[0] < values[1] < values[2] < 2.1 * 1600


def test_noise_gradient_at_each_count(tmp_path):
    write_noise_run(tmp_path)
    density = flat_spectrum(tmp_path)
    result = dict(figures.noise(tmp_path, 27.0))
    # 100 uV white, a site part of 6 uV and a common part of 8 uV (share 0.64) in the low band
    for searches, name in ((2, "noise_gradient"), (8, "noise_gradient_8"), (32, "noise_gradient_32")):
        spacing = figures.conversion_us(searches)
        common = 0.64 * (flat_pair(density, spacing) + flat_pair(density, 3 * spacing))
        expected_uv = math.sqrt(4 * 100 ** 2 / searches + 4 * 6 ** 2 + common)
        assert result[f"{name}_uv"] == pytest.approx(expected_uv, rel=0.005)
        assert result[f"{name}_c"] == pytest.approx(3 * expected_uv * 1e-3 / 1.163, rel=0.005)
        assert result[f"noise_low_pair_{searches}_uv"] == pytest.approx(
            math.sqrt(0.64 * flat_pair(density, spacing)), rel=0.02)
    calibration = 2 * 100 ** 2 / 32 + 2 * 6 ** 2 + 0.64 * flat_pair(density, 3 * 168.0)
    assert result["noise_calibration_32_c"] == pytest.approx(3 * math.sqrt(calibration) * 1e-3 / 1.163, rel=0.01)
    assert result["noise_gradient_c"] > result["noise_gradient_8_c"] > result["noise_gradient_32_c"]


def test_noise_site_part_never_cancels(tmp_path):
    write_noise_run(tmp_path, low=(30e-6, 40e-6))
    common_heavy = dict(figures.noise(tmp_path, 27.0))
    write_noise_run(tmp_path, low=(40e-6, 30e-6))
    site_heavy = dict(figures.noise(tmp_path, 27.0))
    assert site_heavy["noise_gradient_uv"] > common_heavy["noise_gradient_uv"]


def test_noise_arithmetic_fails_on_bad_input():
    def pair(spacing):
        return 0.0
    assert figures.gradient_variance(100.0, 6.0, pair, 32, 2) == pytest.approx(2 * 100 ** 2 / 32 + 2 * 100 ** 2 / 2
                                                                                + 144)
    for white, site, searches in ((float("nan"), 6.0, 2), (100.0, -1.0, 2), (100.0, 6.0, 0)):
        with pytest.raises(figures.FigureError):
            figures.gradient_variance(white, site, pair, searches, 2)


def test_noise_spectrum_missing_short_or_disagreeing(tmp_path):
    write_noise_run(tmp_path)
    (tmp_path / "noise_spectrum.txt").unlink()
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    write_noise_run(tmp_path)
    text = (tmp_path / "noise_spectrum.txt").read_text().splitlines()
    (tmp_path / "noise_spectrum.txt").write_text("\n".join(text[:40]) + "\n")
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    write_noise_run(tmp_path)
    flat_spectrum(tmp_path, low_uv=80.0)
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    write_noise_run(tmp_path)
    (tmp_path / "noise_spectrum.txt").write_text("\n".join(reversed(text)) + "\n")
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)


def test_noise_missing_or_garbled_fails(tmp_path):
    (tmp_path / "run.log").write_text("noise_white_uv = 100\n")
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)
    (tmp_path / "run.log").write_text("noise_low_uv = nan\nnoise_white_uv = 100\n")
    with pytest.raises(figures.FigureError):
        figures.noise(tmp_path, 27.0)


# DECISION
GAIN = 17.0
VIN_THRESHOLD = 0.25e-3


def decision_sweep(centre=0.1):
    """Operating points of one code over the tap shift: a 1 mV LSB and a chain of gain 17."""
    rows = []
    for i in range(49):
        shift = centre - 6e-3 + i * 0.25e-3
        vin = 0.3e-3 - (shift - centre)
        rows.append((shift, 0.6, 0.6 - vin, 1.0 + GAIN * (vin - VIN_THRESHOLD) / 2,
                     1.0 - GAIN * (vin - VIN_THRESHOLD) / 2, 0.254 + shift, 0.766 + shift))
    return rows


def decision_wave(codes, threshold, above, error_lsb, kick_lsb=0.0, flip=None, vdd=3.3, offset=0.0):
    """A run's transient: the latch input off its settled value by error_lsb, VO1 - vdac by kick_lsb."""
    vin = VIN_THRESHOLD + offset + (0.1e-3 if above else -0.1e-3)
    stop = 20e-9 + 500e-9 * (len(codes) - 1) + 490e-9
    rows = []
    for i in range(int(stop / 1e-9) + 1):
        t = i * 1e-9
        vd = GAIN * (vin - VIN_THRESHOLD + error_lsb * 1e-3)
        trial = min(len(codes) - 1, max(1, int((t - 20e-9) // 500e-9)))
        code = codes[trial]
        decided = 1 if code < threshold else 0 if code > threshold else int(above)
        if flip == trial:
            decided = 1 - decided
        outb = 0.0 if decided else vdd
        rows.append((t, 0.6, 0.6 - vin - kick_lsb * 1e-3, 1.0 + vd / 2, 1.0 - vd / 2, outb))
    return rows


def decision_folder(folder, errors=(0.05, 0.02), flip=None, offset=0.0, printed_offset=None):
    shift_above = 0.1 + 0.3e-3 - (VIN_THRESHOLD + offset + 0.1e-3)
    shift_below = 0.1 + 0.3e-3 - (VIN_THRESHOLD + offset - 0.1e-3)
    printed = offset if printed_offset is None else printed_offset
    write(folder / "decision_sweep_384.txt", decision_sweep())
    write(folder / "decision_sweep_320.txt", decision_sweep())
    write(folder / "decision_run1.txt", decision_wave([384, 256, 384], 384, True, errors[0], kick_lsb=0.2, offset=offset))
    write(folder / "decision_run2.txt", decision_wave([320, 256, 384, 320], 320, False, -errors[1], flip=flip,
                                                      offset=offset))
    (folder / "run.log").write_text(
        "decision threshold: code 384\n"
        f"decision latch offset {printed}\n"
        f"decision run 1: threshold 384 above 1 shift {shift_above:.9g} vdd 3.3 codes 384 256 384\n"
        f"decision run 2: threshold 320 above 0 shift {shift_below:.9g} vdd 3.3 codes 320 256 384 320\n")


def test_decision_error_is_the_latch_input_over_the_gain(tmp_path):
    decision_folder(tmp_path)
    result = dict(figures.decision(tmp_path))
    assert result["settle_error_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert result["vo1_vdac_error_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert result["wrong_decisions"] == 0


def test_decision_thresholds_take_the_latch_offset(tmp_path):
    decision_folder(tmp_path, offset=0.15e-3)
    result = dict(figures.decision(tmp_path))
    assert result["latch_offset_lsb"] == pytest.approx(0.15, abs=1e-4)
    assert result["settle_error_lsb"] == pytest.approx(0.05, abs=1e-4)
    # taps placed for an offset that the log does not carry
    decision_folder(tmp_path, offset=0.15e-3, printed_offset=0.0)
    with pytest.raises(figures.FigureError):
        figures.decision(tmp_path)


def test_decision_worst_run_in_either_order(tmp_path):
    decision_folder(tmp_path, errors=(0.02, 0.07))
    assert dict(figures.decision(tmp_path))["settle_error_lsb"] == pytest.approx(0.07, abs=1e-4)
    decision_folder(tmp_path, errors=(0.07, 0.02))
    assert dict(figures.decision(tmp_path))["settle_error_lsb"] == pytest.approx(0.07, abs=1e-4)


def test_decision_counts_a_wrong_decision(tmp_path):
    decision_folder(tmp_path, flip=2)
    assert dict(figures.decision(tmp_path))["wrong_decisions"] == 1
    decision_folder(tmp_path, flip=3)
    assert dict(figures.decision(tmp_path))["wrong_decisions"] == 1


def test_decision_fails_on_misplaced_taps(tmp_path):
    decision_folder(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("above 1", "above 0")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(figures.FigureError):
        figures.decision(tmp_path)


def test_decision_missing_or_garbled_input_fails(tmp_path):
    decision_folder(tmp_path)
    (tmp_path / "decision_sweep_320.txt").unlink()
    with pytest.raises(figures.FigureError):
        figures.decision(tmp_path)
    decision_folder(tmp_path)
    (tmp_path / "run.log").write_text("decision threshold: code 384\n")
    with pytest.raises(figures.FigureError):
        figures.decision(tmp_path)
    decision_folder(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("latch offset 0.0", "latch offset nan")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(figures.FigureError):
        figures.decision(tmp_path)
    decision_folder(tmp_path)
    (tmp_path / "decision_run1.txt").write_text("0 0.6 nonsense 1 1 0\n" * 5)
    with pytest.raises(figures.FigureError):
        figures.decision(tmp_path)
