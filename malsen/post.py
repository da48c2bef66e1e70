"""Figures of the MALSEN benches, read from what each deck wrote in its run folder."""
import os
import sys
from pathlib import Path

import numpy as np

from malsen import checks, measure
from malsen.waves import MeasurementError, column, crossings, read, window

TOLERANCE_V = 1e-3


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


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


def step(folder):
    times = {}
    for name in ("r0", "r1"):
        waves = read(folder / f"step_{name}.dat")
        t = column(waves, "time")
        runs = _moving_runs(t, column(waves, "v(source)"))
        if len(runs) < 2:
            raise MeasurementError(f"step_{name}: {len(runs)} source steps, expected an up and a down step")
        for index, (start, _, sign, stop) in enumerate(_until_next(runs, t)):
            label = f"{name}_{'up' if sign > 0 else 'down'}{index}"
            times[label] = measure.settling_time(t, column(waves, "v(vout)"), start, stop, TOLERANCE_V)
    label, worst = measure.worst(times, "max")
    print(f"worst step: {label}", file=sys.stderr)
    return {"settle_ns": worst * 1e9}


def bod(folder):
    vdd = _vdd()
    sweep = read(folder / "bod_sweep.dat")
    t = column(sweep, "time")
    div = column(sweep, "v(xdut.div)")
    flag = column(sweep, "v(bod)")
    runs = _moving_runs(t, column(sweep, "v(source)"))
    if len(runs) != 4:
        raise MeasurementError(f"bod sweep has {len(runs)} ramps, expected four")
    readings = {1: [], -1: []}
    for start, end, sign, stop in _until_next(runs, t):
        # a falling node raises the flag, a rising node drops it
        readings[sign].append(measure.trip(t, flag, div, vdd / 2, -sign, start, stop, (start, end)))
    rising, _ = measure.rate_corrected(*readings[1])
    falling, _ = measure.rate_corrected(*readings[-1])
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


def _top_waves(folder, name):
    waves = read(folder / name)
    names = {
        "t": "time", "avdd": "v(avdd)", "en": "v(en)", "range": "v(range)", "source": "v(source)",
        "vsense": "v(vsense)", "div": "v(xdut.div)", "vout": "v(vout)", "bod": "v(bod)", "idd": "i(vdd)",
    }
    result = {key: column(waves, label) for key, label in names.items()}
    # the supply's branch current flows into its positive node
    result["idd"] = -result["idd"]
    return result


def top(folder):
    errors = checks.top_errors(_top_waves(folder, "top.dat"), _vdd())
    for line in errors:
        print(f"failed check: {line}", file=sys.stderr)
    return {"errors": len(errors)}


def startup(folder):
    vdd = _vdd()
    w = _top_waves(folder, "startup.dat")
    t = w["t"]
    events = {}
    powered = crossings(t, w["avdd"], checks.supply_valid(vdd), 1)
    enables = crossings(t, w["en"], vdd / 2, 1)
    starts = []
    if len(powered) != 1:
        raise MeasurementError(f"{len(powered)} AVDD ramps, expected one")
    starts.append(("avdd", powered[0]))
    starts += [("en", time) for time in enables if time > powered[0]]
    disables = crossings(t, w["en"], vdd / 2, -1)
    if len(starts) < 2:
        raise MeasurementError("startup record has no EN rise after the AVDD ramp")
    for label, start in starts:
        later = [time for time in disables if time > start]
        stop = later[0] - 1e-6 if later else float(t[-1])
        i = int(np.searchsorted(t, stop)) - 1
        tap = w["vsense"][i] * (0.25 if w["range"][i] > vdd / 2 else 0.5)
        events[f"{label}_{start * 1e6:.1f}us"] = checks.wake_time(
            t, w["vout"], w["bod"], vdd, start, stop, bod_high_expected=tap < checks.TRIP_V)
    label, worst = measure.worst(events, "max")
    print(f"worst wake: {label}", file=sys.stderr)
    return {"wake_us": worst * 1e6}


BENCHES = {"lin": lin, "match": match, "step": step, "bod": bod, "top": top, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m malsen.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](_folder())
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
