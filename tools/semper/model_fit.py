# ==============================================================================
# model_fit.py  Model parameters from block runs
# ==============================================================================

import numpy as np

from . import measure

TRIM_BITS = 5
CODES     = 2 ** TRIM_BITS
ROOM_C    = measure.ROOM_C


# ------------------------------------------------------------------------------
# Temperature polynomials
# ------------------------------------------------------------------------------

def polynomial(temps, values, degree):
    # One point more than the degree is asked for, so that a bad point shows
    # in the residual instead of being fitted exactly.
    temps, values = measure.temperature_sweep(temps, values, degree + 2, f"a fit of degree {degree}")
    return np.polynomial.polynomial.polyfit(temps - ROOM_C, values, degree)


def evaluate(coefficients, temps):
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or coefficients.size == 0 or not np.all(np.isfinite(coefficients)):
        raise measure.MeasureError("the coefficients are empty or not finite")
    return np.polynomial.polynomial.polyval(np.asarray(temps, dtype=float) - ROOM_C, coefficients)


def tempco(temps, values):
    # value = value(27 C) (1 + tc1 (T - 27) + tc2 (T - 27)^2)
    first, slope, curve = polynomial(temps, values, 2)
    if first <= 0:
        raise measure.MeasureError(f"the fitted value at {ROOM_C:g} C is {first:g}, not positive")
    return float(first), float(slope / first), float(curve / first)


# ------------------------------------------------------------------------------
# Trim network
# ------------------------------------------------------------------------------

def trim_segments(r6_by_code):
    # R6 = base + the segment of every bit at 1, solved over all 32 codes.
    if sorted(r6_by_code) != list(range(CODES)):
        raise measure.MeasureError(f"R6 is needed at codes 0 to {CODES - 1} exactly once, {len(r6_by_code)} given")
    values = np.array([float(r6_by_code[code]) for code in range(CODES)])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("an R6 value is not a positive number")

    design = np.array([[1.0] + [float(code >> bit & 1) for bit in range(TRIM_BITS)] for code in range(CODES)])
    solution = np.linalg.lstsq(design, values, rcond=None)[0]
    residual = float(np.max(np.abs(design @ solution - values)))
    base, segments = float(solution[0]), [float(value) for value in solution[1:]]
    if base <= 0 or min(segments) <= 0:
        raise measure.MeasureError(f"the fit gives base {base:g} and segments {segments}, which are not all positive")
    return base, segments, residual


# ------------------------------------------------------------------------------
# Output leg
# ------------------------------------------------------------------------------

def relative_slope(x_first, y_first, x_second, y_second):
    # -(dy / dx) / y at the first point
    measure._finite(x_first, y_first, x_second, y_second)
    if x_second == x_first or y_first == 0:
        raise measure.MeasureError("a slope needs two distinct points and a non-zero first value")
    return -(y_second - y_first) / (x_second - x_first) / y_first
