# ==============================================================================
# test_measure.py  Known-answer tests of the measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import measure  # noqa: E402
from semper.measure import MeasureError  # noqa: E402

US = 1e-6


def rising(final=0.6, delay=1 * US, tau=2 * US, stop=60 * US, step=0.01 * US):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)
    return time, value


# ------------------------------------------------------------------------------
# settle_time
# ------------------------------------------------------------------------------

def test_settle_rising_exponential():
    time, value = rising()
    expected = 1 * US + 2 * US * math.log(200)
    assert measure.settle_time(time, value, 0.0, 0.6, 0.005) == pytest.approx(expected, rel=1e-4)


def test_settle_counts_from_the_event():
    time, value = rising(delay=5 * US)
    expected = 2 * US * math.log(200)
    assert measure.settle_time(time, value, 5 * US, 0.6, 0.005) == pytest.approx(expected, rel=1e-4)


def test_settle_band_sets_the_time():
    time, value = rising()
    wide = measure.settle_time(time, value, 0.0, 0.6, 0.01)
    assert wide == pytest.approx(1 * US + 2 * US * math.log(100), rel=1e-4)


def test_settle_falling_exponential():
    time = np.arange(0, 40 * US, 0.01 * US)
    value = 0.6 + 0.4 * np.exp(-time / (3 * US))
    expected = 3 * US * math.log(0.4 / 0.003)
    assert measure.settle_time(time, value, 0.0, 0.6, 0.005) == pytest.approx(expected, rel=1e-4)


def test_settle_negative_final():
    time, value = rising(final=-0.6)
    expected = 1 * US + 2 * US * math.log(200)
    assert measure.settle_time(time, value, 0.0, -0.6, 0.005) == pytest.approx(expected, rel=1e-4)


def test_settle_takes_the_last_exit():
    # Inside the band, out from 5 to 6 us, back in for good at 6 us.
    time = np.array([0, 1, 5, 5.5, 6, 10]) * US
    value = np.array([0.6, 0.6, 0.6, 0.61, 0.6, 0.6])
    crossing = 5.5 * US + (0.603 - 0.61) / (0.6 - 0.61) * 0.5 * US
    assert measure.settle_time(time, value, 0.0, 0.6, 0.005) == pytest.approx(crossing, rel=1e-9)


def test_settle_ignores_exits_before_the_event():
    time = np.array([0, 1, 2, 3, 4]) * US
    value = np.array([0.0, 0.7, 0.6, 0.6, 0.6])
    assert measure.settle_time(time, value, 2 * US, 0.6, 0.005) == 0.0


@pytest.mark.parametrize("time, value, event, final, band", [
    ([], [], 0.0, 0.6, 0.005),
    ([0, 2e-6, 1e-6, 3e-6], [0, 0.6, 0.6, 0.6], 0.0, 0.6, 0.005),
    ([0, 1e-6, 1e-6, 3e-6], [0, 0.6, 0.6, 0.6], 0.0, 0.6, 0.005),
    ([0, 1e-6, 2e-6, 3e-6], [0, 0.6, math.nan, 0.6], 0.0, 0.6, 0.005),
    ([0, 1e-6, 2e-6, 3e-6], [0, 0.6, 0.6, 0.6], 4e-6, 0.6, 0.005),
    ([0, 1e-6, 2e-6, 3e-6], [0, 0.6, 0.6, 0.6], -1e-6, 0.6, 0.005),
    ([0, 1e-6, 2e-6, 3e-6], [0, 0.6, 0.6, 0.5], 0.0, 0.6, 0.005),
    ([0, 1e-6, 2e-6, 3e-6], [0, 0.6, 0.6, 0.6], 0.0, math.nan, 0.005),
    ([0, 1e-6, 2e-6, 3e-6], [0, 0.0, 0.0, 0.0], 0.0, 0.0, 0.005),
    ([0, 1e-6, 2e-6], [0, 0.6], 0.0, 0.6, 0.005),
])
def test_settle_refuses(time, value, event, final, band):
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, event, final, band)


# ------------------------------------------------------------------------------
# window_mean and window
# ------------------------------------------------------------------------------

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert measure.window_mean(time, time, 2, 4) == pytest.approx(3.0)


def test_window_mean_interpolates_the_edges():
    time = np.linspace(0, 10, 11)
    assert measure.window_mean(time, 2 * time, 2.5, 3.5) == pytest.approx(6.0)


def test_window_mean_is_time_weighted():
    # Samples bunch where the value is high. A plain average would give 2.5.
    time = np.array([0.0, 9.0, 9.5, 10.0])
    value = np.array([1.0, 1.0, 4.0, 4.0])
    expected = (9 * 1 + 0.5 * 2.5 + 0.5 * 4) / 10
    assert measure.window_mean(time, value, 0, 10) == pytest.approx(expected)


def test_window_mean_of_a_square():
    time = np.linspace(1, 3, 20001)
    assert measure.window_mean(time, time ** 2, 1, 3) == pytest.approx(13 / 3, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(4, 4), (5, 3), (-1, 3), (8, 11), (11, 12)])
def test_window_mean_refuses(start, stop):
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, start, stop)


def test_window_mean_refuses_nan():
    time = np.linspace(0, 10, 11)
    value = time.copy()
    value[5] = math.nan
    with pytest.raises(MeasureError):
        measure.window_mean(time, value, 0, 10)


def test_window_keeps_its_samples():
    time = np.linspace(0, 10, 11)
    inside, values = measure.window(time, 3 * time, 2, 5)
    assert inside.tolist() == [2, 3, 4, 5]
    assert values.tolist() == [6, 9, 12, 15]


def test_window_tolerates_rounded_record_end():
    time = np.array([0, 65e-6, 129.99999999999e-6])
    assert measure.window_mean(time, np.ones(3), 125e-6, 130e-6) == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# lowest_in_band
# ------------------------------------------------------------------------------

def dip_curve(dip_hz=178e3):
    frequency = np.logspace(2, 7, 101)
    rejection = 40 - 25 * np.exp(-np.log10(frequency / dip_hz) ** 2 / 0.02)
    return frequency, rejection


def test_lowest_in_band_finds_the_dip():
    frequency, rejection = dip_curve()
    at, db = measure.lowest_in_band(frequency, rejection, 10e3, 1e6)
    assert at == pytest.approx(178e3, rel=0.07)
    assert db == pytest.approx(15, abs=0.2)


def test_lowest_in_band_ignores_points_outside():
    frequency, rejection = dip_curve(dip_hz=5e6)
    at, db = measure.lowest_in_band(frequency, rejection, 10e3, 1e6)
    assert at == pytest.approx(1e6)
    assert db > 30


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_in_band_takes_the_lower_of_two(order):
    frequency = np.array([1e4, 2e4, 1e5, 5e5, 1e6])
    rejection = np.array([40, 20, 40, 25, 40])[::order].astype(float)
    at, db = measure.lowest_in_band(frequency, rejection, 1e4, 1e6)
    assert db == 20
    assert at == (2e4 if order == 1 else 5e5)


@pytest.mark.parametrize("frequency, rejection", [
    (np.array([]), np.array([])),
    (np.array([1e4, 1e5, 1e6]), np.array([30.0, np.nan, 30.0])),
    (np.array([1e6, 1e5, 1e4]), np.array([30.0, 20.0, 30.0])),
    (np.array([1e2, 1e3]), np.array([30.0, 30.0])),
])
def test_lowest_in_band_refuses(frequency, rejection):
    with pytest.raises(MeasureError):
        measure.lowest_in_band(frequency, rejection, 10e3, 1e6)


# ------------------------------------------------------------------------------
# first_crossing and value_at
# ------------------------------------------------------------------------------

def test_first_crossing_falling_after_start():
    time = np.array([0, 1, 2, 3, 4, 5, 6], dtype=float)
    value = np.array([0, 2, 0, 0, 2, 2, 0], dtype=float)
    assert measure.first_crossing(time, value, 0.5, 0.0, falling=True) == pytest.approx(1.75)
    assert measure.first_crossing(time, value, 0.5, 2.5, falling=True) == pytest.approx(5.75)


def test_first_crossing_rising():
    time = np.array([0, 1, 2, 3], dtype=float)
    value = np.array([0, 0, 4, 4], dtype=float)
    assert measure.first_crossing(time, value, 1.0, 0.0, falling=False) == pytest.approx(1.25)


def test_first_crossing_refuses_a_missing_edge():
    time = np.array([0, 1, 2, 3], dtype=float)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, np.array([0, 1, 2, 3.0]), 1.5, 0.0, falling=True)


def pulses(starts, width=1.0, peak=2.0, stop=20.0):
    time = np.arange(0, stop, 0.01)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = peak
    return time, value


@pytest.mark.parametrize("starts", [[2.0], [2.0, 8.0], [1.0, 5.0, 12.0]])
def test_count_pulses(starts):
    time, value = pulses(starts)
    assert measure.count_pulses(time, value, 0.0, 19.0, 0.5, 0.1) == len(starts)


def test_count_pulses_in_its_window_only():
    time, value = pulses([2.0, 8.0, 14.0])
    assert measure.count_pulses(time, value, 5.0, 19.0, 0.5, 0.1) == 2


def test_count_pulses_needs_the_fall_before_the_next():
    # A dip to 0.3 of the peak between two plateaus is one pulse, a dip to 0.05 two.
    time, value = pulses([2.0], width=6.0)
    dip = (time >= 4.0) & (time < 4.5)
    shallow, deep = value.copy(), value.copy()
    shallow[dip], deep[dip] = 0.6, 0.1
    assert measure.count_pulses(time, shallow, 0.0, 19.0, 0.5, 0.1) == 1
    assert measure.count_pulses(time, deep, 0.0, 19.0, 0.5, 0.1) == 2


def test_count_pulses_is_relative_to_the_peak():
    # The second pulse is a quarter of the first and stays under half the peak.
    time, value = pulses([2.0, 8.0])
    value[(time >= 8.0) & (time < 9.0)] = 0.5
    assert measure.count_pulses(time, value, 0.0, 19.0, 0.5, 0.1) == 1


@pytest.mark.parametrize("rise, fall", [(0.1, 0.5), (0.5, 0.5), (1.0, 0.1), (0.5, 0.0)])
def test_count_pulses_refuses_bad_shares(rise, fall):
    time, value = pulses([2.0])
    with pytest.raises(measure.MeasureError):
        measure.count_pulses(time, value, 0.0, 19.0, rise, fall)


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_count_pulses_refuses_no_or_reversed_pulse(scale):
    time, value = pulses([2.0])
    with pytest.raises(measure.MeasureError):
        measure.count_pulses(time, scale * value, 0.0, 19.0, 0.5, 0.1)


def test_value_at_interpolates_and_refuses_outside():
    time = np.array([0, 1, 2], dtype=float)
    value = np.array([0, 10, 30], dtype=float)
    assert measure.value_at(time, value, 1.5) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        measure.value_at(time, value, 2.5)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.598, 0.6015], [0.6015, 0.598]])
def test_largest_deviation_below(values):
    assert measure.largest_deviation(values, 0.6) == pytest.approx(0.002)


@pytest.mark.parametrize("values", [[0.603, 0.5995], [0.5995, 0.603]])
def test_largest_deviation_above(values):
    assert measure.largest_deviation(values, 0.6) == pytest.approx(0.003)


def test_largest_deviation_refuses():
    with pytest.raises(MeasureError):
        measure.largest_deviation([], 0.6)
    with pytest.raises(MeasureError):
        measure.largest_deviation([0.6, math.nan], 0.6)


@pytest.mark.parametrize("values, step", [
    ([0.0, 1.0, 3.0, 4.0], 2.0),
    ([4.0, 3.0, 1.0, 0.0], 2.0),
    ([0.0, 3.0, 1.0, 1.5], 3.0),
    ([0.0, 0.5, 3.0, 1.5], 2.5),
])
def test_largest_step(values, step):
    assert measure.largest_step(values) == pytest.approx(step)


def test_largest_step_refuses():
    with pytest.raises(MeasureError):
        measure.largest_step([1.0])
    with pytest.raises(MeasureError):
        measure.largest_step([1.0, math.nan, 2.0])


# ------------------------------------------------------------------------------
# box_drift_ppm
# ------------------------------------------------------------------------------

def test_box_drift_of_a_straight_line():
    temps = np.arange(-40, 86, 5, dtype=float)
    vref = 0.6 * (1 + 100e-6 * (temps - 27))
    assert measure.box_drift_ppm(temps, vref) == pytest.approx(100.0, rel=1e-9)


def test_box_drift_sign_of_slope_does_not_matter():
    temps = np.arange(-40, 86, 5, dtype=float)
    vref = 0.6 * (1 - 100e-6 * (temps - 27))
    assert measure.box_drift_ppm(temps, vref) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("vref", [[0.601, 0.600, 0.598], [0.598, 0.600, 0.601]])
def test_box_drift_extremes_in_both_orders(vref):
    assert measure.box_drift_ppm([-40, 27, 85], vref) == pytest.approx(0.003 / (0.6 * 125) * 1e6)


def test_box_drift_interpolates_room_temperature():
    # V(27 C) lies 0.35 of the way from 20 to 40 C.
    temps = [-40, 20, 40, 85]
    vref = [0.59, 0.60, 0.62, 0.61]
    room = 0.60 + 0.35 * 0.02
    assert measure.box_drift_ppm(temps, vref) == pytest.approx(0.03 / (room * 125) * 1e6)


def test_box_drift_uses_the_swept_range():
    assert measure.box_drift_ppm([0, 27, 50], [0.599, 0.6, 0.601]) == pytest.approx(0.002 / (0.6 * 50) * 1e6)


@pytest.mark.parametrize("temps, vref", [
    ([-40, 85], [0.6, 0.6]),
    ([-40, 27, 85], [0.6, math.nan, 0.6]),
    ([-40, math.nan, 85], [0.6, 0.6, 0.6]),
    ([27, -40, 85], [0.6, 0.6, 0.6]),
    ([-40, 27, 27, 85], [0.6, 0.6, 0.6, 0.6]),
    ([30, 50, 85], [0.6, 0.6, 0.6]),
    ([-40, 0, 20], [0.6, 0.6, 0.6]),
    ([-40, 27, 85], [0.6, 0.6]),
    ([-40, 27, 85], [0.6, 0.0, 0.6]),
])
def test_box_drift_refuses(temps, vref):
    with pytest.raises(MeasureError):
        measure.box_drift_ppm(temps, vref)


# ------------------------------------------------------------------------------
# nearest_code and step_max_lsb
# ------------------------------------------------------------------------------

def linear_codes(first=0.55, step=0.003):
    return {code: first + step * code for code in range(32)}


def test_nearest_code_of_a_linear_trim():
    # 0.55 + 0.003 x 17 = 0.601 beats 0.598 at code 16.
    assert measure.nearest_code(linear_codes(), 0.6) == 17


def test_nearest_code_of_a_falling_trim():
    codes = {code: 0.65 - 0.003 * code for code in range(32)}
    assert measure.nearest_code(codes, 0.6) == 17


def test_nearest_code_without_monotonic_codes():
    codes = {code: 0.5 + 0.001 * code for code in range(32)}
    codes[3] = 0.6004
    codes[30] = 0.5990
    assert measure.nearest_code(codes, 0.6) == 3


@pytest.mark.parametrize("at_5, at_25, expected", [
    (0.5985, 0.6010, 25),
    (0.6010, 0.5985, 5),
    (0.5990, 0.6015, 5),
    (0.6015, 0.5990, 25),
])
def test_nearest_code_unequal_in_both_orders(at_5, at_25, expected):
    codes = {code: 0.3 for code in range(32)}
    codes[5], codes[25] = at_5, at_25
    assert measure.nearest_code(codes, 0.6) == expected


@pytest.mark.parametrize("below, above", [(9, 20), (20, 9)])
def test_nearest_code_tie_keeps_the_lower_code(below, above):
    codes = {code: 0.25 for code in range(32)}
    codes[below], codes[above] = 0.5, 0.75
    assert measure.nearest_code(codes, 0.625) == 9


@pytest.mark.parametrize("change", ["missing", "extra", "nan", "shifted"])
def test_nearest_code_refuses(change):
    codes = linear_codes()
    if change == "missing":
        del codes[31]
    elif change == "extra":
        codes[32] = 0.6
    elif change == "nan":
        codes[12] = math.nan
    else:
        codes = {code + 1: value for code, value in codes.items()}
    with pytest.raises(MeasureError):
        measure.nearest_code(codes, 0.6)


def test_step_max_lsb_of_an_even_trim():
    codes = {code: 0.6 + 0.003 * (code - 16) for code in range(32)}
    assert measure.step_max_lsb(codes) == pytest.approx(1.0)


def test_step_max_lsb_finds_the_carry():
    codes = {code: 0.6 + 0.003 * (code - 16) for code in range(32)}
    for code in range(16):
        codes[code] -= 0.003
    assert measure.step_max_lsb(codes) == pytest.approx(2.0)


def test_step_max_lsb_counts_a_backward_step():
    codes = {code: 0.6 + 0.003 * (code - 16) for code in range(32)}
    codes[8] = codes[9] + 0.0045
    assert measure.step_max_lsb(codes) == pytest.approx((codes[8] - codes[7]) / 0.003)
