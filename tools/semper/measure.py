# ==============================================================================
# measure.py  Settling, drift and trim-code measurements
# ==============================================================================

import math

import numpy as np

TRIM_CODES   = 32
LSB_FRACTION = 0.005
ROOM_C       = 27.0

BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
KELVIN       = 273.15


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise MeasureError("the record is empty")
    if value.shape != time.shape:
        raise MeasureError(f"{value.size} values for {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds NaN or infinity")
    if time.size > 1 and np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise monotonically")
    return time, value


def _finite(*numbers):
    for number in numbers:
        if not math.isfinite(number):
            raise MeasureError(f"{number} is not a finite number")


def _slack(time):
    # Times written by ngspice carry rounding, so an edge may miss the record by a hair.
    return 1e-9 * max(time[-1] - time[0], abs(time[-1]), 1e-30)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def value_at(time, value, t):
    time, value = _record(time, value)
    _finite(t)
    if not time[0] - _slack(time) <= t <= time[-1] + _slack(time):
        raise MeasureError(f"t = {t:g} lies outside the record ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(t, time, value))


def _bounds(time, t_start, t_stop):
    _finite(t_start, t_stop)
    slack = _slack(time)
    if t_stop <= t_start:
        raise MeasureError(f"the window {t_start:g} to {t_stop:g} is empty")
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasureError(f"the window {t_start:g} to {t_stop:g} is outside the record ({time[0]:g} to {time[-1]:g})")
    return slack


def window(time, value, t_start, t_stop):
    time, value = _record(time, value)
    slack = _bounds(time, t_start, t_stop)
    inside = (time >= t_start - slack) & (time <= t_stop + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the window {t_start:g} to {t_stop:g} holds fewer than two samples")
    return time[inside], value[inside]


def window_mean(time, value, t_start, t_stop):
    time, value = _record(time, value)
    _bounds(time, t_start, t_stop)

    # Trapezoids over the samples inside, with both edges interpolated.
    t_start, t_stop = max(t_start, time[0]), min(t_stop, time[-1])
    if t_stop <= t_start:
        raise MeasureError("the window holds no time of the record")
    inner = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inner], [t_stop]))
    values = np.interp(points, time, value)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (t_stop - t_start))


def lowest_in_band(frequency, value, f_start, f_stop):
    # A swept curve is a record over frequency; the lowest point inside the
    # band is returned with its frequency.
    frequency, value = window(frequency, value, f_start, f_stop)
    index = int(np.argmin(value))
    return float(frequency[index]), float(value[index])


def settle_time(time, value, t_event, final, band):
    time, value = _record(time, value)
    _finite(t_event, final, band)
    if band <= 0 or final == 0:
        raise MeasureError(f"no band can be set around {final:g} with {band:g}")
    if not time[0] - _slack(time) <= t_event <= time[-1]:
        raise MeasureError(f"the event at {t_event:g} lies outside the record ({time[0]:g} to {time[-1]:g})")

    low, high = final - abs(final) * band, final + abs(final) * band
    after = time >= t_event - _slack(time)
    time, value = time[after], value[after]
    outside = (value < low) | (value > high)
    if outside[-1]:
        raise MeasureError(f"the waveform is still outside {low:g} to {high:g} at the end of the record")
    if not np.any(outside):
        return 0.0

    # Interpolate the last entry into the band.
    last = int(np.flatnonzero(outside)[-1])
    edge = high if value[last] > high else low
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - t_event, 0.0))


def first_crossing(time, value, level, t_start, falling):
    time, value = _record(time, value)
    _finite(level, t_start)
    if not time[0] - _slack(time) <= t_start < time[-1]:
        raise MeasureError(f"the search start {t_start:g} lies outside the record")

    above = value >= level
    sense = above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:]
    candidates = np.flatnonzero(sense & (time[1:] > t_start))
    if candidates.size == 0:
        raise MeasureError(f"the waveform never {'falls below' if falling else 'rises to'} {level:g} after {t_start:g}")
    index = int(candidates[0])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def count_pulses(time, value, t_start, t_stop, rise_share, fall_share):
    # A pulse starts where the waveform rises through rise_share of its peak in
    # the window, and the next can start only after it has fallen below
    # fall_share of that peak, so ripple on a plateau is not counted twice.
    if not 0 < fall_share < rise_share < 1:
        raise MeasureError(f"the shares {fall_share:g} and {rise_share:g} must satisfy 0 < fall < rise < 1")
    _, part = window(time, value, t_start, t_stop)
    peak = float(part.max())
    if peak <= 0 or -float(part.min()) > peak:
        raise MeasureError(f"the waveform peaks at {peak:g} between {t_start:g} and {t_stop:g}: no pulse, or its sign is reversed")

    pulses, high = 0, False
    for sample in part:
        if not high and sample >= rise_share * peak:
            pulses, high = pulses + 1, True
        elif high and sample < fall_share * peak:
            high = False
    return pulses


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def largest_deviation(values, target):
    values = np.asarray(values, dtype=float)
    _finite(target)
    if values.size == 0:
        raise MeasureError("no values to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the values hold NaN or infinity")
    return float(np.max(np.abs(values - target)))


def largest_step(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a step needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the values hold NaN or infinity")
    return float(np.max(np.abs(np.diff(values))))


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def temperature_sweep(temps, values, least, what):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.size < least or values.shape != temps.shape:
        raise MeasureError(f"{what} needs at least {least} temperatures, each with one value ({temps.size} and {values.size} given)")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise MeasureError("the sweep holds NaN or infinity")
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("the temperatures are unsorted or repeated")
    return temps, values


def box_drift_ppm(temps, vref):
    temps, vref = temperature_sweep(temps, vref, 3, "a drift")
    if not temps[0] <= ROOM_C <= temps[-1]:
        raise MeasureError(f"the sweep {temps[0]:g} to {temps[-1]:g} C does not contain {ROOM_C:g} C")

    room = float(np.interp(ROOM_C, temps, vref))
    if room <= 0:
        raise MeasureError(f"VREF at {ROOM_C:g} C is {room:g} V")
    return float((vref.max() - vref.min()) / (room * (temps[-1] - temps[0])) * 1e6)


# ------------------------------------------------------------------------------
# Core terms
# ------------------------------------------------------------------------------

def thermal_voltage(temp_c):
    _finite(temp_c)
    if temp_c <= -KELVIN:
        raise MeasureError(f"{temp_c:g} C is below absolute zero")
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def inversion_coefficient(ids, gm, gmb, temp_c):
    # EKV: gm n VT / ID = 2 / (1 + sqrt(1 + 4 IC)), which is ID / I_spec with
    # I_spec = 2 n mu Cox VT^2 W / L. The slope factor n = 1 + gmb / gm comes
    # from the device's operating point. The model's own gain factor (beff)
    # is not used, because it carries the bias-dependent mobility and gave
    # inversion levels that fell as the current rose.
    _finite(ids, gm, gmb)
    if ids <= 0 or gm <= 0 or gmb < 0:
        raise MeasureError(f"no inversion coefficient from ids {ids:g}, gm {gm:g}, gmb {gmb:g}")
    slope = 1 + gmb / gm
    efficiency = gm * slope * thermal_voltage(temp_c) / ids
    if not 0 < efficiency <= 1.02:
        raise MeasureError(f"gm n VT / ID = {efficiency:.4f} lies outside the weak-inversion limit of 1")
    efficiency = min(efficiency, 1.0)
    return ((2 / efficiency - 1) ** 2 - 1) / 4


def chord_slope(temps, values):
    temps, values = temperature_sweep(temps, values, 2, "a slope")
    return float((values[-1] - values[0]) / (temps[-1] - temps[0]))


def bow(temps, values):
    # Largest distance from the chord through the end points, signed so that
    # a value above the chord is positive.
    temps, values = temperature_sweep(temps, values, 2, "a bow")
    slope = chord_slope(temps, values)
    distance = values - (values[0] + slope * (temps - temps[0]))
    return float(distance[np.argmax(np.abs(distance))])


def translinear_product(current_in, current_floating, current_follower, current_output):
    # Up-down loop: I_in I_3 / (I_F I_4) is fixed by the sizes in weak inversion.
    _finite(current_in, current_floating, current_follower, current_output)
    if min(current_in, current_floating, current_follower, current_output) <= 0:
        raise MeasureError("every loop current must be positive")
    return current_in * current_floating / (current_follower * current_output)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def _codes(vrefs_by_code):
    if sorted(vrefs_by_code) != list(range(TRIM_CODES)):
        missing = sorted(set(range(TRIM_CODES)) - set(vrefs_by_code))
        raise MeasureError(f"codes 0 to {TRIM_CODES - 1} are needed exactly once (missing: {missing or 'none'}, "
                           f"given {len(vrefs_by_code)})")
    values = [float(vrefs_by_code[code]) for code in range(TRIM_CODES)]
    if not all(map(math.isfinite, values)):
        raise MeasureError("a code's VREF is NaN or infinite")
    return values


def nearest_code(vrefs_by_code, target):
    values = _codes(vrefs_by_code)
    _finite(target)

    # Codes need not be monotonic, so every one is compared. A tie keeps the lower code.
    best = 0
    for code in range(1, TRIM_CODES):
        if abs(values[code] - target) < abs(values[best] - target):
            best = code
    return best


def step_max_lsb(vrefs_by_code, middle_code=16):
    values = _codes(vrefs_by_code)
    lsb = LSB_FRACTION * values[middle_code]
    if lsb <= 0:
        raise MeasureError(f"VREF at code {middle_code} is {values[middle_code]:g} V, so no LSB follows from it")
    return largest_step(values) / lsb


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def largest_difference(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise MeasureError(f"two series of equal length are needed ({first.size} and {second.size} given)")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("the series hold NaN or infinity")
    return float(np.max(np.abs(first - second)))
