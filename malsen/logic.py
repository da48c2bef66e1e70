"""Failures of the decode's self-checking bench and unknowns of its reset test."""
import re
import sys
from pathlib import Path

from malsen.waves import MeasurementError, read

COLUMNS = ("time", "kind", "avdd", "en", "range", "vsense", "en_a", "en_b", "sel_half", "sel_half_b",
           "sel_quarter", "sel_quarter_b", "vout", "bod")
DRIVES = ("en_a", "en_b", "sel_half", "sel_half_b", "sel_quarter", "sel_quarter_b")
SETTLED, ENABLED, RANGE_MOVED = 0, 1, 2
TRIP_V = 0.4
# DIV nearer the trip than this is a bench fault, because hysteresis and offset decide it
TRIP_MARGIN_V = 0.03
VOUT_TOLERANCE_V = 5e-3
LOGIC_MARGIN = 0.1
CHECK_LINE = re.compile(r"^check (\S+) ([01xzXZ]+)$")
SUMMARY_LINE = re.compile(r"^(checks|unknowns) = (\d+)$")
SIMULATOR_ERROR = re.compile(r"error|failed|abort|cannot|can't|not found", re.IGNORECASE)


def read_checks(path):
    """Rows of the check file that logic.sp writes, as dicts of floats."""
    table = read(path)
    if tuple(table) != COLUMNS:
        raise MeasurementError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = [dict(zip(COLUMNS, (float(value) for value in values))) for values in zip(*table.values())]
    for number, row in enumerate(rows, start=2):
        if row["kind"] not in (SETTLED, ENABLED, RANGE_MOVED):
            raise MeasurementError(f"{path}:{number}: unknown kind {row['kind']:g}")
    return rows


def decode(en, ranged):
    """The truth table of malsen_ctrl."""
    return {"en_a": en, "en_b": not en, "sel_half": not ranged, "sel_half_b": ranged,
            "sel_quarter": ranged, "sel_quarter_b": not ranged}


def level(value, avdd):
    """True or False for a logic level within LOGIC_MARGIN of a rail, None in between."""
    if value > (1 - LOGIC_MARGIN) * avdd:
        return True
    if value < LOGIC_MARGIN * avdd:
        return False
    return None


def _input(row, name):
    state = level(row[name], row["avdd"])
    if state is None:
        raise MeasurementError(f"{name} at {row[name]:.4g} V at {row['time'] * 1e6:.3f} us is no logic level")
    return state


def _judge_level(row, name, expected):
    state = level(row[name], row["avdd"])
    if state is expected:
        return []
    shown = "undefined" if state is None else ("high" if state else "low")
    return [f"{name} {shown} ({row[name]:.4g} V), expected {'high' if expected else 'low'}"]


def row_failures(row):
    """Mismatches of one check against the truth table, the divided VSENSE and the flag."""
    en = _input(row, "en")
    ranged = _input(row, "range")
    failures = []
    for name, expected in decode(en, ranged).items():
        failures += _judge_level(row, name, expected)

    div = row["vsense"] * (0.25 if ranged else 0.5)
    if not en:
        if abs(row["vout"]) > VOUT_TOLERANCE_V:
            failures.append(f"vout {row['vout'] * 1e3:.2f} mV with en low, expected 0 V")
        failures += _judge_level(row, "bod", False)
    elif row["kind"] == ENABLED:
        # ready must not have risen yet
        failures += _judge_level(row, "bod", False)
    elif row["kind"] == SETTLED:
        if abs(row["vout"] - div) > VOUT_TOLERANCE_V:
            failures.append(f"vout {row['vout'] * 1e3:.2f} mV, expected {div * 1e3:.2f} mV")
        if abs(div - TRIP_V) < TRIP_MARGIN_V:
            raise MeasurementError(f"div {div:.4g} V at {row['time'] * 1e6:.3f} us is too near the trip")
        failures += _judge_level(row, "bod", div < TRIP_V)
    return failures


def check_failures(rows):
    """One line for each mismatch, in time order."""
    lines = []
    for row in sorted(rows, key=lambda row: row["time"]):
        for failure in row_failures(row):
            lines.append(f"{row['time'] * 1e6:.3f} us: {failure}")
    return lines


def simulator_errors(text):
    """Lines of an ngspice log that report an error or a failed measure."""
    return [line.strip() for line in text.splitlines() if SIMULATOR_ERROR.search(line)]


def reset_unknowns(text):
    """Unknown output bits over the reset test's checks, counted from its check lines.

    The count must agree with the test's own summary.
    """
    checks = unknowns = 0
    summary = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK_LINE.match(line)
            if not match:
                raise MeasurementError(f"reset test: unparsed line {line!r}")
            checks += 1
            unknowns += sum(bit in "xzXZ" for bit in match.group(2))
            continue
        match = SUMMARY_LINE.match(line)
        if match:
            if match.group(1) in summary:
                raise MeasurementError(f"reset test: two {match.group(1)} lines")
            summary[match.group(1)] = int(match.group(2))
    if checks == 0:
        raise MeasurementError("reset test: no check lines")
    for name in ("checks", "unknowns"):
        if name not in summary:
            raise MeasurementError(f"reset test: no {name} line")
    if summary["checks"] != checks or summary["unknowns"] != unknowns:
        raise MeasurementError(f"reset test: summary {summary} disagrees with {checks} checks "
                               f"and {unknowns} unknowns read")
    return unknowns


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text()


def figures(work):
    work = Path(work)
    errors = simulator_errors(_text(work / "logic.log"))
    if errors:
        raise MeasurementError("ngspice: " + "; ".join(errors[:5]))
    failures = check_failures(read_checks(work / "logic_checks.txt"))
    unknowns = reset_unknowns(_text(work / "reset.log"))
    return failures, unknowns


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m malsen.logic RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        failures, unknowns = figures(argv[1])
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(f"failed check at {line}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
