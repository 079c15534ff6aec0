# ==============================================================================
# test_model_fit.py  Known-answer tests of the model's parameter fits
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import measure, model_fit  # noqa: E402
from semper.measure import MeasureError  # noqa: E402

TEMPS = np.array([-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0])
DELTA = TEMPS - 27.0


# ------------------------------------------------------------------------------
# polynomial and tempco
# ------------------------------------------------------------------------------

def test_polynomial_recovers_a_cubic_about_room_temperature():
    values = 0.17 - 0.6e-3 * DELTA + 2e-6 * DELTA ** 2 - 3e-9 * DELTA ** 3
    assert model_fit.polynomial(TEMPS, values, 3) == pytest.approx([0.17, -0.6e-3, 2e-6, -3e-9], rel=1e-6)


def test_polynomial_keeps_the_sign_of_the_slope():
    assert model_fit.polynomial(TEMPS, 0.1 + 0.5e-3 * DELTA, 1)[1] == pytest.approx(0.5e-3)
    assert model_fit.polynomial(TEMPS, 0.1 - 0.5e-3 * DELTA, 1)[1] == pytest.approx(-0.5e-3)


def test_evaluate_is_the_inverse_of_polynomial():
    coefficients = [0.3, 1e-3, -4e-6]
    assert model_fit.evaluate(coefficients, [27.0, 37.0]) == pytest.approx([0.3, 0.3 + 1e-2 - 4e-4])


def test_tempco_of_rhigh():
    values = 487e3 * (1 - 2.3e-3 * DELTA + 4e-6 * DELTA ** 2)
    first, tc1, tc2 = model_fit.tempco(TEMPS, values)
    assert (first, tc1, tc2) == pytest.approx((487e3, -2.3e-3, 4e-6), rel=1e-6)


@pytest.mark.parametrize("temps, values", [
    (TEMPS[:4], np.ones(4)),                       # too few points for a cubic
    (TEMPS, np.r_[np.ones(6), np.nan]),
    (TEMPS[::-1], np.ones(7)),                     # unsorted
    (TEMPS, np.ones(6)),                           # lengths differ
])
def test_polynomial_refuses(temps, values):
    with pytest.raises(MeasureError):
        model_fit.polynomial(temps, values, 3)


def test_tempco_refuses_a_negative_value():
    with pytest.raises(MeasureError):
        model_fit.tempco(TEMPS, -np.ones(7))


# ------------------------------------------------------------------------------
# trim segments
# ------------------------------------------------------------------------------

SEGMENTS = [1.0e3, 2.0e3, 4.0e3, 8.0e3, 16.0e3]


def network(base=167.5e3, segments=SEGMENTS):
    return {code: base + sum(value for bit, value in enumerate(segments) if code >> bit & 1) for code in range(32)}


def test_trim_segments_of_an_ideal_network():
    base, segments, residual = model_fit.trim_segments(network())
    assert base == pytest.approx(167.5e3)
    assert segments == pytest.approx(SEGMENTS)
    assert residual < 1e-6


def test_trim_segments_tell_the_bits_apart():
    # bits 4 and 2 crossed give a different segment order, not the same fit
    crossed = [SEGMENTS[0], SEGMENTS[1], SEGMENTS[4], SEGMENTS[3], SEGMENTS[2]]
    assert model_fit.trim_segments(network(segments=crossed))[1] == pytest.approx(crossed)


def test_trim_segments_report_a_code_off_the_network():
    values = network()
    values[21] += 50.0
    assert model_fit.trim_segments(values)[2] > 20.0


@pytest.mark.parametrize("change", ["missing", "nan", "negative"])
def test_trim_segments_refuse(change):
    values = network()
    if change == "missing":
        del values[7]
    elif change == "nan":
        values[7] = float("nan")
    else:
        values = {code: -value for code, value in values.items()}
    with pytest.raises(MeasureError):
        model_fit.trim_segments(values)


# ------------------------------------------------------------------------------
# relative slope
# ------------------------------------------------------------------------------

def test_relative_slope_of_a_falling_current():
    # 1 % less current for 30 mV more VREF is 1/3 per volt
    assert model_fit.relative_slope(0.6, 3.0e-6, 0.63, 2.97e-6) == pytest.approx(1.0 / 3.0)


def test_relative_slope_sign_follows_the_current():
    assert model_fit.relative_slope(1.2, 3.0e-6, 1.26, 3.03e-6) == pytest.approx(-0.01 / 0.06)


@pytest.mark.parametrize("args", [(0.6, 3e-6, 0.6, 2.9e-6), (0.6, 0.0, 0.63, 1e-6), (0.6, float("nan"), 0.63, 1e-6)])
def test_relative_slope_refuses(args):
    with pytest.raises(MeasureError):
        model_fit.relative_slope(*args)


# ------------------------------------------------------------------------------
# largest difference
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, transistors, expected", [
    ([0.600, 0.601, 0.603], [0.600, 0.602, 0.6015], 1.5e-3),
    ([0.600, 0.602, 0.6015], [0.600, 0.601, 0.603], 1.5e-3),
    ([0.604, 0.601], [0.601, 0.602], 3e-3),
    ([0.601, 0.602], [0.604, 0.601], 3e-3),
])
def test_largest_difference_in_both_orders(model, transistors, expected):
    assert measure.largest_difference(model, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors", [
    ([], []),
    ([0.6, 0.6], [0.6]),
    ([0.6, float("nan")], [0.6, 0.6]),
    ([0.6, 0.6], [0.6, float("inf")]),
])
def test_largest_difference_refuses(model, transistors):
    with pytest.raises(MeasureError):
        measure.largest_difference(model, transistors)
