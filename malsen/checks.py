import numpy as np

from malsen.measure import settling_time
from malsen.waves import MeasurementError, crossings, window

STARTUP_US = 20.0
FAR_MV = 40.0
FAR_HOLD_US = 2.0
SETTLE_NS = 500.0
RANGE_SETTLE_US = 1.0
HEALTHY_TAP_V = 0.45
RECEIVER_AVDD_V = 1.0
TRIP_V = 0.4
OFF_VOUT_MV = 20.0
OFF_IDD_UA = 1.0
OFF_WINDOW_US = 2.0
SAG_DROP_V = 0.05
SAG_LEAD_US = 1.0
SAG_RECOVERY_US = 20.0
# With en low the tap is off only by the string's matching, which the ratio row
# holds to 0.5 %, and by leakage into a tap of 50 kOhm or less, which 2 mV covers
# up to 40 nA. A floating node drifts by tens of millivolts.
TAP_HOLD_PCT = 0.5
TAP_HOLD_MV = 2.0
OFF_TAP_DELAY_US = 1.0
ENABLE_SETTLE_US = 10.0


def supply_valid(vdd):
    """AVDD level from which the circuit counts as powered: 1.7 V, or just under a lower supply."""
    return min(1.7, vdd - 1e-3)


def _last_event(t, events):
    """For each sample, the time of the latest event at or before it (-inf before any)."""
    stamp = np.where(events, t, -np.inf)
    return np.maximum.accumulate(stamp)


def _changes(t, v, step):
    moved = np.zeros(len(t), bool)
    moved[1:] = np.abs(np.diff(v)) > step
    return _last_event(t, moved)


def _intervals(t, mask):
    """(start, stop) times of the runs of True in mask."""
    runs = []
    edges = np.diff(mask.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0])
    if mask[0]:
        starts.insert(0, 0)
    if mask[-1]:
        stops.append(len(t) - 1)
    for begin, end in zip(starts, stops):
        runs.append((float(t[begin]), float(t[end])))
    return runs


def top_errors(w, vdd):
    """Failed checks of the whole-circuit transient, one line each.

    w holds arrays t, avdd, en, range, source, vsense, div, vout, bod and idd
    (AVDD current into the circuit, amperes).
    """
    t = w["t"]
    half = vdd / 2
    powered = w["avdd"] > supply_valid(vdd)
    enabled = (w["en"] > half) & powered
    ranged = w["range"] > half
    tap = w["vsense"] * np.where(ranged, 0.25, 0.5)
    bod_high = w["bod"] > half
    errors = []

    # start of each enabled stretch
    enable_start = _last_event(t, np.concatenate(([enabled[0]], enabled[1:] & ~enabled[:-1])))
    enabled_for = t - enable_start
    source_quiet = t - _changes(t, w["source"], 1e-7)
    range_quiet = t - _last_event(t, np.concatenate(([False], ranged[1:] != ranged[:-1])))
    awake = enabled & (enabled_for >= STARTUP_US * 1e-6)

    # no flag on a healthy tap since enable. This holds during the AVDD ramp too,
    # judged against AVDD itself, once AVDD is about twice a threshold, where a
    # receiver on AVDD can read the flag.
    armed = (w["avdd"] > RECEIVER_AVDD_V) & (w["en"] > w["avdd"] / 2)
    flag_read_high = w["bod"] > w["avdd"] / 2
    healthy_since_enable = np.zeros(len(t), bool)
    running = False
    for i in range(len(t)):
        if i == 0 or not armed[i] or not armed[i - 1]:
            running = bool(armed[i])
        running = running and tap[i] > HEALTHY_TAP_V
        healthy_since_enable[i] = running
    for start, stop in _intervals(t, healthy_since_enable & flag_read_high):
        errors.append(f"BOD high on a healthy tap after enable, {start * 1e6:.2f} to {stop * 1e6:.2f} us")

    # output accuracy
    target = tap
    limit = 0.005 * target + 7.5e-3
    settled = awake & (source_quiet >= SETTLE_NS * 1e-9) & (range_quiet >= RANGE_SETTLE_US * 1e-6)
    for start, stop in _intervals(t, settled & (np.abs(w["vout"] - target) > limit)):
        errors.append(f"VOUT off VSENSE ratio, {start * 1e6:.2f} to {stop * 1e6:.2f} us")

    # range change settled after 1 us
    for change in crossings(t, w["range"], half, 1) + crossings(t, w["range"], half, -1):
        at = change + RANGE_SETTLE_US * 1e-6
        if at > t[-1]:
            errors.append(f"record ends before the range change at {change * 1e6:.2f} us settles")
            continue
        i = int(np.searchsorted(t, at))
        if abs(w["vout"][i] - target[i]) > limit[i]:
            errors.append(f"VOUT unsettled 1 us after the range change at {change * 1e6:.2f} us")

    # flag state far from the trip
    far = np.abs(w["div"] - TRIP_V) >= FAR_MV * 1e-3
    far_since = t - _last_event(t, np.concatenate(([True], far[1:] & ~far[:-1])))
    judged = awake & far & (far_since >= FAR_HOLD_US * 1e-6)
    wrong = judged & (bod_high != (w["div"] < TRIP_V))
    for start, stop in _intervals(t, wrong):
        errors.append(f"BOD wrong with DIV far from the trip, {start * 1e6:.2f} to {stop * 1e6:.2f} us")

    # everything off with EN low; the window stops where EN starts to move, to
    # leave the inrush of its edge out of the current
    off = (w["en"] < 0.01 * vdd) & powered
    for start, stop in _intervals(t, off):
        if stop - start < 2.5 * OFF_WINDOW_US * 1e-6:
            continue
        inside = window(t, stop - OFF_WINDOW_US * 1e-6, stop)
        current = float(np.mean(w["idd"][inside]))
        if current > OFF_IDD_UA * 1e-6:
            errors.append(f"AVDD current {current * 1e6:.3f} uA with EN low, before {stop * 1e6:.2f} us")
        if np.max(w["vout"][inside]) > OFF_VOUT_MV * 1e-3:
            errors.append(f"VOUT above {OFF_VOUT_MV:g} mV with EN low, before {stop * 1e6:.2f} us")
        if np.any(bod_high[inside]):
            errors.append(f"BOD high with EN low, before {stop * 1e6:.2f} us")
        held = window(t, start + OFF_TAP_DELAY_US * 1e-6, stop)
        drift = np.abs(w["div"][held] - tap[held]) - (TAP_HOLD_PCT / 100 * tap[held] + TAP_HOLD_MV * 1e-3)
        if np.any(drift > 0):
            worst = float(np.max(np.abs(w["div"][held] - tap[held])))
            errors.append(f"DIV {worst * 1e3:.1f} mV off its tap with EN low, before {stop * 1e6:.2f} us")

    # bod keeps its state through each avdd sag, from just before it starts
    # until the delay after recovery has run
    up = np.nonzero(powered)[0]
    if len(up):
        after_power = t >= t[up[0]]
        sagging = after_power & (w["avdd"] < vdd - SAG_DROP_V)
        flag_state = w["bod"] > w["avdd"] / 2
        for start, stop in _intervals(t, sagging):
            begin = start - SAG_LEAD_US * 1e-6
            end = stop + SAG_RECOVERY_US * 1e-6
            if end > t[-1]:
                errors.append(f"record ends before the AVDD sag at {start * 1e6:.2f} us has recovered")
                continue
            inside = window(t, begin, end)
            if np.any(w["en"][inside] < w["avdd"][inside] / 2):
                continue
            states = flag_state[inside]
            if np.any(states != states[0]):
                errors.append(f"BOD changed through the AVDD sag at {start * 1e6:.2f} us")
    return errors


def enable_overshoot(w, vdd):
    """Largest excursion of VOUT past its settled value after an EN rise, volts."""
    t = w["t"]
    powered = w["avdd"] > supply_valid(vdd)
    rises = crossings(t, w["en"], vdd / 2, 1)
    if not rises:
        raise MeasurementError("no EN rise in the record")
    worst = None
    for rise in rises:
        later = np.nonzero(powered & (t >= rise))[0]
        if len(later) == 0:
            raise MeasurementError(f"AVDD never valid after the EN rise at {rise:g}")
        settle = float(t[later[0]]) + ENABLE_SETTLE_US * 1e-6
        if settle > t[-1]:
            raise MeasurementError(f"record ends before VOUT settles after the EN rise at {rise:g}")
        settled = float(np.mean(w["vout"][window(t, settle - 1e-6, settle)]))
        peak = float(np.max(w["vout"][window(t, rise, settle)]))
        excursion = max(peak - settled, 0.0)
        worst = excursion if worst is None else max(worst, excursion)
    return worst


def flag_wrong_after_receiver(t, avdd, bod, stop, bod_high_expected):
    """Whether BOD, read against AVDD, goes wrong after AVDD passes 1 V: high at all
    on a healthy rail, or falling again once risen on a failing one."""
    armed = crossings(t, avdd, RECEIVER_AVDD_V, 1)
    if not armed:
        raise MeasurementError(f"AVDD never reaches {RECEIVER_AVDD_V:g} V")
    inside = window(t, armed[0], stop)
    high = bod[inside] > avdd[inside] / 2
    if not bod_high_expected:
        return bool(np.any(high))
    risen = np.nonzero(high)[0]
    return len(risen) > 0 and not bool(np.all(high[risen[0]:]))


def ramp_wake_time(t, avdd, vout, bod, vdd, stop, bod_high_expected, tolerance=1e-3):
    """Wake time from an AVDD ramp, timed from AVDD becoming valid, or from its 1 V
    crossing where BOD goes wrong after that crossing."""
    valid = crossings(t, avdd, supply_valid(vdd), 1)
    armed = crossings(t, avdd, RECEIVER_AVDD_V, 1)
    if not valid or not armed:
        raise MeasurementError("AVDD ramp does not reach a valid supply")
    wake = wake_time(t, vout, bod, vdd, valid[0], stop, bod_high_expected, tolerance)
    if flag_wrong_after_receiver(t, avdd, bod, stop, bod_high_expected):
        wake += valid[0] - armed[0]
    return wake


def wake_time(t, vout, bod, vdd, reference, stop, bod_high_expected, tolerance=1e-3):
    """Time from reference until VOUT is within tolerance of its value at stop and BOD is right."""
    vout_time = settling_time(t, vout, reference, stop, tolerance)
    inside = window(t, reference, stop)
    times = t[inside]
    wrong = (bod[inside] > vdd / 2) != bod_high_expected
    if wrong[-1]:
        raise MeasurementError(f"BOD still wrong at {stop:g}")
    bad = np.nonzero(wrong)[0]
    bod_time = 0.0 if len(bad) == 0 else float(times[bad[-1] + 1] - reference)
    return max(vout_time, bod_time)
