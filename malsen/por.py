"""Figures and failed checks of the power-on reset benches, read from what each deck wrote in its run folder."""
import sys

import numpy as np

from malsen import checks, measure, post
from malsen.waves import MeasurementError, column, crossings, print_figures, read, window

RAMPS = ("ramp_1u_en_low", "ramp_1u_en_tied", "ramp_100u_en_low", "ramp_100u_en_tied",
         "ramp_10m_en_low", "ramp_10m_en_tied")
DELAY_RAMP = "ramp_1u_en_tied"
VREF_HELD = ("vref_0", "vref_100m")
# depth below the falling threshold and time held there, volts and microseconds
SHALLOW = {"shallow_100m": (0.100, 2.0), "shallow_50m": (0.050, 5.0)}
DEEP = ("deep_750m_fast", "deep_750m_slow", "deep_700m_fast", "deep_700m_slow")
COLLAPSES = ("collapse", "collapse_500m", "collapse_300m", "collapse_slow")
RECORDS = (RAMPS + ("trip", "ripple", "dip", "sag", "vref_late") + VREF_HELD + tuple(SHALLOW) + DEEP
           + COLLAPSES)

COLUMNS = {"t": "time", "avdd": "v(avdd)", "vref": "v(vref)", "vsense": "v(vsense)", "bod": "v(bod)",
           "por_n": "v(por_n)", "above": "v(xdut.xpor.above)", "ready": "v(xdut.ready)"}

LOW_AVDD_V = 1.5
RAMP_LOW_V = 0.2
VREF_PRESENT_V = 0.3
# vref counts as valid within 5 % of 0.4 V, above the presence check at 3/16 of 1.9 V
VREF_VALID_V = 0.38
DELAY_MIN_US = 5.0
DELAY_MAX_US = 50.0
TRIP_FLOOR_V = 1.0
# ngspice can take steps so short near an edge that AVDD reads unchanged between
# two samples of one ramp, so pieces of a ramp closer than this are joined
RAMP_JOIN_US = 1.0
IQ_WINDOW_US = 50.0
# a dip shorter than 2 us need not assert POR_N, so POR_N may lag a falling AVDD
# by that long before it counts as high at low AVDD on a ramp
RESPONSE_US = 2.0
DEEP_AVDD_V = 1.2
DEEP_RESPONSE_US = 1.0
DEPTH_TOLERANCE_MV = 2.0
HOLD_TOLERANCE_US = 0.05
PEAK_WINDOW_US = 1.0


def _record(folder, name):
    waves = read(folder / f"por_{name}.dat")
    return {key: column(waves, label) for key, label in COLUMNS.items()}


def _high(w, key):
    return w[key] > w["avdd"] / 2


def _reaches(v, level):
    """Samples where v comes to level or above, counting the first sample if it starts there."""
    at = v >= level
    return np.concatenate(([at[0]], at[1:] & ~at[:-1]))


def _passes(v, level, rearm):
    """Samples where v comes to level or above for the first time since it was below rearm."""
    events = np.zeros(len(v), bool)
    armed = True
    for i, value in enumerate(v):
        if value < rearm:
            armed = True
        elif armed and value >= level:
            events[i] = True
            armed = False
    return events


def _span(start, stop):
    return f"{start * 1e6:.2f} to {stop * 1e6:.2f} us"


def _only_excursion(name, w, level):
    """Start and end of the one stretch where AVDD falls back below level after reaching it."""
    t = w["t"]
    reached = np.nonzero(w["avdd"] >= level)[0]
    if len(reached) == 0:
        raise MeasurementError(f"por_{name}: AVDD never reaches {level:g} V")
    below = (t >= t[reached[0]]) & (w["avdd"] < level)
    spans = checks._intervals(t, below)
    if len(spans) != 1:
        raise MeasurementError(f"por_{name}: {len(spans)} AVDD excursions below {level:g} V, expected one")
    return spans[0]


def _ramps(t, avdd):
    runs = []
    for start, end, sign in post._moving_runs(t, avdd, step=0.0):
        if runs and runs[-1][2] == sign and start - runs[-1][1] < RAMP_JOIN_US * 1e-6:
            runs[-1] = (runs[-1][0], end, sign)
        else:
            runs.append((start, end, sign))
    return runs


def _trip_ramps(t, avdd):
    """The four trip ramps above the floor, each with the time the next one starts."""
    runs = [run for run in _ramps(t, avdd) if np.interp(run[0], t, avdd) > TRIP_FLOOR_V]
    if sorted(sign for _, _, sign in runs) != [-1, -1, 1, 1]:
        raise MeasurementError(f"{len(runs)} AVDD ramps above {TRIP_FLOOR_V:g} V, expected two up and two down")
    return post._until_next(runs, t)


def _trip(t, avdd, ramps, flag, direction):
    """Threshold where flag follows AVDD on the ramps in one direction, corrected to zero
    rate from their two rates."""
    readings = [measure.trip(t, flag - avdd / 2, avdd, 0.0, sign, start, stop, (start, end))
                for start, end, sign, stop in ramps if sign == direction]
    threshold, _ = measure.rate_corrected(*readings)
    return threshold


def trips(t, avdd, above, por_n):
    """Rising threshold where the comparator decides and falling threshold where POR_N is
    asserted again, each corrected to zero rate from two ramp rates."""
    ramps = _trip_ramps(t, avdd)
    return _trip(t, avdd, ramps, above, 1), _trip(t, avdd, ramps, por_n, -1)


def release_delay(name, w, rise):
    """Time from AVDD passing rise to POR_N's first release, or None if POR_N never rises."""
    passed = crossings(w["t"], w["avdd"], rise, 1)
    if not passed:
        raise MeasurementError(f"por_{name}: AVDD never passes the rising threshold {rise:.4f} V")
    releases = post.por_releases(w["t"], w["avdd"], w["por_n"])
    return releases[0] - passed[0] if releases else None


def high_at_low_avdd(name, w, level=None):
    """POR_N above level, or above AVDD/2 by default, with AVDD from 0.7 to 1.5 V, once
    the response time has run since AVDD was last at 1.5 V or above."""
    t = w["t"]
    avdd = w["avdd"]
    threshold = avdd / 2 if level is None else level
    responded = t - checks._last_event(t, avdd >= LOW_AVDD_V) > RESPONSE_US * 1e-6
    mask = (avdd >= post.POR_DEFINED_AVDD_V) & (avdd < LOW_AVDD_V) & (w["por_n"] > threshold) & responded
    label = "AVDD/2" if level is None else f"{level:g} V"
    return [f"{name}: POR_N above {label} with AVDD below {LOW_AVDD_V:g} V, {_span(start, stop)}"
            for start, stop in checks._intervals(t, mask)]


def low_when_due(name, w, vdd, rise, restart=LOW_AVDD_V):
    """Stretches where POR_N is low with AVDD at 1.7 V or above, once the longest delay has run
    since AVDD passed the rising threshold with a valid VREF."""
    t = w["t"]
    avdd = w["avdd"]
    supply = checks.supply_valid(vdd)
    # The clock starts at 1.7 V where the threshold is above it, so a reset that
    # cannot release on a supply at its minimum fails. Only a fall below 1.5 V
    # restarts it, because ripple on a 1.7 V supply crosses 1.7 V every period.
    # A record with one dip and no ripple restarts it at the dip instead.
    level = min(rise, supply)
    passed = checks._last_event(t, _passes(avdd, level, min(restart, level)))
    valid = checks._last_event(t, _reaches(w["vref"], VREF_VALID_V))
    clock = np.maximum(passed, valid)
    due = (w["vref"] >= VREF_VALID_V) & (avdd >= supply) & (t - clock >= DELAY_MAX_US * 1e-6)
    if not np.any(due):
        raise MeasurementError(f"por_{name}: the record ends before POR_N is due")
    return checks._intervals(t, due & ~_high(w, "por_n"))


def _low_lines(name, spans):
    return [f"{name}: POR_N low with AVDD at 1.7 V or above after the delay, {_span(start, stop)}"
            for start, stop in spans]


def ramp_checks(name, w, vdd, rise):
    lines = high_at_low_avdd(name, w, level=RAMP_LOW_V)
    lines += _low_lines(name, low_when_due(name, w, vdd, rise))
    delay = release_delay(name, w, rise)
    if delay is not None and not DELAY_MIN_US <= delay * 1e6 <= DELAY_MAX_US:
        lines.append(f"{name}: release delay {delay * 1e6:.2f} us, outside {DELAY_MIN_US:g} to {DELAY_MAX_US:g} us")
    return lines


def ripple_checks(name, w, vdd, rise):
    """POR_N must never fall under the ripple once released; until then it must release in time."""
    t = w["t"]
    lines = high_at_low_avdd(name, w)
    releases = post.por_releases(t, w["avdd"], w["por_n"])
    spans = low_when_due(name, w, vdd, rise)
    if releases:
        spans = [(start, stop) for start, stop in spans if start < releases[0]]
        for fall in crossings(t, w["por_n"] - w["avdd"] / 2, 0.0, -1):
            if fall > releases[0]:
                lines.append(f"{name}: POR_N fell under the ripple at {fall * 1e6:.2f} us")
    return lines + _low_lines(name, spans)


def _event(name, w, vdd, rise):
    """Start of the one AVDD dip or collapse in a record, and the time AVDD is back above
    the rising threshold after it."""
    t = w["t"]
    start, _ = _only_excursion(name, w, vdd - checks.SAG_DROP_V)
    back = [time for time in crossings(t, w["avdd"], rise, 1) if time > start]
    if not back or back[0] + DELAY_MAX_US * 1e-6 > t[-1]:
        raise MeasurementError(f"por_{name}: the record ends before the release is due after the AVDD event")
    return start, back[0]


def event_checks(name, w, vdd, rise):
    """POR_N through one AVDD dip or collapse. It must be asserted in the event, low from
    1 us after AVDD falls below 1.2 V, and released once, 5 to 50 us after AVDD is back
    above the rising threshold. Below 0.7 V its level is not judged."""
    t = w["t"]
    avdd = w["avdd"]
    start, back = _event(name, w, vdd, rise)
    earliest = back + DELAY_MIN_US * 1e-6
    latest = back + DELAY_MAX_US * 1e-6
    defined = avdd >= post.POR_DEFINED_AVDD_V
    high = _high(w, "por_n")
    deep = [time for time in crossings(t, avdd, DEEP_AVDD_V, -1) if start <= time < back]
    asserted = np.nonzero(defined & ~high & (t >= start) & (t < earliest))[0]
    if not deep and len(asserted) == 0:
        return [f"{name}: POR_N not asserted in the AVDD dip at {start * 1e6:.2f} us"]

    # held low until the least delay has run
    held = np.zeros(len(t), bool)
    if deep:
        held |= t >= deep[0] + DEEP_RESPONSE_US * 1e-6
    if len(asserted):
        held |= t >= t[asserted[0]]
    held &= defined & (t < earliest)
    lines = []
    for first, last in checks._intervals(t, held & high):
        if first >= back:
            lines.append(f"{name}: POR_N high again {(first - back) * 1e6:.2f} us after AVDD came back above"
                         f" {rise:.4f} V")
        elif deep:
            lines.append(f"{name}: POR_N above AVDD/2 after AVDD fell below {DEEP_AVDD_V:g} V at"
                         f" {deep[0] * 1e6:.2f} us, {_span(first, last)}")
        else:
            lines.append(f"{name}: POR_N pulse in the AVDD dip, {_span(first, last)}")
    if high[int(np.searchsorted(t, earliest))]:
        return lines

    # one release inside the delay window
    releases = [time for time in post.por_releases(t, avdd, w["por_n"]) if time >= earliest]
    if not releases:
        return lines + [f"{name}: POR_N not released after AVDD came back above {rise:.4f} V"]
    if releases[0] > latest:
        lines.append(f"{name}: POR_N released {(releases[0] - back) * 1e6:.2f} us after AVDD came back above"
                     f" {rise:.4f} V, later than {DELAY_MAX_US:g} us")
    for fall in crossings(t, w["por_n"] - avdd / 2, 0.0, -1):
        if fall > releases[0]:
            lines.append(f"{name}: POR_N fell again at {fall * 1e6:.2f} us after its release")
    return lines


def _due_lines(name, w, vdd, rise):
    return _low_lines(name, low_when_due(name, w, vdd, rise, restart=vdd - checks.SAG_DROP_V))


def dip_checks(name, w, vdd, rise):
    t = w["t"]
    start, stop = _only_excursion(name, w, vdd - checks.SAG_DROP_V)
    end = stop + checks.SAG_RECOVERY_US * 1e-6
    if end > t[-1]:
        raise MeasurementError(f"por_{name}: the record ends before AVDD has recovered from the dip")
    lines = event_checks(name, w, vdd, rise)

    # bod held from before the dip until its recovery has run
    held = window(t, start - checks.SAG_LEAD_US * 1e-6, end)
    states = _high(w, "bod")[held]
    if not states[0]:
        lines.append(f"{name}: BOD not high before the AVDD dip at {start * 1e6:.2f} us, so its hold is not judged")
    elif not np.all(states):
        lines.append(f"{name}: BOD changed through the AVDD dip at {start * 1e6:.2f} us")
    return lines + _due_lines(name, w, vdd, rise)


def sag_checks(name, w, vdd):
    """Only ready is judged in the sag with fast edges."""
    t = w["t"]
    start, stop = _only_excursion(name, w, vdd - checks.SAG_DROP_V)
    end = stop + checks.SAG_RECOVERY_US * 1e-6
    if end > t[-1]:
        raise MeasurementError(f"por_{name}: the record ends before AVDD has recovered from the sag")
    held = window(t, start - checks.SAG_LEAD_US * 1e-6, end)
    if not np.all(_high(w, "ready")[held]):
        return [f"{name}: ready low in the AVDD sag at {start * 1e6:.2f} us"]
    return []


def dip_bottom(name, w, vdd):
    """Start and bottom of the record's one dip below the supply, and the stretches within
    1 mV of that bottom."""
    t = w["t"]
    start, stop = _only_excursion(name, w, vdd - checks.SAG_DROP_V)
    inside = window(t, start, stop)
    bottom = float(np.min(w["avdd"][inside]))
    return start, bottom, checks._intervals(t[inside], w["avdd"][inside] <= bottom + 1e-3)


def shallow_depth(name, w, vdd, fall, depth, hold_us):
    """Fail unless the record's one dip sits depth volts below fall and is held there for
    hold_us."""
    _, bottom, spans = dip_bottom(name, w, vdd)
    read = fall - bottom
    if abs(read - depth) > DEPTH_TOLERANCE_MV * 1e-3:
        raise MeasurementError(f"por_{name}: the dip reaches {bottom:.4f} V, {read * 1e3:.1f} mV below the falling"
                               f" threshold {fall:.4f} V, not {depth * 1e3:g} mV")
    held = spans[-1][1] - spans[0][0]
    if len(spans) != 1 or abs(held - hold_us * 1e-6) > HOLD_TOLERANCE_US * 1e-6:
        raise MeasurementError(f"por_{name}: the dip is held {held * 1e6:.2f} us at its depth, not {hold_us:g} us")


def shallow_checks(name, w, vdd, rise, fall):
    if fall is None:
        return [f"{name}: no falling threshold, so the dip below it is not judged"]
    shallow_depth(name, w, vdd, fall, *SHALLOW[name])
    return event_checks(name, w, vdd, rise) + _due_lines(name, w, vdd, rise)


def deep_checks(name, w, vdd, rise):
    return event_checks(name, w, vdd, rise) + _due_lines(name, w, vdd, rise)


def collapse_checks(name, w, vdd, rise):
    t = w["t"]
    start, _ = _only_excursion(name, w, vdd - checks.SAG_DROP_V)
    _, stop = _only_excursion(name, w, post.POR_DEFINED_AVDD_V)
    lines = event_checks(name, w, vdd, rise)
    before = start - checks.SAG_LEAD_US * 1e-6
    if not _high(w, "bod")[int(np.searchsorted(t, before))]:
        lines.append(f"{name}: BOD not high before the collapse at {start * 1e6:.2f} us, so the collapse is not judged")
    returned = [time for time in crossings(t, w["avdd"], checks.RECEIVER_AVDD_V, 1) if time > stop]
    if not returned:
        raise MeasurementError(f"por_{name}: AVDD does not return from the collapse")
    healthy = w["vsense"] * 0.5 > checks.HEALTHY_TAP_V
    judged = (t >= returned[0]) & (w["avdd"] > checks.RECEIVER_AVDD_V) & healthy
    if not np.any(judged):
        raise MeasurementError(f"por_{name}: no healthy rail after the collapse")
    for first, last in checks._intervals(t, judged & _high(w, "bod")):
        lines.append(f"{name}: BOD high on a healthy rail after the collapse, {_span(first, last)}")
    return lines + _due_lines(name, w, vdd, rise)


def late_reference_checks(name, w, vdd, rise):
    """POR_N must wait for VREF and the least delay, and be high at the end; an unreleased
    end is reported once, as such."""
    t = w["t"]
    present = crossings(t, w["vref"], VREF_PRESENT_V, 1)
    if len(present) != 1:
        raise MeasurementError(f"por_{name}: VREF passes {VREF_PRESENT_V:g} V {len(present)} times, expected once")
    lines = high_at_low_avdd(name, w)
    earliest = present[0] + DELAY_MIN_US * 1e-6
    for release in post.por_releases(t, w["avdd"], w["por_n"]):
        if release < earliest:
            lines.append(f"{name}: POR_N released at {release * 1e6:.2f} us, before VREF passed"
                         f" {VREF_PRESENT_V:g} V and the least delay ({earliest * 1e6:.2f} us)")
    spans = low_when_due(name, w, vdd, rise)
    if not _high(w, "por_n")[-1]:
        lines.append(f"{name}: POR_N not high at the end of the record")
        spans = [(start, stop) for start, stop in spans if stop < t[-1]]
    return lines + _low_lines(name, spans)


def held_reference_checks(name, w):
    if np.max(w["vref"]) >= VREF_PRESENT_V:
        raise MeasurementError(f"por_{name}: VREF reaches {np.max(w['vref']):.3f} V, so it is not held low")
    mask = (w["avdd"] >= post.POR_DEFINED_AVDD_V) & _high(w, "por_n")
    return [f"{name}: POR_N high with VREF held at {np.max(w['vref']):.2f} V, {_span(start, stop)}"
            for start, stop in checks._intervals(w["t"], mask)]


def failed_checks(records, vdd, rise, fall):
    lines = []
    for name in RAMPS:
        lines += ramp_checks(name, records[name], vdd, rise)
    trip = records["trip"]
    lines += high_at_low_avdd("trip", trip) + _low_lines("trip", low_when_due("trip", trip, vdd, rise))
    lines += ripple_checks("ripple", records["ripple"], vdd, rise)
    lines += dip_checks("dip", records["dip"], vdd, rise)
    lines += sag_checks("sag", records["sag"], vdd)
    for name in SHALLOW:
        lines += shallow_checks(name, records[name], vdd, rise, fall)
    for name in DEEP:
        lines += deep_checks(name, records[name], vdd, rise)
    for name in COLLAPSES:
        lines += collapse_checks(name, records[name], vdd, rise)
    lines += late_reference_checks("vref_late", records["vref_late"], vdd, rise)
    for name in VREF_HELD:
        lines += held_reference_checks(name, records[name])
    return lines


def supply_current(waves, vdd):
    """Mean supply current of the reset alone over the end of its record, after its release,
    or None where it has not released by then."""
    t = column(waves, "time")
    avdd = column(waves, "v(avdd_alone)")
    por_n = column(waves, "v(por_n_alone)")
    # the supply's branch current flows into its positive node
    current = -column(waves, "i(vpor)")
    inside = window(t, t[-1] - IQ_WINDOW_US * 1e-6, t[-1])
    if np.any(np.abs(avdd[inside] - vdd) > 1e-3):
        raise MeasurementError("the lone reset's supply is not at the corner's own over the current window")
    if np.any(por_n[inside] <= avdd[inside] / 2):
        return None
    return float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def peak_current(waves, vdd):
    """Largest average of the lone reset's supply current over any 1 us from the end of its
    AVDD ramp, or None where it has not released within the record."""
    t = column(waves, "time")
    avdd = column(waves, "v(avdd_alone)")
    por_n = column(waves, "v(por_n_alone)")
    current = -column(waves, "i(vpor)")
    ramped = np.nonzero(np.abs(avdd - vdd) <= 1e-3)[0]
    if len(ramped) == 0:
        raise MeasurementError("the lone reset's supply never reaches the corner's own")
    start = float(t[ramped[0]])
    span = PEAK_WINDOW_US * 1e-6
    releases = [time for time in post.por_releases(t, avdd, por_n) if time > start]
    if not releases:
        return None
    if releases[0] + span > t[-1]:
        raise MeasurementError("the record ends within 1 us of the lone reset's release")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    # windows that start or end on a sample, so no sample is stepped over
    begins = np.concatenate((t, t - span))
    begins = begins[(begins >= start) & (begins <= t[-1] - span)]
    averages = (np.interp(begins + span, t, charge) - np.interp(begins, t, charge)) / span
    return float(np.max(averages))


def por(folder):
    """Failed checks and figures of the por bench. A reset that never releases on the trip
    ramps, on the delay ramp or alone has no falling threshold, delay or current to print,
    and counts a failed check for it instead."""
    vdd = post._vdd()
    records = {name: _record(folder, name) for name in RECORDS}
    alone = read(folder / "por_iq.dat")
    iq = supply_current(alone, vdd)
    peak = peak_current(alone, vdd)
    trip = records["trip"]
    ramps = _trip_ramps(trip["t"], trip["avdd"])
    rise = _trip(trip["t"], trip["avdd"], ramps, trip["above"], 1)
    lines = []
    figures = {"rise_v": rise}
    try:
        fall = _trip(trip["t"], trip["avdd"], ramps, trip["por_n"], -1)
        figures.update(fall_v=fall, hyst_mv=(rise - fall) * 1e3)
    except MeasurementError as error:
        fall = None
        lines.append(f"trip: no falling threshold on POR_N ({error})")
    lines = failed_checks(records, vdd, rise, fall) + lines
    delay = release_delay(DELAY_RAMP, records[DELAY_RAMP], rise)
    if delay is None:
        lines.append(f"{DELAY_RAMP}: POR_N never released, so there is no delay")
    else:
        figures["delay_us"] = delay * 1e6
    if iq is None:
        lines.append("iq: the lone reset has not released before the current window")
    else:
        figures["iq_ua"] = iq * 1e6
    if peak is not None:
        figures["iq_peak_ua"] = peak * 1e6
    for line in lines:
        print(f"failed check: {line}", file=sys.stderr)
    return {"errors": len(lines), **figures}


def trip(folder):
    waves = read(folder / "por_trip.dat")
    rise, fall = trips(column(waves, "time"), column(waves, "v(avdd)"), column(waves, "v(xpor.above)"),
                       column(waves, "v(por_n)"))
    return {"rise_v": rise, "fall_v": fall, "hyst_mv": (rise - fall) * 1e3}


def main(argv):
    if len(argv) == 1:
        return print_figures("por", lambda: por(post._folder()))
    if len(argv) == 2 and argv[1] == "trip":
        return print_figures("por_trip", lambda: trip(post._folder()))
    print("usage: python3 -m malsen.por [trip]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
