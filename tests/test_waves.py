from pathlib import Path

import numpy as np
import pytest

from malsen.waves import MeasurementError, column, crossings, read

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(vout)\n 0 0.25\n 1e-9 0.5\n")
    waves = read(path)
    assert list(column(waves, "v(vout)")) == [0.25, 0.5]
    assert column(waves, "time")[1] == 1e-9


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "header_only.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        read(CASES / name)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(vout)\n 0 0.25\n")
    with pytest.raises(MeasurementError):
        column(read(path), "v(bod)")


def test_crossings_keep_their_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, 1) == [0.25, 2.25]
    assert crossings(t, v, 0.25, -1) == [1.75, 3.75]
