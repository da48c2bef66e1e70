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


def main(argv):
    groups = argv[1:]
    if not groups or len(groups) % 5:
        print("usage: python3 -m malsen.mismatch {FOLDER BENCH CORNER[,CORNER] SAMPLES FIGURE[,FIGURE]}...",
              file=sys.stderr)
        return 2
    table = [list(COLUMNS)]
    try:
        for start in range(0, len(groups), 5):
            folder, bench, corners, count, names = groups[start:start + 5]
            table += rows(folder, bench, corners.split(","), names.split(","), int(count))
    except (MeasurementError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    widths = [max(len(row[column]) for row in table) for column in range(len(COLUMNS))]
    for row in table:
        print("  ".join(field.ljust(width) for field, width in zip(row, widths)).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
