"""Mean, sigma and extremes of the figures of a mismatch run of signoff sim."""
import math
import re
import sys
from pathlib import Path

import numpy as np

from malsen.waves import MeasurementError

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
COLUMNS = ("bench", "figure", "corner", "samples", "mean", "sigma", "min", "max", "mean-3sigma", "mean+3sigma")


def read_figures(path):
    """Figures printed as 'name = number' in one run's log, other lines ignored."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: non-finite {name}")
        if name in figures:
            raise MeasurementError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def sample_values(folder, bench, corner, names, count):
    """Each named figure over the samples of one bench at one corner, in sample order."""
    base = Path(folder) / "spec" / bench
    runs = {}
    for run in base.glob(f"{corner}_sample_*"):
        index = SAMPLE_FOLDER.search(run.name)
        if index and run.is_dir():
            runs[int(index.group(1))] = run
    if sorted(runs) != list(range(1, count + 1)):
        raise MeasurementError(f"{base}: {len(runs)} samples at {corner}, expected samples 1 to {count}")
    values = {name: [] for name in names}
    for index in sorted(runs):
        figures = read_figures(runs[index] / "post.log")
        for name in names:
            if name not in figures:
                raise MeasurementError(f"{runs[index]}: {name} was not printed")
            values[name].append(figures[name])
    return {name: np.array(found) for name, found in values.items()}


def statistics(values):
    """Mean, sample sigma, extremes and the mean plus and minus 3 sigma."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("statistics need two or more finite values")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "min": float(np.min(values)), "max": float(np.max(values)),
            "mean-3sigma": mean - 3 * sigma, "mean+3sigma": mean + 3 * sigma}


def rows(folder, bench, corners, names, count):
    result = []
    for corner in corners:
        for name, values in sample_values(folder, bench, corner, names, count).items():
            figures = statistics(values)
            result.append([bench, name, corner, str(count)] + [f"{figures[key]:.5g}" for key in COLUMNS[4:]])
    return result


# VSENSE at the ends of each range, and the ideal division
RANGE_ENDS = {"r0": ((0.5, 1.2), 0.5), "r1": ((1.0, 2.0), 0.25)}
ERROR_COLUMNS = ("range", "corner", "samples", "vsense_v", "mean_mv", "sigma_mv", "mean-3sigma_mv", "mean+3sigma_mv")


def vout_error_mv(ratio_err_pct, offset_mv, vsense, ideal):
    """VOUT minus the ideal division of the VSENSE pin, in mV, for each sample.

    The buffer offset is the one read at VOUT 0.4 V, which the match bench gives for
    range 0 alone, and it serves both ranges because the buffer sees the same DIV span.
    """
    ratio_err_pct = np.asarray(ratio_err_pct, float)
    offset_mv = np.asarray(offset_mv, float)
    if ratio_err_pct.shape != offset_mv.shape or not len(ratio_err_pct):
        raise MeasurementError("ratio errors and offsets must pair up, one of each per sample")
    if vsense <= 0 or not 0 < ideal < 1:
        raise MeasurementError(f"VSENSE {vsense} V and ratio {ideal} give no division")
    return vsense * ideal * ratio_err_pct / 100 * 1e3 + offset_mv


def vout_error_rows(folder, corners, count):
    result = []
    for corner in corners:
        names = [f"{name}_ratio_err_pct" for name in RANGE_ENDS] + ["offset_mv"]
        values = sample_values(folder, "match", corner, names, count)
        for name, (ends, ideal) in RANGE_ENDS.items():
            for vsense in ends:
                error = vout_error_mv(values[f"{name}_ratio_err_pct"], values["offset_mv"], vsense, ideal)
                figures = statistics(error)
                result.append([name, corner, str(count), f"{vsense:g}"]
                              + [f"{figures[key]:.4g}" for key in ("mean", "sigma", "mean-3sigma", "mean+3sigma")])
    return result


def _print_table(table):
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    for row in table:
        print("  ".join(field.ljust(width) for field, width in zip(row, widths)).rstrip())


def _table(groups, size, usage, header, make_rows):
    """Print the rows that make_rows gives for each group of size arguments, under header."""
    if not groups or len(groups) % size:
        print(f"usage: python3 -m malsen.mismatch {usage}", file=sys.stderr)
        return 2
    table = [list(header)]
    try:
        for start in range(0, len(groups), size):
            table += make_rows(*groups[start:start + size])
    except (MeasurementError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    _print_table(table)
    return 0


def main(argv):
    if argv[1:2] == ["vout-error"]:
        return _table(argv[2:], 3, "vout-error {FOLDER CORNER[,CORNER] SAMPLES}...", ERROR_COLUMNS,
                      lambda folder, corners, count: vout_error_rows(folder, corners.split(","), int(count)))
    return _table(argv[1:], 5, "{FOLDER BENCH CORNER[,CORNER] SAMPLES FIGURE[,FIGURE]}...", COLUMNS,
                  lambda folder, bench, corners, count, names:
                  rows(folder, bench, corners.split(","), names.split(","), int(count)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
