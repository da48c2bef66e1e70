import numpy as np

from malsen.waves import MeasurementError, crossings, interpolate, window


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError("empty or non-finite input")


def fit_line(x, y):
    """Slope and intercept of the least-squares line of y over x."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    _finite(x, y)
    if len(x) != len(y) or len(x) < 3:
        raise MeasurementError("a line fit needs three or more paired points")
    if np.ptp(x) == 0:
        raise MeasurementError("x does not move")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def line_deviation(x, y):
    """Largest distance of y from its least-squares line over x."""
    slope, intercept = fit_line(x, y)
    x = np.asarray(x, float)
    return float(np.max(np.abs(np.asarray(y, float) - (slope * x + intercept))))


def ratio_error_pct(divided, pin, ideal):
    """Divided node over the pin voltage against the ideal ratio, in percent."""
    if pin <= 0 or not 0 < ideal < 1:
        raise MeasurementError(f"ratio of {divided} over {pin} against {ideal} is undefined")
    return (divided / pin / ideal - 1.0) * 100.0


def settling_time(t, v, start, stop, tolerance, final=None):
    """Time from start until v enters final +/- tolerance for good, up to stop.

    final defaults to the value at stop. A record that is still outside the band
    at stop has not settled, and is an error.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    _finite(t, v)
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    inside = window(t, start, stop)
    times = t[inside]
    values = v[inside]
    if final is None:
        final = interpolate(t, v, stop)
    error = np.abs(values - final)
    if error[-1] > tolerance:
        raise MeasurementError(f"not settled by {stop:g}")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # entry into the band between the last sample outside it and the next one
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - tolerance) / (e0 - e1)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def worst(values, sense):
    """The largest (sense='max') or smallest (sense='min') of named figures."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    pick = max if sense == "max" else min
    if sense not in ("max", "min"):
        raise ValueError("sense must be max or min")
    name = pick(values, key=values.get)
    return name, values[name]


def trip(t, flag, node, level, direction, start, stop, ramp):
    """Node voltage where flag crosses level once in the window, and the ramp's slope.

    The slope is the line fitted to the node over the ramp, because the flag's own
    kickback bends the node at the crossing itself.
    """
    inside = window(t, start, stop)
    times = crossings(t[inside], flag[inside], level, direction)
    if len(times) != 1:
        raise MeasurementError(f"{len(times)} flag crossings between {start:g} and {stop:g}, expected one")
    on_ramp = window(t, *ramp)
    if np.count_nonzero(on_ramp) < 3:
        raise MeasurementError("too few samples on the ramp for a slope")
    slope = float(np.polyfit(t[on_ramp], node[on_ramp], 1)[0])
    return interpolate(t, node, times[0]), slope


def rate_corrected(first, second):
    """Trip at zero slope from two (voltage, slope) readings at unequal slopes.

    The flag lags the node by a delay d, so a reading is v0 + slope * d.
    """
    (v1, r1), (v2, r2) = first, second
    if r1 == 0 or r2 == 0 or (r1 > 0) != (r2 > 0):
        raise MeasurementError("both readings need a slope of the same sign")
    if abs(r1 - r2) < 0.2 * max(abs(r1), abs(r2)):
        raise MeasurementError("slopes too close to separate the delay")
    delay = (v1 - v2) / (r1 - r2)
    return v2 - r2 * delay, delay


def hysteresis(rising, falling, held_low, held_high):
    """Rising minus falling trip, negative unless the flag kept both states at the midpoint."""
    width = rising - falling
    if held_low and held_high:
        return width
    return -max(abs(width), 1e-6)
