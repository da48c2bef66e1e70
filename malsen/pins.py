"""Figures of the timing bench, read from what its deck wrote in the run folder."""
import sys

import numpy as np

from malsen import checks, measure
from malsen.post import _folder, _vdd
from malsen.waves import MeasurementError, column, crossings, interpolate, print_figures, read, window

US = 1e-6
TOLERANCE_V = 1e-3
LOAD_A = 10e-6
VREF_EXTRA_KOHM = 100.0
EN_LOW_NS = (5000, 1000, 200, 50, 20, 10, 5, 2, 1)
WAKE_LIMIT_S = 20 * US


def ramp_trips(t, div, bod, vdd):
    """DIV where BOD rises on the slow ramp down and where it falls on the ramp back up."""
    fall = interpolate(t, div, one_crossing(t, bod, vdd / 2, 1, 15 * US, 40 * US))
    rise = interpolate(t, div, one_crossing(t, bod, vdd / 2, -1, 40 * US, 70 * US))
    return fall, rise


def one_crossing(t, v, level, direction, start, stop):
    """The single time in start to stop where v crosses level in the given direction."""
    inside = window(t, start, stop)
    times = crossings(t[inside], v[inside], level, direction)
    if len(times) != 1:
        raise MeasurementError(f"{len(times)} crossings of {level:g} V between {start:g} and {stop:g}, expected one")
    return times[0]


def transition_time(t, v, low, high, direction, start, stop):
    """10 to 90 % time of the one edge between low and high, rising (+1) or falling (-1)."""
    if high <= low:
        raise MeasurementError("the high level must lie above the low level")
    span = high - low
    levels = (low + 0.1 * span, low + 0.9 * span)
    first, last = levels if direction == 1 else levels[::-1]
    return one_crossing(t, v, last, direction, start, stop) - one_crossing(t, v, first, direction, start, stop)


def delay(t, node, trip, node_direction, flag, flag_level, flag_direction, start, stop):
    """Time from the node crossing its trip to the flag crossing its level."""
    cause = one_crossing(t, node, trip, node_direction, start, stop)
    effect = one_crossing(t, flag, flag_level, flag_direction, start, stop)
    if effect < cause:
        raise MeasurementError(f"the flag moved at {effect:g}, before the node crossed {trip:g} V at {cause:g}")
    return effect - cause


def output_resistance(t, v, quiet, loaded, current):
    """Change of v from the quiet to the loaded window over the current driven into the pin."""
    if current == 0:
        raise MeasurementError("no load current")
    change = float(np.mean(v[window(t, *loaded)]) - np.mean(v[window(t, *quiet)]))
    resistance = change / current
    if resistance <= 0:
        raise MeasurementError(f"the pin moved by {change * 1e3:.3g} mV against a load of {current * 1e6:.3g} uA")
    return resistance


def _check_settled(t, v, start, stop):
    tail = window(t, stop - 0.2 * (stop - start), stop)
    moved = float(np.ptp(v[tail]))
    if moved > 0.1 * TOLERANCE_V:
        raise MeasurementError(f"VOUT moves by {moved * 1e3:.3g} mV at the end of the level before {stop:g}")


def range_change_times(t, selected, vout, vdd):
    """Time from each RANGE edge to VOUT within 1 mV of its next level, keyed 'up' and 'down'."""
    edges = sorted([(time, "up") for time in crossings(t, selected, vdd / 2, 1)]
                   + [(time, "down") for time in crossings(t, selected, vdd / 2, -1)])
    if [name for _, name in edges] != ["up", "down"]:
        raise MeasurementError(f"RANGE edges {[name for _, name in edges]}, expected one up and then one down")
    times = {}
    stops = [edges[1][0], float(t[-1])]
    for (start, name), stop in zip(edges, stops):
        _check_settled(t, vout, start, stop)
        times[name] = measure.settling_time(t, vout, start, stop, TOLERANCE_V)
    return times


def en_low_run(t, en, ready, vout, bod, vdd):
    """EN-low width of a run, and whether that pulse cleared ready and was followed by a
    full delay and a wake on a healthy rail with no BOD pulse."""
    rises = crossings(t, en, vdd / 2, 1)
    falls = crossings(t, en, vdd / 2, -1)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasurementError("expected EN high, one low pulse and high again")
    first_delay = one_crossing(t, ready, vdd / 2, 1, rises[0], falls[0]) - rises[0]
    cleared = bool(np.any(ready[window(t, falls[0], rises[1] + 0.5 * first_delay)] < vdd / 2))
    returns = crossings(t[t >= rises[1]], ready[t >= rises[1]], vdd / 2, 1)
    again = bool(returns) and returns[0] - rises[1] >= 0.5 * first_delay
    wake = checks.wake_time(t, vout, bod, vdd, rises[1], float(t[-1]), bod_high_expected=False)
    flagged = bool(np.any(bod[t >= falls[0]] > vdd / 2))
    return rises[1] - falls[0], cleared and again and not flagged and wake <= WAKE_LIMIT_S


def shortest_good_pulse(results):
    """Shortest width from which every longer pulse tried also behaved, from (width, good) pairs."""
    if not results:
        raise MeasurementError("no EN-low runs")
    ordered = sorted(results, reverse=True)
    if not ordered[0][1]:
        raise MeasurementError(f"even the longest EN-low pulse ({ordered[0][0]:g}) misbehaved")
    shortest = ordered[0][0]
    for width, good in ordered[1:]:
        if not good:
            break
        shortest = width
    return shortest


def timing(folder, vdd):
    figures = {}
    w = read(folder / "timing_bod.dat")
    t = column(w, "time")
    div = column(w, "v(xdut.div)")
    bod = column(w, "v(bod)")
    half = vdd / 2

    # trips read on the slow ramps, then delays from div crossing them on the steps
    fall_v, rise_v = ramp_trips(t, div, bod, vdd)
    figures["ramp_fall_v"] = fall_v
    figures["ramp_rise_v"] = rise_v
    figures["bod_delay_rise_ns"] = delay(t, div, fall_v, -1, bod, half, 1, 69.9 * US, 79.9 * US) * 1e9
    figures["bod_delay_fall_ns"] = delay(t, div, rise_v, 1, bod, half, -1, 79.9 * US, 89.9 * US) * 1e9
    figures["bod_rise_ns"] = transition_time(t, bod, 0.0, vdd, 1, 69.9 * US, 79.9 * US) * 1e9
    figures["bod_fall_ns"] = transition_time(t, bod, 0.0, vdd, -1, 79.9 * US, 89.9 * US) * 1e9

    # the same ramps with 100 kOhm more in series with vref
    w_vref = read(folder / "timing_vref.dat")
    fall_far, rise_far = ramp_trips(column(w_vref, "time"), column(w_vref, "v(xdut.div)"), column(w_vref, "v(bod)"), vdd)
    figures["vref_fall_uv_per_kohm"] = (fall_far - fall_v) / VREF_EXTRA_KOHM * 1e6
    figures["vref_rise_uv_per_kohm"] = (rise_far - rise_v) / VREF_EXTRA_KOHM * 1e6

    # 10 uA into bod held low, then out of bod held high
    figures["bod_low_kohm"] = output_resistance(t, bod, (89 * US, 90 * US), (94 * US, 95 * US), LOAD_A) / 1e3
    figures["bod_high_kohm"] = output_resistance(t, bod, (104 * US, 105 * US), (109 * US, 110 * US), -LOAD_A) / 1e3

    # the supply's branch current flows into its positive node
    figures["idd_en_high_ua"] = -float(np.mean(column(w, "i(vdd)")[window(t, 10 * US, 15 * US)])) * 1e6
    vref = column(w, "v(vref)")
    rest = float(np.mean(vref[window(t, 65 * US, 69 * US)]))
    figures["vref_kick_mv"] = float(np.max(np.abs(vref[window(t, 69.9 * US, 89.9 * US)] - rest))) * 1e3

    w = read(folder / "timing_range.dat")
    times = range_change_times(column(w, "time"), column(w, "v(range)"), column(w, "v(vout)"), vdd)
    figures["range_up_ns"] = times["up"] * 1e9
    figures["range_down_ns"] = times["down"] * 1e9

    results = []
    for width in EN_LOW_NS:
        w = read(folder / f"timing_en_low_{width}.dat")
        low, good = en_low_run(column(w, "time"), column(w, "v(en)"), column(w, "v(xdut.ready)"),
                               column(w, "v(vout)"), column(w, "v(bod)"), vdd)
        print(f"en low {low * 1e9:.2f} ns: {'good' if good else 'misbehaved'}", file=sys.stderr)
        results.append((low, good))
    figures["en_low_min_ns"] = shortest_good_pulse(results) * 1e9
    figures["en_low_shortest_tried_ns"] = min(low for low, _ in results) * 1e9
    return figures


def main(argv):
    return print_figures("timing", lambda: timing(_folder(), _vdd()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
