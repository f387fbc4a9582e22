import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop_table  # noqa: E402


def rows(bow_mv=0.0, slope_mv=-1.0, linear=0.0, square=0.0):
    # VO1 in volts and the return-line voltage of I2 = 1 uA * exp(b*x + c*x^2) on 200 ohm
    result = []
    for temp in range(-40, 130, 5):
        x = (temp - 42.5) / 82.5
        vo1 = 0.5 + (slope_mv * (temp - 27) + bow_mv * x * x) * 1e-3
        result.append((temp, vo1, loop_table.WIRE_OHMS * 1e-6 * math.exp(linear * x + square * x * x)))
    return result


# POLYNOMIAL FIT
def test_polyfit_recovers_a_quadratic():
    xs = [i / 10 for i in range(-10, 11)]
    assert loop_table.polyfit(xs, [2 - 3 * x + 0.5 * x * x for x in xs], 2) == pytest.approx([2, -3, 0.5])


# SWEEP FIGURES
def test_bow_and_slope_of_a_parabola():
    bow, sdie, _, _ = loop_table.sweep_figures(rows(bow_mv=3.0, slope_mv=-0.9))
    # best line to x^2 on [-1, 1] leaves 2/3 of the depth at the ends
    assert bow == pytest.approx(2.0, rel=0.05)
    assert sdie == pytest.approx(0.9, rel=1e-3)


def test_bow_of_a_rising_line_keeps_its_sign():
    _, sdie, _, _ = loop_table.sweep_figures(rows(slope_mv=0.5))
    assert sdie == pytest.approx(-0.5, rel=1e-3)


def test_shape_of_ln_i2_in_either_direction():
    for linear, square in ((0.55, 0.06), (-0.5, 0.2)):
        _, _, b, c = loop_table.sweep_figures(rows(linear=linear, square=square))
        assert b == pytest.approx(linear, abs=1e-6)
        assert c == pytest.approx(square, abs=1e-6)


def test_non_positive_current_fails():
    broken = rows()
    broken[3] = (broken[3][0], broken[3][1], 0.0)
    with pytest.raises(ValueError):
        loop_table.sweep_figures(broken)
