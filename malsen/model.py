"""Block parameters of the Verilog-A model, and the model against the transistors."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from malsen import measure, por
from malsen.measure import _finite, fit_line
from malsen.post import _environment, _folder, _moving_runs, _until_next, _vdd, ramp_trips
from malsen.waves import MeasurementError, column, crossings, interpolate, print_figures, read, window

ROOT = Path.cwd()
DECKS = Path("benches") / "model"
OSDI = Path("build") / "model" / "malsen.osdi"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOG_FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|singular matrix|"
                          r"no such vector|could not find|cannot open", re.IGNORECASE | re.MULTILINE)

RANGES = ("r0", "r1")
# supply currents are averaged over the last stretch of a hold
SETTLED_S = 10e-6


def string_resistance(vsense, drawn):
    """Input resistance of the string from the pin voltage and the current it draws."""
    slope, _ = fit_line(vsense, drawn)
    if slope <= 0:
        raise MeasurementError(f"the string draws {slope:.3g} A/V, so it has no input resistance")
    return 1.0 / slope


def tap_ratio(vsense, div):
    slope, _ = fit_line(vsense, div)
    if not 0 < slope < 1:
        raise MeasurementError(f"tap ratio {slope:.4g} is not between 0 and 1")
    return slope


def follower_offset(div, vout, gain):
    """Input offset that puts a follower of open-loop gain `gain` on the measured VOUT, averaged."""
    div = np.asarray(div, float)
    vout = np.asarray(vout, float)
    _finite(div, vout)
    if len(div) != len(vout) or len(div) < 3:
        raise MeasurementError("an offset needs three or more paired points")
    if gain <= 1:
        raise MeasurementError(f"open-loop gain {gain:.3g} is too low for a follower")
    return float(np.mean(vout * (1 + 1 / gain) - div))


def time_constant(t, v, start):
    """Time from start until v has covered 63.2 % of its move to the end of the record."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    _finite(t, v)
    inside = window(t, start, t[-1])
    initial = interpolate(t, v, start)
    final = float(v[-1])
    move = final - initial
    if abs(move) < 1e-6:
        raise MeasurementError("the node does not move after the step")
    level = initial + (1 - math.exp(-1)) * move
    times = crossings(t[inside], v[inside], level, 1 if move > 0 else -1)
    if not times:
        raise MeasurementError("the node never covers 63 % of its move")
    return times[0] - start


def _log_crossing(frequency, values, level):
    """Frequency of the first downward crossing of level, interpolated over log frequency."""
    above = values >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        return None, None
    i = int(index[0])
    fraction = (values[i] - level) / (values[i] - values[i + 1])
    return float(10 ** (math.log10(frequency[i]) + fraction * math.log10(frequency[i + 1] / frequency[i]))), fraction


def loop_figures(frequency, gain_db, phase_deg):
    """DC gain, gain-bandwidth and second pole of a loop gain read as two poles.

    The second pole is the one that gives the phase at the unity-gain crossing,
    so it also carries the nulling zero and any doublet.
    """
    frequency = np.asarray(frequency, float)
    gain_db = np.asarray(gain_db, float)
    phase_deg = np.asarray(phase_deg, float)
    _finite(frequency, gain_db, phase_deg)
    if not len(frequency) == len(gain_db) == len(phase_deg) or len(frequency) < 10:
        raise MeasurementError("a loop gain needs ten or more points of frequency, gain and phase")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must rise from above zero")
    if abs(gain_db[1] - gain_db[0]) > 0.1:
        raise MeasurementError("the record starts above the dominant pole")
    if gain_db[0] <= 20:
        raise MeasurementError(f"loop gain of {gain_db[0]:.1f} dB is too low for a two-pole reading")
    first_pole, _ = _log_crossing(frequency, gain_db, gain_db[0] - 10 * math.log10(2))
    unity, fraction = _log_crossing(frequency, gain_db, 0.0)
    if first_pole is None or unity is None:
        raise MeasurementError("the loop gain never falls through its dominant pole and unity")
    i = int(np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0][0])
    phase = phase_deg[i] + fraction * (phase_deg[i + 1] - phase_deg[i])
    lag = -phase - math.degrees(math.atan(unity / first_pole))
    if not 0 < lag < 90:
        raise MeasurementError(f"phase {phase:.1f} deg at unity gain leaves no second pole to read")
    gain = 10 ** (gain_db[0] / 20)
    return {"gain": gain, "gbw": gain * first_pole, "pole2": unity / math.tan(math.radians(lag)), "unity": unity}


def slew_rate(t, v, start, stop):
    """Slope between 20 % and 80 % of a move from start to stop, in V/s."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    _finite(t, v)
    inside = window(t, start, stop)
    initial = interpolate(t, v, start)
    final = interpolate(t, v, stop)
    move = final - initial
    if abs(move) < 1e-3:
        raise MeasurementError("the output does not move")
    direction = 1 if move > 0 else -1
    low = crossings(t[inside], v[inside], initial + 0.2 * move, direction)
    high = crossings(t[inside], v[inside], initial + 0.8 * move, direction)
    if not low or not high or high[0] <= low[0]:
        raise MeasurementError("no 20 % to 80 % passage")
    return 0.6 * abs(move) / (high[0] - low[0])


def largest_error(reference, other):
    """Largest absolute difference of two records of equal length, and its index."""
    reference = np.asarray(reference, float)
    other = np.asarray(other, float)
    _finite(reference, other)
    if len(reference) != len(other):
        raise MeasurementError(f"records of {len(reference)} and {len(other)} points")
    error = np.abs(other - reference)
    index = int(np.argmax(error))
    return float(error[index]), index


def first_rise_delay(t, trigger, response, level):
    """Time from the trigger's first rise through level to the response's next one."""
    starts = crossings(t, trigger, level, 1)
    if not starts:
        raise MeasurementError("the trigger never rises")
    later = [time for time in crossings(t, response, level, 1) if time > starts[0]]
    if not later:
        raise MeasurementError("the response never rises after the trigger")
    return later[0] - starts[0]


def headroom(supply, flag):
    """Lowest supply from which flag stays above half the supply to the end of the sweep."""
    supply = np.asarray(supply, float)
    flag = np.asarray(flag, float)
    _finite(supply, flag)
    if len(supply) != len(flag) or np.any(np.diff(supply) <= 0):
        raise MeasurementError("the supply must rise through the sweep, one flag value a point")
    wrong = np.nonzero(flag <= supply / 2)[0]
    if len(wrong) == 0:
        return float(supply[0])
    if wrong[-1] == len(supply) - 1:
        raise MeasurementError("the flag is low at the top of the sweep")
    return float(supply[wrong[-1] + 1])


def trips(t, source, div, flag, vdd):
    """Rising and falling trips at DIV, which the model's hysteresis needs in that order."""
    rising, falling = ramp_trips(t, source, div, flag, vdd)
    if rising <= falling:
        raise MeasurementError(f"rising trip {rising:.4f} V is not above the falling one {falling:.4f} V")
    return rising, falling


def supply_at_first_rise(t, supply, node, fraction=0.5):
    """Supply where node first rises through fraction of its value at the end of the record."""
    t = np.asarray(t, float)
    supply = np.asarray(supply, float)
    node = np.asarray(node, float)
    _finite(t, supply, node)
    if not len(t) == len(supply) == len(node) or len(t) < 3:
        raise MeasurementError("a supply ramp needs three or more points of time, supply and node")
    final = float(node[-1])
    if final <= 0:
        raise MeasurementError(f"the node ends at {final:.4g} V, so it never rises")
    times = crossings(t, node, fraction * final, 1)
    if not times:
        raise MeasurementError("the node never rises through its level")
    return interpolate(t, supply, times[0])


def settled_mean(t, v, start, stop, tolerance=0.02):
    """Time average of v over start to stop, which fails where its two halves differ by more than tolerance."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    _finite(t, v)
    middle = 0.5 * (start + stop)
    halves = []
    for low, high in ((start, middle), (middle, stop)):
        inside = window(t, low, high)
        if np.count_nonzero(inside) < 3:
            raise MeasurementError(f"too few samples between {low:g} and {high:g}")
        halves.append(float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])))
    mean = 0.5 * (halves[0] + halves[1])
    if abs(halves[1] - halves[0]) > tolerance * abs(mean):
        raise MeasurementError(f"the mean moves from {halves[0]:.4g} to {halves[1]:.4g} between {start:g} and"
                               f" {stop:g}, so it has not settled")
    return mean


def flag_events(t, flag, level, *nodes):
    """Values of each node where the flag rises and where it falls, in time order."""
    events = []
    for direction, name in ((1, "rise"), (-1, "fall")):
        for time in crossings(t, flag, level, direction):
            events.append((time, name, [interpolate(t, node, time) for node in nodes]))
    return sorted(events)


# running decks

def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    return Path(root)


def _standard_cells(netlist):
    """The kit's subcircuits that a cell netlist instantiates."""
    wanted = set(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist.read_text()))
    library = _kit() / STANDARD_CELLS
    if not library.is_file():
        raise MeasurementError(f"{library}: no such file")
    found = {}
    name = None
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in wanted:
            name = words[1]
            found[name] = []
        if name:
            found[name].append(line)
            if words[:1] == [".ends"]:
                name = None
    missing = wanted - set(found)
    if missing:
        raise MeasurementError(f"no subcircuit in the kit for {sorted(missing)}")
    return "\n".join("\n".join(lines) for lines in found.values())


def _absolute_includes(path):
    """A project netlist with its includes made absolute, since decks run in their own folder."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    return "\n".join(lines)


def write_corner(folder, header, netlist):
    """corner.inc: signoff's models and blocks, the decode and the top cell."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: no such file")
    control = ROOT / "rtl" / "malsen_ctrl.spice"
    text = "\n".join([
        f".include {header}",
        f".include {netlist}",
        _standard_cells(control),
        _absolute_includes(ROOT / "cells" / "malsen.spice"),
        "",
    ])
    (folder / "corner.inc").write_text(text)


def write_model(folder, parameters):
    """model.inc with the model card, and the compiled model beside it."""
    osdi = ROOT / OSDI
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: no such file, run make model")
    shutil.copy(osdi, folder / "malsen.osdi")
    card = "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())
    (folder / "model.inc").write_text(f".model malsen_model malsen\n{card}\n")


def run_deck(folder, name):
    """Copy a deck of benches/model into folder and run it there."""
    source = ROOT / DECKS / f"{name}.sp"
    if not source.is_file():
        raise MeasurementError(f"{source}: no such file")
    shutil.copy(source, folder / f"{name}.sp")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    failure = LOG_FAILURES.search(text)
    if result.returncode != 0 or failure:
        what = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise MeasurementError(f"{name}.sp failed ({what}), see {log}")


# block parameters

def divider_parameters(folder):
    figures = {}
    drawn = []
    pins = []
    for name, key in (("r0", "ratio_half"), ("r1", "ratio_quarter")):
        waves = read(folder / f"div_{name}.dat")
        pin = column(waves, "v(vsense)")
        figures[key] = tap_ratio(pin, column(waves, "v(div)"))
        pins.append(pin)
        # the source's branch current flows into its positive node
        drawn.append(-column(waves, "i(vsense_src)"))
    figures["r_string"] = string_resistance(np.concatenate(pins), np.concatenate(drawn))

    step = read(folder / "div_step.dat")
    t = column(step, "time")
    edges = _moving_runs(t, column(step, "v(source)"))
    if len(edges) != 1:
        raise MeasurementError(f"div step has {len(edges)} source edges, expected one")
    tau = time_constant(t, column(step, "v(div)"), edges[0][1])
    ratio = figures["ratio_half"]
    figures["c_div"] = tau / (figures["r_string"] * ratio * (1 - ratio))
    return figures


def buffer_parameters(folder):
    loop = read(folder / "ota_loop.dat")
    shape = loop_figures(column(loop, "frequency"), column(loop, "loop_db"), column(loop, "loop_deg"))
    follow = read(folder / "ota_follow.dat")
    offset = follower_offset(column(follow, "v(div)"), column(follow, "v(out)"), shape["gain"])

    limits = column(read(folder / "ota_limits.dat"), "v(out_open)")
    if len(limits) != 2 or not limits[0] < limits[1]:
        raise MeasurementError(f"output limits {list(limits)} are not a low and a high level")

    slew = read(folder / "ota_slew.dat")
    t = column(slew, "time")
    vout = column(slew, "v(out)")
    edges = _until_next(_moving_runs(t, column(slew, "v(source)")), t)
    if [sign for _, _, sign, _ in edges] != [1, -1]:
        raise MeasurementError("the slew record needs one step up and then one down")
    rates = [slew_rate(t, vout, start, stop) for start, _, _, stop in edges]
    return {
        "offset": offset, "gain": shape["gain"], "gbw": shape["gbw"], "pole2": shape["pole2"],
        "slew_rate": float(np.mean(rates)), "slew_up": rates[0], "slew_down": rates[1],
        "vout_min": float(limits[0]), "vout_max": float(limits[1]),
    }


def comparator_parameters(folder, vdd):
    waves = read(folder / "comp.dat")
    rising, falling = trips(column(waves, "time"), column(waves, "v(source)"), column(waves, "v(div)"),
                            column(waves, "v(comp_out)"), vdd)
    return {"trip_rise": rising, "trip_fall": falling}


def bias_parameters(folder, vdd):
    ready = read(folder / "bias_ready.dat")
    delay = first_rise_delay(column(ready, "time"), column(ready, "v(en)"), column(ready, "v(ready)"), vdd / 2)
    room = read(folder / "bias_room.dat")
    level = headroom(column(room, "v(avdd_sweep)"), column(room, "v(xbias_sweep.track)"))
    return {"ready_delay": delay, "avdd_headroom": level}


def supply_parameters(folder, vdd):
    waves = read(folder / "supply.dat")
    t = column(waves, "time")
    ready = column(waves, "v(xdut.ready)")
    if ready[-1] < vdd / 2:
        raise MeasurementError(f"ready is {ready[-1]:.3g} V at the end of the supply ramp")
    valid = supply_at_first_rise(t, column(waves, "v(avdd)"), column(waves, "v(vout)"))
    # the source's branch current flows into its positive node
    current = settled_mean(t, -column(waves, "i(vdd)"), t[-1] - SETTLED_S, t[-1])
    return {"avdd_valid": valid, "idd_on": current}


def reset_parameters(folder, vdd):
    waves = read(folder / "por.dat")
    record = {"t": column(waves, "time"), "avdd": column(waves, "v(avdd)"), "por_n": column(waves, "v(por_n)")}
    t = record["t"]
    avdd = record["avdd"]
    rising, falling = por.trips(t, avdd, column(waves, "v(xpor.above)"), record["por_n"])
    if rising <= falling:
        raise MeasurementError(f"rising threshold {rising:.4f} V is not above the falling one {falling:.4f} V")
    delay = por.release_delay("model", record, rising)
    if delay is None:
        raise MeasurementError("POR_N never rises after the fast AVDD rise")

    # quiescent current over the end of the hold before the first ramp down
    falls = [start for start, _, sign in _moving_runs(t, avdd) if sign < 0]
    if not falls:
        raise MeasurementError("AVDD never ramps down")
    start, stop = falls[0] - SETTLED_S, falls[0]
    if np.any(np.abs(avdd[window(t, start, stop)] - vdd) > 1e-3):
        raise MeasurementError(f"AVDD is not at {vdd:g} V before its first ramp down")
    quiescent = settled_mean(t, -column(waves, "i(vdd)"), start, stop)
    return {"por_rise": rising, "por_fall": falling, "por_delay": delay, "idd_off": quiescent}


MODEL_KEYS = ("r_string", "ratio_half", "ratio_quarter", "c_div", "offset", "gain", "gbw", "pole2",
              "slew_rate", "vout_min", "vout_max", "trip_rise", "trip_fall", "ready_delay", "avdd_headroom",
              "avdd_valid", "idd_on", "idd_off", "por_rise", "por_fall", "por_delay")

# printed figures: model parameter, name, scale
FIGURES = (
    ("r_string", "r_string_kohm", 1e-3), ("ratio_half", "ratio_half", 1), ("ratio_quarter", "ratio_quarter", 1),
    ("c_div", "c_div_pf", 1e12), ("offset", "offset_mv", 1e3), ("gain", "gain_db", None),
    ("gbw", "gbw_mhz", 1e-6), ("pole2", "pole2_mhz", 1e-6), ("slew_up", "slew_up_v_per_us", 1e-6),
    ("slew_down", "slew_down_v_per_us", 1e-6), ("vout_min", "vout_min_v", 1), ("vout_max", "vout_max_v", 1),
    ("trip_rise", "trip_rise_v", 1), ("trip_fall", "trip_fall_v", 1), ("ready_delay", "ready_delay_us", 1e6),
    ("avdd_headroom", "avdd_headroom_v", 1), ("avdd_valid", "avdd_valid_v", 1), ("idd_on", "idd_on_ua", 1e6),
    ("idd_off", "idd_off_ua", 1e6), ("por_rise", "por_rise_v", 1), ("por_fall", "por_fall_v", 1),
    ("por_delay", "por_delay_us", 1e6),
)


def figures_of(parameters):
    printed = {}
    for key, name, scale in FIGURES:
        value = parameters[key]
        printed[name] = 20 * math.log10(value) if scale is None else value * scale
    return printed


def agreement(folder):
    """Largest |VOUT of the model - VOUT of the transistors| over both ranges, in V."""
    worst = {}
    for name in RANGES:
        waves = read(folder / f"agree_{name}.dat")
        error, index = largest_error(column(waves, "v(vout)"), column(waves, "v(vout_model)"))
        worst[name] = error
        print(f"{name}: largest error {error * 1e3:.4f} mV at VSENSE {column(waves, 'v-sweep')[index]:.3f} V",
              file=sys.stderr)
    return measure.worst(worst, "max")[1]


def bench():
    folder = _folder()
    vdd = _vdd()
    write_corner(folder, _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"))
    for deck in ("div", "ota", "comp", "bias", "supply", "por"):
        run_deck(folder, deck)
    parameters = {}
    parameters.update(divider_parameters(folder))
    parameters.update(buffer_parameters(folder))
    parameters.update(comparator_parameters(folder, vdd))
    parameters.update(bias_parameters(folder, vdd))
    parameters.update(supply_parameters(folder, vdd))
    parameters.update(reset_parameters(folder, vdd))
    write_model(folder, {key: parameters[key] for key in MODEL_KEYS})
    run_deck(folder, "agree")
    figures = {"vout_err_mv": agreement(folder) * 1e3}
    figures.update(figures_of(parameters))
    return figures


# records on the model alone

def read_card(path):
    """Parameters of a model.inc card."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    parameters = {}
    for line in path.read_text().splitlines()[1:]:
        match = re.fullmatch(r"\+\s*(\w+)=(\S+)", line.strip())
        if not match:
            raise MeasurementError(f"{path}: not a parameter line: {line!r}")
        parameters[match.group(1)] = float(match.group(2))
    return parameters


def _record_folder(folder, card):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_model(folder, read_card(card) if card else {})
    return folder


def linearity(folder, card=None):
    folder = _record_folder(folder, card)
    run_deck(folder, "linearity")
    figures = {}
    for name in RANGES:
        waves = read(folder / f"linearity_{name}.dat")
        sweep = column(waves, "v-sweep")
        figures[f"{name}_points"] = len(sweep)
        figures[f"{name}_dev_mv"] = measure.line_deviation(sweep, column(waves, "v(vout)")) * 1e3
    return figures


def ramps(folder, card=None, vdd=1.8):
    folder = _record_folder(folder, card)
    run_deck(folder, "ramps")
    lines = []
    for name in RANGES:
        waves = read(folder / f"ramps_{name}.dat")
        t = column(waves, "time")
        events = flag_events(t, column(waves, "v(bod)"), vdd / 2, column(waves, "v(vsense)"),
                             column(waves, "nmonitor#div"))
        if [event[1] for event in events] != ["rise", "fall"]:
            raise MeasurementError(f"ramps_{name}: BOD edges {[event[1] for event in events]}, expected one rise"
                                   " on the way down and one fall on the way up")
        for time, edge, (vsense, div) in events:
            lines.append(f"{name} BOD {edge} at {time * 1e6:.1f} us: VSENSE {vsense:.4f} V, DIV {div:.4f} V")
    return lines


def main(argv):
    usage = "usage: python3 -m malsen.model bench | linearity FOLDER [CARD] | ramps FOLDER [CARD]"
    if argv[1:] == ["bench"]:
        return print_figures("model", bench)
    if len(argv) in (3, 4) and argv[1] == "linearity":
        return print_figures("model", lambda: linearity(*argv[2:]))
    if len(argv) in (3, 4) and argv[1] == "ramps":
        try:
            print("\n".join(ramps(*argv[2:])))
        except MeasurementError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
