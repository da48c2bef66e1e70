import math

import numpy as np
import pytest

from malsen import mismatch
from malsen.waves import MeasurementError


def _samples(folder, corner, offsets, extra=""):
    for index, offset in offsets.items():
        run = folder / "spec" / "match" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"{extra}offset_mv = {offset}\nr0_ratio_err_pct = {offset / 100}\n")


def test_statistics_known_answer():
    figures = mismatch.statistics([4.0, 1.0, 5.0, 2.0, 3.0])
    # sample sigma of 1 to 5 is sqrt(2.5), not the population sqrt(2)
    sigma = math.sqrt(2.5)
    assert figures["mean"] == pytest.approx(3.0)
    assert figures["sigma"] == pytest.approx(sigma)
    assert (figures["min"], figures["max"]) == (1.0, 5.0)
    assert figures["mean-3sigma"] == pytest.approx(3.0 - 3 * sigma)
    assert figures["mean+3sigma"] == pytest.approx(3.0 + 3 * sigma)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan, 2.0]])
def test_statistics_reject_too_few_or_non_finite(values):
    with pytest.raises(MeasurementError):
        mismatch.statistics(values)


def test_samples_are_read_in_sample_order(tmp_path):
    offsets = {index: float(index) for index in range(1, 12)}
    _samples(tmp_path, "tt", offsets, extra="worst step: none\n")
    _samples(tmp_path, "ss", {1: 9.0, 2: 9.0})
    values = mismatch.sample_values(tmp_path, "match", "tt", ["offset_mv", "r0_ratio_err_pct"], 11)
    assert list(values["offset_mv"]) == [float(index) for index in range(1, 12)]
    assert values["r0_ratio_err_pct"] == pytest.approx(np.arange(1, 12) / 100)


def test_a_missing_sample_fails(tmp_path):
    _samples(tmp_path, "tt", {1: 1.0, 2: 2.0, 4: 4.0})
    with pytest.raises(MeasurementError):
        mismatch.sample_values(tmp_path, "match", "tt", ["offset_mv"], 3)
    with pytest.raises(MeasurementError):
        mismatch.sample_values(tmp_path, "match", "tt", ["offset_mv"], 4)


def test_a_missing_log_or_figure_fails(tmp_path):
    _samples(tmp_path, "tt", {1: 1.0, 2: 2.0})
    with pytest.raises(MeasurementError):
        mismatch.sample_values(tmp_path, "match", "tt", ["hyst_mv"], 2)
    (tmp_path / "spec" / "match" / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(MeasurementError):
        mismatch.sample_values(tmp_path, "match", "tt", ["offset_mv"], 2)


@pytest.mark.parametrize("text", ["offset_mv = 0.4x\n", "offset_mv = nan\n", "offset_mv = 1\noffset_mv = 2\n"])
def test_a_garbled_log_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        mismatch.read_figures(log)


def test_main_prints_a_row_for_each_figure_and_corner(tmp_path, capsys):
    _samples(tmp_path, "ss", {1: -1.0, 2: 3.0})
    _samples(tmp_path, "ff", {1: 2.0, 2: 4.0})
    assert mismatch.main(["mismatch", str(tmp_path), "match", "ss,ff", "2", "offset_mv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == list(mismatch.COLUMNS)
    ss, ff = (line.split() for line in lines[1:])
    assert ss[:4] == ["match", "offset_mv", "ss", "2"]
    assert [float(field) for field in ss[4:8]] == pytest.approx([1.0, math.sqrt(8), -1.0, 3.0], rel=1e-4)
    assert ff[2] == "ff" and float(ff[4]) == pytest.approx(3.0)


def test_main_fails_on_bad_arguments_or_data(tmp_path, capsys):
    assert mismatch.main(["mismatch", str(tmp_path), "match", "tt", "2"]) == 2
    assert mismatch.main(["mismatch", str(tmp_path), "match", "tt", "2", "offset_mv"]) == 1
    assert mismatch.main(["mismatch", str(tmp_path), "match", "tt", "two", "offset_mv"]) == 1


def test_vout_error_known_answer():
    # 0.1 % of 0.6 V is 0.6 mV, added to each sample's own offset
    error = mismatch.vout_error_mv([0.1, -0.2], [2.0, -1.0], 1.2, 0.5)
    assert error == pytest.approx([2.6, -2.2])
    # the same ratio error at range 1's top end, 0.5 V of DIV
    assert mismatch.vout_error_mv([0.1], [0.0], 2.0, 0.25) == pytest.approx([0.5])


@pytest.mark.parametrize("ratio, offset, vsense, ideal", [
    ([0.1, 0.2], [1.0], 1.2, 0.5),
    ([], [], 1.2, 0.5),
    ([0.1], [1.0], 0.0, 0.5),
    ([0.1], [1.0], 1.2, 2.0),
])
def test_vout_error_rejects_unpaired_or_undefined_input(ratio, offset, vsense, ideal):
    with pytest.raises(MeasurementError):
        mismatch.vout_error_mv(ratio, offset, vsense, ideal)


def _error_samples(folder, corner, samples):
    for index, (r0, r1, offset) in enumerate(samples, start=1):
        run = folder / "spec" / "match" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"r0_ratio_err_pct = {r0}\noffset_mv = {offset}\nr1_ratio_err_pct = {r1}\n")


def test_vout_error_rows_per_range_end(tmp_path, capsys):
    _error_samples(tmp_path, "tt", [(0.2, -0.4, 1.0), (0.0, 0.0, 3.0)])
    assert mismatch.main(["mismatch", "vout-error", str(tmp_path), "tt", "2"]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert lines[0] == list(mismatch.ERROR_COLUMNS)
    rows = {(row[0], row[3]): [float(field) for field in row[4:]] for row in lines[1:]}
    assert set(rows) == {("r0", "0.5"), ("r0", "1.2"), ("r1", "1"), ("r1", "2")}
    # range 0 at 1.2 V reads 2.2 and 3 mV, range 1 at 2.0 V reads -1 and 3 mV
    assert rows[("r0", "1.2")][0] == pytest.approx(2.6, abs=1e-3)
    assert rows[("r0", "1.2")][1] == pytest.approx(0.8 / math.sqrt(2), abs=1e-3)
    assert rows[("r1", "2")][0] == pytest.approx(1.0, abs=1e-3)
    assert rows[("r1", "2")][1] == pytest.approx(4.0 / math.sqrt(2), abs=1e-3)


def test_vout_error_fails_on_missing_figure_or_arguments(tmp_path, capsys):
    _samples(tmp_path, "tt", {1: 1.0, 2: 2.0})
    assert mismatch.main(["mismatch", "vout-error", str(tmp_path), "tt", "2"]) == 1
    assert mismatch.main(["mismatch", "vout-error", str(tmp_path), "tt"]) == 2
