"""Shortest AVDD dip that asserts POR_N against its depth below the falling threshold, from
the bisection that benches/por_dips.sp runs on the reset alone."""
import math
import re
import sys
from pathlib import Path

import numpy as np

from malsen import checks, post
from malsen.por import DELAY_MIN_US, dip_bottom, trips
from malsen.waves import MeasurementError, column, crossings, print_figures, read

LONGEST_US = 40.0
SHORTEST_US = 0.1
STEPS = 9
DEPTH_TOLERANCE_MV = 2.0
HOLD_TOLERANCE = 0.01
CORNERS = ("tt", "ss", "ff")


def thresholds(folder):
    waves = read(folder / "por_dips_trip.dat")
    return trips(column(waves, "time"), column(waves, "v(avdd)"), column(waves, "v(xpor.above)"),
                 column(waves, "v(por_n)"))


def dip_shape(t, avdd, vdd):
    """Start, bottom and time held at the bottom of the one dip in a record."""
    start, bottom, flat = dip_bottom("dips", {"t": t, "avdd": avdd}, vdd)
    if len(flat) != 1:
        raise MeasurementError(f"the dip to {bottom:.4f} V has {len(flat)} stretches at its depth")
    return start, bottom, flat[0][1] - flat[0][0]


def response(t, avdd, por_n, rise, start):
    """How POR_N answers a dip that starts at start: 'missed', 'asserted', 'short' where it
    pulses more than once or is released less than 5 us after AVDD is back above rise, or
    'stuck' where it is not released by the end of the record."""
    low = (avdd >= post.POR_DEFINED_AVDD_V) & (por_n < avdd / 2) & (t >= start)
    pulses = checks._intervals(t, low)
    if not pulses:
        return "missed"
    back = [time for time in crossings(t, avdd, rise, 1) if time > start]
    if len(pulses) > 1:
        return "short"
    if low[-1] or not back:
        return "stuck"
    if pulses[0][1] < back[0] + DELAY_MIN_US * 1e-6:
        return "short"
    return "asserted"


def expected_holds(answers):
    """Durations, in us, that the bisection tries given the answers so far (True where
    the dip asserted POR_N), and whether it has ended."""
    holds = [LONGEST_US]
    shortest, missed = LONGEST_US, SHORTEST_US
    for step, answer in enumerate(answers):
        if answer:
            shortest = holds[step]
        else:
            missed = holds[step]
        if (step == 0 and not answer) or (step == 1 and answer) or step + 1 >= STEPS:
            return holds, True
        holds.append(SHORTEST_US if step == 0 else math.sqrt(shortest * missed))
    return holds, False


def search(folder, vdd, depth_mv):
    """Figures of one depth's bisection, judged again from each dip's own record."""
    rise, fall = thresholds(folder)
    answers = []
    counts = {"short": 0, "stuck": 0}
    holds = []
    depths = []
    while (folder / f"por_dips_step_{len(answers)}").is_file():
        waves = read(folder / f"por_dips_step_{len(answers)}")
        t, avdd, por_n = column(waves, "time"), column(waves, "v(avdd)"), column(waves, "v(por_n)")
        start, bottom, hold = dip_shape(t, avdd, vdd)
        depths.append((fall - bottom) * 1e3)
        holds.append(hold * 1e6)
        answer = response(t, avdd, por_n, rise, start)
        if answer in counts:
            counts[answer] += 1
        answers.append(answer == "asserted")
    if not answers:
        raise MeasurementError(f"{folder}: no dip records")
    for depth in depths:
        if depth_mv is not None and abs(depth - depth_mv) > DEPTH_TOLERANCE_MV:
            raise MeasurementError(f"a dip {depth:.1f} mV below the falling threshold {fall:.4f} V,"
                                   f" not {depth_mv:g} mV")
    planned, ended = expected_holds(answers)
    if not ended or len(planned) != len(holds):
        raise MeasurementError(f"{len(holds)} dips recorded, the search plans {len(planned)}")
    for step, (hold, plan) in enumerate(zip(holds, planned)):
        if abs(hold / plan - 1) > HOLD_TOLERANCE:
            raise MeasurementError(f"dip {step} is held {hold:.3f} us where the search plans {plan:.3f} us,"
                                   " so the deck's judgement differs from the post's")
    figures = {"rise_v": rise, "fall_v": fall, "depth_mv": float(np.mean(depths)), "dips": len(holds),
               "short_pulses": counts["short"], "stuck": counts["stuck"]}
    asserted = [hold for hold, answer in zip(holds, answers) if answer]
    missed = [hold for hold, answer in zip(holds, answers) if not answer]
    if asserted:
        figures["shortest_us"] = min(asserted)
    if missed:
        figures["longest_missed_us"] = max(missed)
    return figures


def _depth():
    value = post._environment("SIGNOFF_DEPTH_MV")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_DEPTH_MV is {value!r}, not a number") from None


def _deck_parameter(folder, name):
    """A .param of the run's own deck. signoff writes its own lines before and after the
    bench's, and the last one holds."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such file")
    values = re.findall(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if not values:
        raise MeasurementError(f"{deck}: no line sets {name}")
    return float(values[-1])


def _corner(deck):
    first = deck.read_text().splitlines()[0].split()
    if len(first) < 4 or first[:3] != ["*", "run", "at"]:
        raise MeasurementError(f"{deck}: no corner on its first line")
    return first[3].rstrip(",")


def record(root, image):
    folders = sorted(path.parent for path in Path(root).glob("**/por_dips_trip.dat"))
    if not folders:
        raise MeasurementError(f"{root}: no runs of the dips bench")
    rows = []
    for folder in folders:
        corner = _corner(folder / "run.sp")
        depth = _deck_parameter(folder, "depth_mv")
        rows.append((corner, search(folder, _deck_parameter(folder, "vdd"), depth)))
    rows.sort(key=lambda row: (CORNERS.index(row[0]) if row[0] in CORNERS else len(CORNERS), row[0],
                               row[1]["depth_mv"]))
    lines = [f"{'corner':6} {'depth_mv':>8} {'fall_v':>7} {'shortest_us':>11} {'missed_us':>9} {'short':>5}"
             f" {'stuck':>5}"]
    for corner, figures in rows:
        shortest = f"{figures['shortest_us']:.3f}" if "shortest_us" in figures else "none"
        missed = f"{figures['longest_missed_us']:.3f}" if "longest_missed_us" in figures else "none"
        lines.append(f"{corner:6} {figures['depth_mv']:8.1f} {figures['fall_v']:7.4f} {shortest:>11} {missed:>9}"
                     f" {figures['short_pulses']:5d} {figures['stuck']:5d}")
    plot(rows, image)
    return lines


def plot(rows, image):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(5, 3))
    for color, corner in zip(("C0", "C1", "C2"), CORNERS):
        found = [(f["depth_mv"], f["shortest_us"]) for c, f in rows if c == corner and "shortest_us" in f]
        failed = [(f["depth_mv"], f.get("shortest_us", LONGEST_US)) for c, f in rows
                  if c == corner and (f["short_pulses"] or f["stuck"])]
        if found:
            axis.plot(*zip(*found), "o-", color=color, label=corner)
        unseen = [(f["depth_mv"], LONGEST_US) for c, f in rows if c == corner and "shortest_us" not in f]
        if failed:
            axis.plot(*zip(*failed), "x", color=color, markersize=9, label=f"{corner}, short pulse or stuck")
        if unseen:
            axis.plot(*zip(*unseen), "^", color=color, label=f"{corner}, not seen at {LONGEST_US:g} us")
    axis.set_yscale("log")
    axis.set_xlabel("dip depth below the falling threshold (mV)")
    axis.set_ylabel("shortest dip asserting POR_N (us)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(image, dpi=72)


def main(argv):
    if len(argv) == 1:
        return print_figures("por_dips", lambda: search(post._folder(), post._vdd(), _depth()))
    if len(argv) == 4 and argv[1] == "record":
        try:
            lines = record(*argv[2:])
        except MeasurementError as error:
            print(f"por_dips: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    print("usage: python3 -m malsen.dips [record RUNS IMAGE]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
