from pathlib import Path

import pytest

from malsen import logic
from malsen.waves import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def _rows():
    return logic.read_checks(CASES / "logic_checks.txt")


def _write(path, rows):
    lines = [" ".join(logic.COLUMNS)]
    lines += [" ".join(f"{row[name]:.6g}" for name in logic.COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _at(rows, us):
    return next(row for row in rows if abs(row["time"] - us * 1e-6) < 1e-9)


def test_decode_truth_table():
    assert logic.decode(True, False) == {"en_a": True, "en_b": False, "sel_half": True,
                                         "sel_half_b": False, "sel_quarter": False, "sel_quarter_b": True}
    assert logic.decode(False, True) == {"en_a": False, "en_b": True, "sel_half": False,
                                         "sel_half_b": True, "sel_quarter": True, "sel_quarter_b": False}


def test_levels_near_the_rails_only():
    assert logic.level(1.75, VDD) is True
    assert logic.level(0.05, VDD) is False
    assert logic.level(0.9, VDD) is None
    assert logic.level(1.5, VDD) is None


def test_recorded_run_has_no_failures():
    rows = _rows()
    assert len(rows) == 23
    assert logic.check_failures(rows) == []


def test_planted_file_has_three_failures():
    failures = logic.check_failures(logic.read_checks(CASES / "logic_checks_planted.txt"))
    assert len(failures) == 3
    assert failures[0].startswith("48.000 us: sel_half undefined")
    assert failures[1].startswith("78.000 us: vout 586.96 mV, expected 597.01 mV")
    assert failures[2].startswith("100.100 us: bod high")


def test_swapped_selects_fail_at_every_check():
    rows = _rows()
    for row in rows:
        row["sel_half"], row["sel_quarter"] = row["sel_quarter"], row["sel_half"]
    assert len(logic.check_failures(rows)) == 2 * len(rows)


def test_swapped_enables_fail_at_every_check():
    rows = _rows()
    for row in rows:
        row["en_a"], row["en_b"] = row["en_b"], row["en_a"]
    failures = logic.check_failures(rows)
    assert sum("en_a" in line for line in failures) == len(rows)
    assert sum("en_b" in line for line in failures) == len(rows)


def test_vout_at_the_other_ratio_fails():
    rows = _rows()
    row = _at(rows, 38)
    row["vout"] = row["vsense"] / 4
    failures = logic.check_failures(rows)
    assert len(failures) == 1 and failures[0].startswith("38.000 us: vout")


def test_vout_two_millivolts_off_passes_and_ten_fail():
    rows = _rows()
    _at(rows, 58)["vout"] += 2e-3
    assert logic.check_failures(rows) == []
    _at(rows, 58)["vout"] -= 12e-3
    assert len(logic.check_failures(rows)) == 1


def test_vout_left_up_with_en_low_fails():
    rows = _rows()
    _at(rows, 88)["vout"] = 0.3
    failures = logic.check_failures(rows)
    assert len(failures) == 1 and "with en low" in failures[0]


def test_flag_in_either_wrong_state_fails():
    rows = _rows()
    _at(rows, 48)["bod"] = 0.0
    _at(rows, 58)["bod"] = VDD
    failures = logic.check_failures(rows)
    assert [line[:10] for line in failures] == ["48.000 us:", "58.000 us:"]
    assert "bod low" in failures[0] and "bod high" in failures[1]


def test_flag_high_with_en_low_fails():
    rows = _rows()
    _at(rows, 98)["bod"] = VDD
    assert len(logic.check_failures(rows)) == 1


def test_flag_after_a_range_edge_is_not_judged():
    rows = _rows()
    _at(rows, 70.05)["bod"] = 0.9
    _at(rows, 70.05)["vout"] = 0.39
    assert logic.check_failures(rows) == []


def test_input_between_levels_is_an_error():
    rows = _rows()
    _at(rows, 28)["range"] = 0.9
    with pytest.raises(MeasurementError, match="no logic level"):
        logic.check_failures(rows)


def test_div_at_the_trip_is_an_error():
    rows = _rows()
    _at(rows, 28)["vsense"] = 0.81
    with pytest.raises(MeasurementError, match="too near the trip"):
        logic.check_failures(rows)


def test_written_rows_read_back(tmp_path):
    path = tmp_path / "checks.txt"
    _write(path, _rows())
    assert logic.check_failures(logic.read_checks(path)) == []


def test_missing_check_file_is_an_error(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        logic.read_checks(tmp_path / "logic_checks.txt")


def test_header_only_is_an_error(tmp_path):
    path = tmp_path / "checks.txt"
    path.write_text(" ".join(logic.COLUMNS) + "\n")
    with pytest.raises(MeasurementError, match="no data rows"):
        logic.read_checks(path)


def test_wrong_header_is_an_error(tmp_path):
    path = tmp_path / "checks.txt"
    text = (CASES / "logic_checks.txt").read_text().replace("sel_half sel_half_b", "sel_half_b sel_half")
    path.write_text(text)
    with pytest.raises(MeasurementError, match="header"):
        logic.read_checks(path)


def test_missing_measure_is_an_error(tmp_path):
    # a failed meas leaves its echo field empty
    lines = (CASES / "logic_checks.txt").read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " "
    path = tmp_path / "checks.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        logic.read_checks(path)


def test_garbled_value_is_an_error(tmp_path):
    lines = (CASES / "logic_checks.txt").read_text().splitlines()
    lines[3] = lines[3].replace("0.696517", "0.69x517")
    path = tmp_path / "checks.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        logic.read_checks(path)


def test_unknown_kind_is_an_error(tmp_path):
    rows = _rows()
    rows[0]["kind"] = 3
    path = tmp_path / "checks.txt"
    _write(path, rows)
    with pytest.raises(MeasurementError, match="kind"):
        logic.read_checks(path)


def test_simulator_errors_are_found():
    text = "No. of Data Rows : 108\nError: measure  vb  find(AT) : out of interval\n meas tran vb find v(a) at=2u failed!\n"
    assert len(logic.simulator_errors(text)) == 2
    assert logic.simulator_errors("No. of Data Rows : 108\nvb = 1.0\n") == []


RESET_TEXT = """check reset_range_unset 01
check reset_range_0 011001
check enabled_range_1 100110
checks = 3
unknowns = 0
"""


def test_reset_summary_with_no_unknowns():
    assert logic.reset_unknowns(RESET_TEXT) == 0


def test_reset_unknowns_are_counted():
    text = RESET_TEXT.replace("check reset_range_0 011001", "check reset_range_0 01x00z")
    text = text.replace("unknowns = 0", "unknowns = 2")
    assert logic.reset_unknowns(text) == 2


def test_reset_summary_that_disagrees_is_an_error():
    text = RESET_TEXT.replace("check reset_range_0 011001", "check reset_range_0 01x001")
    with pytest.raises(MeasurementError, match="disagrees"):
        logic.reset_unknowns(text)


def test_reset_without_summary_is_an_error():
    text = RESET_TEXT.replace("unknowns = 0\n", "")
    with pytest.raises(MeasurementError, match="no unknowns line"):
        logic.reset_unknowns(text)


def test_reset_without_checks_is_an_error():
    with pytest.raises(MeasurementError, match="no check lines"):
        logic.reset_unknowns("checks = 0\nunknowns = 0\n")


def test_garbled_reset_line_is_an_error():
    text = RESET_TEXT.replace("check reset_range_0 011001", "check reset_range_0 0110?1")
    with pytest.raises(MeasurementError, match="unparsed"):
        logic.reset_unknowns(text)


def test_run_folder_without_ngspice_log_is_an_error(tmp_path):
    (tmp_path / "logic_checks.txt").write_text((CASES / "logic_checks.txt").read_text())
    (tmp_path / "reset.log").write_text(RESET_TEXT)
    with pytest.raises(MeasurementError, match="logic.log: no such file"):
        logic.figures(tmp_path)


def test_run_folder_with_a_failed_measure_is_an_error(tmp_path):
    (tmp_path / "logic.log").write_text(" meas tran bod_at find v(bod) at=1e-3 failed!\n")
    (tmp_path / "logic_checks.txt").write_text((CASES / "logic_checks.txt").read_text())
    (tmp_path / "reset.log").write_text(RESET_TEXT)
    with pytest.raises(MeasurementError, match="ngspice"):
        logic.figures(tmp_path)


def test_main_prints_both_figures(tmp_path, capsys):
    (tmp_path / "logic.log").write_text("No. of Data Rows : 108\n")
    (tmp_path / "logic_checks.txt").write_text((CASES / "logic_checks_planted.txt").read_text())
    (tmp_path / "reset.log").write_text(RESET_TEXT)
    assert logic.main(["logic", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 3", "unknowns = 0"]
