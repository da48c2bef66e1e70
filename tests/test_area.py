import json

import pytest

from malsen import area
from malsen.waves import MeasurementError

LIBERTY = """library (test) {
  cell ("sky130_fd_sc_hd__buf_1") {
    leakage_power () { value : 0.1; }
    area : 3.75;
  }
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 5.0;
  }
}
"""


def _cells(folder, ota="", extra=""):
    folder.mkdir(exist_ok=True)
    (folder / "malsen_ota.spice").write_text(
        ".subckt malsen_ota a b rz_length=5\n"
        "xm1 a b c d sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1 as=1 pd=1 ps=1  $ w=100 in a comment\n"
        "xr1 a b c sky130_fd_pr__res_high_po w=1 l={rz_length}\n"
        f"{ota}.ends\n")
    for block in area.BLOCKS:
        (folder / f"{block}.spice").write_text(
            f".subckt {block} a b\nxc1 a b sky130_fd_pr__cap_mim_m3_1 w=3 l=2\n{extra}.ends\n")


def test_device_area_known_answer(tmp_path):
    _cells(tmp_path)
    # 4 x 2 for the mos and 1 x 5 for the resistor at its default length
    assert area.device_area(tmp_path / "malsen_ota.spice") == pytest.approx(13.0)


def test_device_area_fails_without_sizes_or_devices(tmp_path):
    _cells(tmp_path, ota="xm2 a b c d sky130_fd_pr__pfet_01v8 w=1\n")
    with pytest.raises(MeasurementError):
        area.device_area(tmp_path / "malsen_ota.spice")
    (tmp_path / "empty.spice").write_text(".subckt empty a\n.ends\n")
    with pytest.raises(MeasurementError):
        area.device_area(tmp_path / "empty.spice")
    with pytest.raises(MeasurementError):
        area.device_area(tmp_path / "missing.spice")


def test_cell_area_from_liberty(tmp_path):
    (tmp_path / "cells.lib").write_text(LIBERTY)
    (tmp_path / "ctrl.spice").write_text(
        ".subckt ctrl a y\nx0 a 0 0 v v y sky130_fd_sc_hd__inv_2\nx1 a 0 0 v v y sky130_fd_sc_hd__buf_1\n"
        "x2 a 0 0 v v y sky130_fd_sc_hd__buf_1\n.ends\n")
    assert area.cell_area(tmp_path / "ctrl.spice", tmp_path / "cells.lib") == pytest.approx(12.5)
    (tmp_path / "ctrl.spice").write_text(".subckt ctrl a y\nx0 a 0 0 v v y sky130_fd_sc_hd__nand2_1\n.ends\n")
    with pytest.raises(MeasurementError):
        area.cell_area(tmp_path / "ctrl.spice", tmp_path / "cells.lib")


def test_estimates_scale_from_the_drawn_core(tmp_path):
    _cells(tmp_path / "cells")
    (tmp_path / "cells.lib").write_text(LIBERTY)
    (tmp_path / "ctrl.spice").write_text(".subckt ctrl a y\nx0 a 0 0 v v y sky130_fd_sc_hd__buf_1\n.ends\n")
    rows, scale = area.estimates(tmp_path / "cells", 39.0, tmp_path / "ctrl.spice", tmp_path / "cells.lib")
    assert scale == pytest.approx(3.0)
    table = {block: (devices, estimate) for block, devices, estimate in rows}
    assert table["malsen_ota"] == pytest.approx((13.0, 39.0))
    assert table["malsen_div"] == pytest.approx((6.0, 18.0))
    assert table["malsen_ctrl"] == pytest.approx((3.75, 3.75))
    with pytest.raises(MeasurementError):
        area.estimates(tmp_path / "cells", 0.0, tmp_path / "ctrl.spice", tmp_path / "cells.lib")


def test_main_fails_on_a_report_without_the_area(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {}}))
    assert area.main(["area", str(report)]) == 1
    assert area.main(["area", str(tmp_path / "missing.json")]) == 1
    assert area.main(["area"]) == 2
