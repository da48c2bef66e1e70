"""Figures and failed checks of the power-on reset benches, read from what each deck wrote in its run folder."""
import sys

import numpy as np

from malsen import checks, measure, post
from malsen.waves import MeasurementError, column, crossings, print_figures, read, window

RAMPS = ("ramp_1u_en_low", "ramp_1u_en_tied", "ramp_100u_en_low", "ramp_100u_en_tied",
         "ramp_10m_en_low", "ramp_10m_en_tied")
DELAY_RAMP = "ramp_1u_en_tied"
VREF_HELD = ("vref_0", "vref_100m")
RECORDS = RAMPS + ("trip", "ripple", "dip", "sag", "collapse", "vref_late") + VREF_HELD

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
# by that long before it counts as high at low AVDD
RESPONSE_US = 2.0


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


def high_at_low_avdd(name, w, level=None, excluded=None):
    """POR_N above level, or above AVDD/2 by default, with AVDD from 0.7 to 1.5 V, once
    the response time has run since AVDD was last at 1.5 V or above."""
    t = w["t"]
    avdd = w["avdd"]
    threshold = avdd / 2 if level is None else level
    responded = t - checks._last_event(t, avdd >= LOW_AVDD_V) > RESPONSE_US * 1e-6
    mask = (avdd >= post.POR_DEFINED_AVDD_V) & (avdd < LOW_AVDD_V) & (w["por_n"] > threshold) & responded
    if excluded is not None:
        mask &= ~excluded
    label = "AVDD/2" if level is None else f"{level:g} V"
    return [f"{name}: POR_N above {label} with AVDD below {LOW_AVDD_V:g} V, {_span(start, stop)}"
            for start, stop in checks._intervals(t, mask)]


def low_when_due(name, w, vdd, rise):
    """Stretches where POR_N is low with AVDD at 1.7 V or above, once the longest delay has run
    since AVDD passed the rising threshold with a valid VREF."""
    t = w["t"]
    avdd = w["avdd"]
    supply = checks.supply_valid(vdd)
    # The clock starts at 1.7 V where the threshold is above it, so a reset that
    # cannot release on a supply at its minimum fails. Only a fall below 1.5 V
    # restarts it, because ripple on a 1.7 V supply crosses 1.7 V every period.
    level = min(rise, supply)
    passed = checks._last_event(t, _passes(avdd, level, min(LOW_AVDD_V, level)))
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


def dip_checks(name, w, vdd, rise):
    t = w["t"]
    start, stop = _only_excursion(name, w, vdd - checks.SAG_DROP_V)
    back = [time for time in crossings(t, w["avdd"], rise, 1) if time > start]
    end = stop + checks.SAG_RECOVERY_US * 1e-6
    if not back or end > t[-1]:
        raise MeasurementError(f"por_{name}: the record ends before AVDD has recovered from the dip")
    lines = []

    # reset through the dip
    inside = window(t, start, back[0])
    excluded = None
    if np.all(_high(w, "por_n")[inside]):
        lines.append(f"{name}: POR_N not asserted in the AVDD dip at {start * 1e6:.2f} us")
        excluded = (t >= start) & (t <= back[0])
    else:
        releases = [time for time in post.por_releases(t, w["avdd"], w["por_n"]) if time > start]
        if releases and releases[0] < back[0] + DELAY_MIN_US * 1e-6:
            lines.append(f"{name}: POR_N high again {(releases[0] - back[0]) * 1e6:.2f} us after AVDD"
                         f" came back above {rise:.4f} V")

    # bod held from before the dip until its recovery has run
    held = window(t, start - checks.SAG_LEAD_US * 1e-6, end)
    states = _high(w, "bod")[held]
    if not states[0]:
        lines.append(f"{name}: BOD not high before the AVDD dip at {start * 1e6:.2f} us, so its hold is not judged")
    elif not np.all(states):
        lines.append(f"{name}: BOD changed through the AVDD dip at {start * 1e6:.2f} us")

    lines += high_at_low_avdd(name, w, excluded=excluded)
    return lines + _low_lines(name, low_when_due(name, w, vdd, rise))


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


def collapse_checks(name, w, vdd, rise):
    t = w["t"]
    start, stop = _only_excursion(name, w, post.POR_DEFINED_AVDD_V)
    lines = high_at_low_avdd(name, w)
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
    return lines + _low_lines(name, low_when_due(name, w, vdd, rise))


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


def failed_checks(records, vdd, rise):
    lines = []
    for name in RAMPS:
        lines += ramp_checks(name, records[name], vdd, rise)
    trip = records["trip"]
    lines += high_at_low_avdd("trip", trip) + _low_lines("trip", low_when_due("trip", trip, vdd, rise))
    lines += ripple_checks("ripple", records["ripple"], vdd, rise)
    lines += dip_checks("dip", records["dip"], vdd, rise)
    lines += sag_checks("sag", records["sag"], vdd)
    lines += collapse_checks("collapse", records["collapse"], vdd, rise)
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


def por(folder):
    """Failed checks and figures of the por bench. A reset that never releases on the trip
    ramps, on the delay ramp or alone has no falling threshold, delay or current to print,
    and counts a failed check for it instead."""
    vdd = post._vdd()
    records = {name: _record(folder, name) for name in RECORDS}
    iq = supply_current(read(folder / "por_iq.dat"), vdd)
    trip = records["trip"]
    ramps = _trip_ramps(trip["t"], trip["avdd"])
    rise = _trip(trip["t"], trip["avdd"], ramps, trip["above"], 1)
    lines = failed_checks(records, vdd, rise)
    figures = {"rise_v": rise}
    try:
        fall = _trip(trip["t"], trip["avdd"], ramps, trip["por_n"], -1)
        figures.update(fall_v=fall, hyst_mv=(rise - fall) * 1e3)
    except MeasurementError as error:
        lines.append(f"trip: no falling threshold on POR_N ({error})")
    delay = release_delay(DELAY_RAMP, records[DELAY_RAMP], rise)
    if delay is None:
        lines.append(f"{DELAY_RAMP}: POR_N never released, so there is no delay")
    else:
        figures["delay_us"] = delay * 1e6
    if iq is None:
        lines.append("iq: the lone reset has not released before the current window")
    else:
        figures["iq_ua"] = iq * 1e6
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
