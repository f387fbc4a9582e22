import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import phase_sweep as sweep  # noqa: E402

# A 1 mV LSB from 0 to 0.512 V and ideal dither levels 0, 1/4, 1/2 and 3/4 LSB with no offset.
TAPS = (0.0, 0.512)
IDEAL = sweep.level_thresholds(-0.25e-3, 0.5e-3, 0.25e-3, 0.75e-3)

# A linear core whose site slope is exactly the slope used for degrees: 1 mV/C, so 10 C is 10 LSB.
LINEAR = {
    "FitCentre": 27.0,
    "Vo1AtCentre": 0.3,
    "DieSlope": 0.9e-3,
    "DieBow": 0.0,
    "SiteSlope": 1e-3,
    "SiteSlopeDrift": 0.0,
    "SiteSlopeBow": 0.0,
}


def test_thresholds_of_the_four_levels():
    zero, quarter, half, three_quarter = sweep.level_thresholds(0.1e-3, 0.5e-3, 0.2e-3, 0.8e-3)
    assert zero == pytest.approx(0.35e-3)
    assert quarter == pytest.approx(0.15e-3)
    assert half == pytest.approx(-0.15e-3)
    assert three_quarter == pytest.approx(-0.45e-3)


@pytest.mark.parametrize("vo1_mv, plain, averaged", [
    (10.1, 20, 20),   # every level finds 10
    (10.3, 20, 21),   # the 3/4 level finds 11: mean 20.5 half-LSB rounds up
    (10.6, 21, 21),   # levels 1/2 and 3/4 find 11: 21 exactly
    (10.9, 21, 22),   # three levels find 11: mean 21.5 rounds up
])
def test_conversion_codes(vo1_mv, plain, averaged):
    assert sweep.conversion_code(vo1_mv * 1e-3, *TAPS, IDEAL, 2) == plain
    assert sweep.conversion_code(vo1_mv * 1e-3, *TAPS, IDEAL, 8) == averaged
    assert sweep.conversion_code(vo1_mv * 1e-3, *TAPS, IDEAL, 32) == averaged


def test_codes_stop_at_the_rails():
    assert sweep.conversion_code(-0.01, *TAPS, IDEAL, 2) == 0
    assert sweep.conversion_code(0.6, *TAPS, IDEAL, 32) == 1022


def test_heated_gradient_reads_ten_degrees_within_quantisation():
    errors = sweep.gradient_errors(LINEAR, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.0, 2, steps=8)
    # ideal dither: each conversion within a quarter LSB, four of them within 1 LSB, 1 C here
    assert sweep.worst_error(errors) <= 1.0 + 1e-9
    assert sweep.worst_error(errors) >= 0.5
    # a swapped sign would read -10 C and a doubled gradient 20 C
    assert abs(sum(errors) / len(errors)) < 0.3


# A 1.163 mV/C site, so 10 C is not a whole number of LSB.
TYPICAL = dict(LINEAR, SiteSlope=1.163e-3)


def steps_of(half):
    return sweep.level_thresholds(-half / 2, half, 0.25e-3, 0.75e-3)


def test_bound_of_ideal_levels_is_one_lsb():
    # four conversions rounded to half an LSB: 1 LSB over 1.163 mV/C
    for searches in (2, 32):
        bound = sweep.gradient_bound(TYPICAL, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.163, searches)
        assert bound == pytest.approx(1 / 1.163, abs=0.01)


def test_four_levels_remove_the_step_error():
    # a 0.35 LSB half step leaves 0.65 LSB gaps: 1.3 LSB over four codes at 2 searches
    plain = sweep.gradient_bound(TYPICAL, (0.0, 3e-3), steps_of(0.35e-3), *TAPS, 27.0, 1.163, 2)
    averaged = sweep.gradient_bound(TYPICAL, (0.0, 3e-3), steps_of(0.35e-3), *TAPS, 27.0, 1.163, 32)
    assert plain == pytest.approx(1.3 / 1.163, abs=0.01)
    assert averaged == pytest.approx(1 / 1.163, abs=0.01)


def test_settling_adds_four_shifts():
    still = sweep.gradient_bound(TYPICAL, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.163, 2)
    moved = sweep.gradient_bound(TYPICAL, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.163, 2, settle_lsb=0.1)
    assert moved - still == pytest.approx(0.4 / 1.163, abs=0.01)


@pytest.mark.parametrize("half, searches", [(0.35e-3, 2), (0.5e-3, 2), (0.65e-3, 2), (0.5e-3, 32)])
def test_grid_approaches_the_bound_from_below(half, searches):
    grid = sweep.worst_error(sweep.gradient_errors(TYPICAL, (0.0, 3e-3), steps_of(half), *TAPS, 27.0, 1.163,
                                                   searches, settle_lsb=0.1, steps=6))
    bound = sweep.gradient_bound(TYPICAL, (0.0, 3e-3), steps_of(half), *TAPS, 27.0, 1.163, searches,
                                 settle_lsb=0.1)
    assert 0.6 * bound < grid <= bound + 1e-9


def test_error_range_of_ideal_plain_conversions():
    least, greatest = sweep.conversion_error_range(*TAPS, IDEAL, 2)
    assert greatest - least == pytest.approx(0.5e-3, rel=1e-3)


def test_settling_error_widens_the_worst_case():
    still = sweep.worst_error(sweep.gradient_errors(LINEAR, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.0, 2, steps=8))
    moved = sweep.worst_error(sweep.gradient_errors(LINEAR, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.0, 2,
                                                    settle_lsb=0.25, steps=8))
    assert moved > still


def test_a_slope_error_shows_in_degrees():
    # S 5 % above the slope used for degrees reads the 10 C gradient about 0.5 C high
    steep = dict(LINEAR, SiteSlope=1.05e-3)
    errors = sweep.gradient_errors(steep, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.0, 32, steps=8)
    assert 0.3 < sum(errors) / len(errors) < 0.7
    bound = sweep.gradient_bound(steep, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.0, 32)
    flat = sweep.gradient_bound(LINEAR, (0.0, 3e-3), IDEAL, *TAPS, 27.0, 1.0, 32)
    assert bound - flat == pytest.approx(0.55, abs=0.06)


def test_the_hot_corner_cools_site_a():
    errors = sweep.gradient_errors(LINEAR, (0.0, 3e-3), IDEAL, *TAPS, 125.0, 1.0, 2, steps=4)
    assert abs(sum(errors) / len(errors)) < 0.3


@pytest.mark.parametrize("errors, expected", [([0.2, -0.7, 0.5], 0.7), ([-0.7, 0.5, 0.2], 0.7),
                                              ([0.5, 0.2, -0.7], 0.7)])
def test_worst_error_in_any_order(errors, expected):
    assert sweep.worst_error(errors) == pytest.approx(expected)


def test_bad_input_fails():
    with pytest.raises(sweep.SweepError):
        sweep.worst_error([])
    with pytest.raises(sweep.SweepError):
        sweep.worst_error([0.1, math.nan])
    with pytest.raises(sweep.SweepError):
        sweep.conversion_code(0.01, *TAPS, IDEAL, 4)
    with pytest.raises(sweep.SweepError):
        sweep.gradient_errors(LINEAR, (0.0, 0.0), IDEAL[:3], *TAPS, 27.0, 1.0, 2)
    with pytest.raises(sweep.SweepError):
        sweep.gradient_errors(LINEAR, (0.0, 0.0), IDEAL, 0.5, 0.2, 27.0, 1.0, 2)
    with pytest.raises(sweep.SweepError):
        sweep.gradient_bound(LINEAR, (0.0, 0.0), IDEAL[:3], *TAPS, 27.0, 1.0, 2)
    with pytest.raises(sweep.SweepError):
        sweep.gradient_bound(LINEAR, (0.0, 0.0), IDEAL, *TAPS, 27.0, -1.0, 2)
