"""Figures of the MALSEN benches, read from what each deck wrote in its run folder."""
import os
import sys
from pathlib import Path

import numpy as np

from malsen import checks, measure
from malsen.waves import MeasurementError, column, crossings, interpolate, print_figures, read, window

TOLERANCE_V = 1e-3


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def _folder():
    return Path(_environment("SIGNOFF_DIR"))


def _vdd():
    value = _environment("SIGNOFF_VDD")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is {value!r}, not a number") from None


def _moving_runs(t, source, step=1e-7):
    """(start, stop, sign) of each stretch where the source moves, in time order."""
    delta = np.diff(source)
    moving = np.abs(delta) > step
    runs = []
    i = 0
    while i < len(delta):
        if not moving[i]:
            i += 1
            continue
        sign = 1 if delta[i] > 0 else -1
        j = i
        while j + 1 < len(delta) and moving[j + 1] and (delta[j + 1] > 0) == (sign > 0):
            j += 1
        runs.append((float(t[i]), float(t[j + 1]), sign))
        i = j + 1
    return runs


def _until_next(runs, t):
    """Each run with the time the next one starts, or the end of the record."""
    starts = [run[0] for run in runs[1:]] + [float(t[-1])]
    return [(start, end, sign, stop) for (start, end, sign), stop in zip(runs, starts)]


def lin(folder):
    figures = {}
    for name in ("r0", "r1"):
        waves = read(folder / f"lin_{name}.dat")
        sweep = column(waves, "v-sweep")
        figures[f"{name}_dev_mv"] = measure.line_deviation(sweep, column(waves, "v(vout)")) * 1e3
    return figures


def match(folder):
    figures = {}
    for name, ideal in (("r0", 0.5), ("r1", 0.25)):
        waves = read(folder / f"match_{name}.dat")
        divided = float(column(waves, "v(xdut.div)")[0])
        pin = float(column(waves, "v(vsense)")[0])
        figures[f"{name}_ratio_err_pct"] = measure.ratio_error_pct(divided, pin, ideal)
        if name == "r0":
            figures["offset_mv"] = (float(column(waves, "v(vout)")[0]) - divided) * 1e3
    return figures


STEP_RECORDS = ("r0_low", "r0_high", "r1_low", "r1_high")
STEP_V = 0.1


def _check_level_settled(t, v, start, stop, name):
    """Fail where VOUT still moves over the last fifth of a level.

    The settling band is centred on the value at the level's end, so a slow tail
    or a ringing loop would otherwise read as settled.
    """
    tail = window(t, stop - 0.2 * (stop - start), stop)
    moved = float(np.ptp(v[tail]))
    if moved > 0.1 * TOLERANCE_V:
        raise MeasurementError(f"{name}: VOUT moves by {moved * 1e3:.3g} mV at the end of the level before {stop:g},"
                               " so it has not settled")


def step(folder):
    times = {}
    for name in STEP_RECORDS:
        waves = read(folder / f"step_{name}.dat")
        t = column(waves, "time")
        source = column(waves, "v(source)")
        vout = column(waves, "v(vout)")
        runs = _moving_runs(t, source)
        if [sign for _, _, sign in runs] != [1, -1]:
            raise MeasurementError(f"step_{name}: {len(runs)} source edges, expected one up and then one down")
        for start, end, sign, stop in _until_next(runs, t):
            height = abs(interpolate(t, source, end) - interpolate(t, source, start))
            if abs(height - STEP_V) > 0.01 * STEP_V:
                raise MeasurementError(f"step_{name}: a {height * 1e3:.1f} mV step, expected {STEP_V * 1e3:.0f} mV")
            _check_level_settled(t, vout, start, stop, f"step_{name}")
            label = f"{name}_{'up' if sign > 0 else 'down'}"
            times[label] = measure.settling_time(t, vout, start, stop, TOLERANCE_V)
    label, worst = measure.worst(times, "max")
    print(f"worst step: {label}", file=sys.stderr)
    return {"settle_ns": worst * 1e9}


def ramp_trips(t, source, node, flag, vdd):
    """Rising and falling trips of node over two ramp rates each way, corrected for the flag's delay."""
    runs = _moving_runs(t, source)
    if len(runs) != 4:
        raise MeasurementError(f"{len(runs)} ramps, expected four")
    readings = {1: [], -1: []}
    for start, end, sign, stop in _until_next(runs, t):
        # a falling node raises the flag, a rising node drops it
        readings[sign].append(measure.trip(t, flag, node, vdd / 2, -sign, start, stop, (start, end)))
    rising, _ = measure.rate_corrected(*readings[1])
    falling, _ = measure.rate_corrected(*readings[-1])
    return rising, falling


def bod(folder):
    vdd = _vdd()
    sweep = read(folder / "bod_sweep.dat")
    rising, falling = ramp_trips(column(sweep, "time"), column(sweep, "v(source)"), column(sweep, "v(xdut.div)"),
                                 column(sweep, "v(bod)"), vdd)
    midpoint = (rising + falling) / 2

    hold = read(folder / "bod_hold.dat")
    th = column(hold, "time")
    hold_runs = _moving_runs(th, column(hold, "v(source)"))
    kept = {}
    for _, stop, sign, end in _until_next(hold_runs, th):
        inside = window(th, stop, end)
        level = float(np.mean(column(hold, "v(xdut.div)")[inside]))
        if abs(level - midpoint) > max(0.25 * abs(rising - falling), 1e-3):
            continue
        high = column(hold, "v(bod)")[inside] > vdd / 2
        expected = sign > 0
        kept[sign] = bool(np.all(high == expected))
    if set(kept) != {1, -1}:
        raise MeasurementError("bod hold record lacks a hold at the midpoint from each side")
    hysteresis = measure.hysteresis(rising, falling, held_low=kept[-1], held_high=kept[1])
    return {"mid_v": midpoint, "hyst_mv": hysteresis * 1e3, "rise_v": rising, "fall_v": falling}


def _top_waves(folder, name, extra=None):
    waves = read(folder / name)
    names = {
        "t": "time", "avdd": "v(avdd)", "en": "v(en)", "range": "v(range)", "source": "v(source)",
        "vsense": "v(vsense)", "div": "v(xdut.div)", "vout": "v(vout)", "bod": "v(bod)", "idd": "i(vdd)",
    }
    names.update(extra or {})
    result = {key: column(waves, label) for key, label in names.items()}
    # the supply's branch current flows into its positive node
    result["idd"] = -result["idd"]
    return result


def top(folder):
    vdd = _vdd()
    w = _top_waves(folder, "top.dat")
    errors = checks.top_errors(w, vdd)
    for line in errors:
        print(f"failed check: {line}", file=sys.stderr)
    return {"errors": len(errors), "enable_overshoot_mv": checks.enable_overshoot(w, vdd) * 1e3}


STARTUP_RUNS = ("fast_healthy", "fast_failing", "slow_healthy", "slow_failing")
POR_DEFINED_AVDD_V = 0.7


def por_releases(t, avdd, por_n):
    """Times POR_N rises through AVDD/2 with AVDD at 0.7 V or more, where its level is defined."""
    rises = crossings(t, por_n - avdd / 2, 0.0, 1)
    return [time for time in rises if interpolate(t, avdd, time) >= POR_DEFINED_AVDD_V]


def _por_after_wake(run, t, w, vdd, stop, bod_high_expected):
    """POR_N's release less the end of the wake from an AVDD ramp.

    The wake is timed from AVDD at 1 V, so a wake finished below the valid supply
    counts as finished there.
    """
    armed = crossings(t, w["avdd"], checks.RECEIVER_AVDD_V, 1)
    if not armed:
        raise MeasurementError(f"startup_{run}: AVDD never reaches {checks.RECEIVER_AVDD_V:g} V")
    wake = checks.wake_time(t, w["vout"], w["bod"], vdd, armed[0], stop, bod_high_expected)
    releases = por_releases(t, w["avdd"], w["por_n"])
    if not releases:
        raise MeasurementError(f"startup_{run}: POR_N never rises")
    return releases[0] - (armed[0] + wake)


def _bod_expected(w, vdd, at):
    i = int(np.searchsorted(w["t"], at)) - 1
    tap = w["vsense"][i] * (0.25 if w["range"][i] > vdd / 2 else 0.5)
    return tap < checks.TRIP_V


def startup(folder):
    vdd = _vdd()
    events = {}
    por_after_wake = {}
    for run in STARTUP_RUNS:
        w = _top_waves(folder, f"startup_{run}.dat", {"por_n": "v(por_n)"})
        t = w["t"]
        powered = crossings(t, w["avdd"], checks.supply_valid(vdd), 1)
        if len(powered) != 1:
            raise MeasurementError(f"startup_{run}: {len(powered)} AVDD ramps, expected one")
        disables = crossings(t, w["en"], vdd / 2, -1)
        enables = [time for time in crossings(t, w["en"], vdd / 2, 1) if time > powered[0]]
        if run.startswith("fast") and len(enables) != 1:
            raise MeasurementError(f"startup_{run}: {len(enables)} EN rises after the ramp, expected one")

        def stop_after(start):
            later = [time for time in disables if time > start]
            return later[0] - 1e-6 if later else float(t[-1])

        stop = stop_after(powered[0])
        expected = _bod_expected(w, vdd, stop)
        events[f"{run}_avdd"] = checks.ramp_wake_time(t, w["avdd"], w["vout"], w["bod"], vdd, stop, expected)
        por_after_wake[run] = _por_after_wake(run, t, w, vdd, stop, expected)
        for start in enables:
            stop = stop_after(start)
            events[f"{run}_en_{start * 1e6:.1f}us"] = checks.wake_time(
                t, w["vout"], w["bod"], vdd, start, stop, bod_high_expected=_bod_expected(w, vdd, stop))
    for label, value in events.items():
        print(f"wake {label}: {value * 1e6:.3f} us", file=sys.stderr)
    label, worst = measure.worst(events, "max")
    print(f"worst wake: {label}", file=sys.stderr)
    for label, value in por_after_wake.items():
        print(f"POR_N after the wake {label}: {value * 1e6:.3f} us", file=sys.stderr)
    label, earliest = measure.worst(por_after_wake, "min")
    print(f"earliest POR_N against its wake: {label}", file=sys.stderr)
    return {"wake_us": worst * 1e6, "por_after_wake_us": earliest * 1e6}


BENCHES = {"lin": lin, "match": match, "step": step, "bod": bod, "top": top, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m malsen.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return print_figures(argv[1], lambda: BENCHES[argv[1]](_folder()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
