#!/usr/bin/env python3
"""Worst gradient error of the model over quantisation phase, at one corner.

A 10 C gradient between sites A and B is read through the model's equations for VO1, its DAC
and its comparator thresholds, calibrated and read as the sequencer does it. The die
temperature at calibration, the die temperature at the reading, site B's offset and the
gradient itself are each swept across one LSB, so the four codes of a gradient take every
phase against the DAC.
"""
import math

HEATED_RISE = 10.0         # C between the two sites
HOT_LIMIT = 115.0          # above this die temperature site A is cooled instead of B heated
SEARCH_LEVELS = {2: (0, 2), 8: (0, 1, 2, 3), 32: (0, 1, 2, 3)}


class SweepError(Exception):
    pass


# VO1 OF THE MODEL
# The same equations as model/gyrat_analog.sv, with x = T - T0.
def die_vo1(params, temp):
    x = temp - params["FitCentre"]
    return params["Vo1AtCentre"] - params["DieSlope"] * x + params["DieBow"] * x * x


def site_slope(params, temp):
    x = temp - params["FitCentre"]
    return params["SiteSlope"] + params["SiteSlopeDrift"] * x + params["SiteSlopeBow"] * x * x


def site_vo1(params, temp, rise, offset):
    return die_vo1(params, temp) - rise * site_slope(params, temp + rise / 2.0) + offset


# CONVERSION
def level_thresholds(offset, half, quarter, three_quarter):
    """Comparator thresholds (V) of dither levels 0, 1/4, 1/2 and 3/4 LSB.

    Levels 0 and 1/2 sit half the 1/2-level step either side of the offset; the 1/4 and 3/4 levels
    are their measured drops below level 0.
    """
    zero = offset + half / 2.0
    return (zero, zero - quarter, zero - half, zero - three_quarter)


def search_code(vo1, vrefl, vrefh, threshold):
    lsb = (vrefh - vrefl) / 512.0
    code = math.floor((vo1 - threshold - vrefl) / lsb)
    return min(max(code, 0), 511)


def conversion_code(vo1, vrefl, vrefh, thresholds, searches):
    """Half-LSB code of one conversion: the rounded mean of its searches, half up.

    Without noise every search at one level finds the same code, so each level's code is taken
    once and counted searches/levels times.
    """
    if searches not in SEARCH_LEVELS:
        raise SweepError(f"{searches} searches a conversion is not a mode")
    levels = SEARCH_LEVELS[searches]
    repeats = searches // len(levels)
    total = sum(repeats * search_code(vo1, vrefl, vrefh, thresholds[level]) for level in levels)
    return (2 * total + searches // 2) // searches


# SWEEP
def gradient_errors(params, offsets, thresholds, vrefl, vrefh, tdie, slope_mv_c, searches,
                    settle_lsb=0.0, steps=12):
    """Every error (C) of the heated gradient over the swept phases.

    offsets are sites A and B against the model's die term (V). A settling error of settle_lsb
    moves each conversion by up to that much, and the sign pattern that pushes the gradient most
    either way is applied to the four conversions together.
    """
    if steps < 2:
        raise SweepError("the sweep needs at least two steps")
    if not (vrefh > vrefl and slope_mv_c > 0 and params["DieSlope"] > 0):
        raise SweepError("taps, slope and die slope must be positive")
    if len(thresholds) != 4:
        raise SweepError("four dither levels are needed")
    lsb = (vrefh - vrefl) / 512.0
    die_step = lsb / params["DieSlope"]
    rise_step = lsb * 1e3 / slope_mv_c
    cooled = tdie > HOT_LIMIT
    settle = settle_lsb * lsb
    # sign of each conversion's shift: A and B calibration, A and B reading
    patterns = [(0, 0, 0, 0), (-1, 1, 1, -1), (1, -1, -1, 1)]

    def code(vo1, shift):
        return conversion_code(vo1 + shift, vrefl, vrefh, thresholds, searches)

    errors = []
    for i in range(steps):
        calibration_temp = tdie + die_step * i / steps
        for j in range(steps):
            reading_temp = tdie + die_step * j / steps
            for k in range(steps):
                offset_b = offsets[1] + lsb * k / steps
                calibration = [code(site_vo1(params, calibration_temp, 0.0, offset), 0.0)
                               for offset in (offsets[0], offset_b)]
                for m in range(steps):
                    rise = HEATED_RISE + rise_step * m / steps
                    rise_a, rise_b = (-rise, 0.0) if cooled else (0.0, rise)
                    vo1 = (site_vo1(params, calibration_temp, 0.0, offsets[0]),
                           site_vo1(params, calibration_temp, 0.0, offset_b),
                           site_vo1(params, reading_temp, rise_a, offsets[0]),
                           site_vo1(params, reading_temp, rise_b, offset_b))
                    for pattern in patterns:
                        if pattern[0] == 0:
                            a_cal, b_cal = calibration
                        else:
                            a_cal, b_cal = (code(v, sign * settle) for v, sign in zip(vo1[:2], pattern[:2]))
                        a_read, b_read = (code(v, sign * settle) for v, sign in zip(vo1[2:], pattern[2:]))
                        gradient = a_read - (b_read - (b_cal - a_cal))
                        gradient_c = gradient * 0.5 * lsb * 1e3 / slope_mv_c
                        errors.append(gradient_c - rise)
    return errors


def worst_error(errors):
    if not errors or not all(math.isfinite(error) for error in errors):
        raise SweepError("the sweep gave no finite error")
    return max(abs(error) for error in errors)


# BOUND
# With four free phases the grid above only approaches the worst case. The bound takes each
# conversion's error at its extremes, which lie just either side of a threshold of one of the
# levels, and adds the smooth part of the error (slope and bow) at the swept temperatures.
def conversion_error_range(vrefl, vrefh, thresholds, searches, settle_lsb=0.0):
    """(least, greatest) of code*LSB/2 - VO1 in V over one LSB of VO1, settling included."""
    lsb = (vrefh - vrefl) / 512.0
    middle = vrefl + 256 * lsb
    nudge = 1e-6 * lsb
    errors = []
    for threshold in thresholds:
        for side in (-nudge, nudge):
            vo1 = middle + threshold + side
            errors.append(conversion_code(vo1, vrefl, vrefh, thresholds, searches) * lsb / 2 - vo1)
    settle = settle_lsb * lsb
    return min(errors) - settle, max(errors) + settle


def gradient_bound(params, offsets, thresholds, vrefl, vrefh, tdie, slope_mv_c, searches,
                   settle_lsb=0.0, steps=12):
    """Worst error (C) of the heated gradient over every phase of its four conversions."""
    if not (vrefh > vrefl and slope_mv_c > 0 and params["DieSlope"] > 0):
        raise SweepError("taps, slope and die slope must be positive")
    if len(thresholds) != 4:
        raise SweepError("four dither levels are needed")
    lsb = (vrefh - vrefl) / 512.0
    least, greatest = conversion_error_range(vrefl, vrefh, thresholds, searches, settle_lsb)
    # two conversions add and two subtract
    quantisation_v = 2 * (greatest - least)
    die_step = lsb / params["DieSlope"]
    rise_step = lsb * 1e3 / slope_mv_c
    cooled = tdie > HOT_LIMIT
    worst = 0.0
    for i in range(steps + 1):
        calibration_temp = tdie + die_step * i / steps
        for j in range(steps + 1):
            reading_temp = tdie + die_step * j / steps
            for m in range(steps + 1):
                rise = HEATED_RISE + rise_step * m / steps
                rise_a, rise_b = (-rise, 0.0) if cooled else (0.0, rise)
                smooth_v = (site_vo1(params, reading_temp, rise_a, offsets[0])
                            - site_vo1(params, reading_temp, rise_b, offsets[1])
                            - site_vo1(params, calibration_temp, 0.0, offsets[0])
                            + site_vo1(params, calibration_temp, 0.0, offsets[1]))
                smooth_c = smooth_v * 1e3 / slope_mv_c - rise
                worst = max(worst, abs(smooth_c) + quantisation_v * 1e3 / slope_mv_c)
    if not math.isfinite(worst):
        raise SweepError("the bound is not finite")
    return worst
