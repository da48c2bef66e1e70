import numpy as np
import pytest

from malsen import post
from malsen.waves import MeasurementError

VDD = 1.8
RATIO = 100 / 201


def _write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _comparator(t, div, rise, fall, delay):
    """Flag with static trips rise and fall and a pure delay; high while the node is low.

    Trips that coincide leave no memory, so the flag is then low at the trip itself.
    """
    state = np.zeros(len(t), bool)
    high = div[0] < fall
    for i, value in enumerate(div):
        if rise == fall:
            high = value < fall
        elif not high and value < fall:
            high = True
        elif high and value > rise:
            high = False
        state[i] = high
    shift = int(round(delay / (t[1] - t[0])))
    state = np.concatenate((np.full(shift, state[0]), state[:len(state) - shift]))
    return np.where(state, VDD, 0.0)


def _bod_files(folder, rise, fall, delay, hold_level):
    us = 1e-6
    t = np.arange(0, 130 * us, 5e-9)
    source = np.interp(t, [0, 10 * us, 20 * us, 25 * us, 35 * us, 40 * us, 80 * us, 85 * us, 125 * us, 130 * us],
                       [0.885, 0.885, 0.725, 0.725, 0.885, 0.885, 0.725, 0.725, 0.885, 0.885])
    div = source * RATIO
    _write(folder / "bod_sweep.dat", {"time": t, "v(source)": source, "v(xdut.div)": div,
                                      "v(bod)": _comparator(t, div, rise, fall, delay)})
    th = np.arange(0, 75 * us, 5e-9)
    mid = hold_level / RATIO
    source = np.interp(th, [0, 10 * us, 20 * us, 35 * us, 45 * us, 50 * us, 60 * us, 75 * us],
                       [0.885, 0.885, mid, mid, 0.725, 0.725, mid, mid])
    div = source * RATIO
    _write(folder / "bod_hold.dat", {"time": th, "v(source)": source, "v(xdut.div)": div,
                                     "v(bod)": _comparator(th, div, rise, fall, delay)})


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_bod_trips_and_hysteresis(run_folder):
    _bod_files(run_folder, rise=0.407, fall=0.395, delay=0.5e-6, hold_level=0.401)
    figures = post.bod(run_folder)
    assert figures["mid_v"] == pytest.approx(0.401, abs=0.1e-3)
    assert figures["hyst_mv"] == pytest.approx(12.0, abs=0.2)


def test_comparator_without_hysteresis_reads_negative(run_folder):
    # a plain ramp reading would give delay times slope, about +4.8 mV here
    _bod_files(run_folder, rise=0.400, fall=0.400, delay=0.3e-6, hold_level=0.400)
    figures = post.bod(run_folder)
    assert figures["hyst_mv"] < 0
    assert figures["mid_v"] == pytest.approx(0.400, abs=0.1e-3)


def test_bod_needs_its_hold_record(run_folder):
    _bod_files(run_folder, rise=0.407, fall=0.395, delay=0.5e-6, hold_level=0.401)
    (run_folder / "bod_hold.dat").unlink()
    with pytest.raises(MeasurementError):
        post.bod(run_folder)


def test_bod_hold_away_from_the_midpoint_fails(run_folder):
    _bod_files(run_folder, rise=0.407, fall=0.395, delay=0.5e-6, hold_level=0.420)
    with pytest.raises(MeasurementError):
        post.bod(run_folder)


def test_lin_reads_both_ranges(run_folder):
    sweep = np.linspace(0.5, 1.2, 71)
    bow = 0.4e-3 * np.sin(np.pi * (sweep - 0.5) / 0.7)
    _write(run_folder / "lin_r0.dat", {"v-sweep": sweep, "v(vout)": sweep / 2 + bow})
    sweep = np.linspace(1.0, 2.0, 101)
    _write(run_folder / "lin_r1.dat", {"v-sweep": sweep, "v(vout)": sweep / 4})
    figures = post.lin(run_folder)
    # a half sine bow of 0.4 mV leaves its largest residual at the middle, about 0.4 * (1 - 2/pi) * 1.5
    assert 0.2 < figures["r0_dev_mv"] < 0.4
    assert figures["r1_dev_mv"] < 1e-6


def test_match_ratio_and_offset(run_folder):
    _write(run_folder / "match_r0.dat", {"v(vsense)": [0.796], "v(xdut.div)": [0.3990], "v(vout)": [0.4012],
                                          "v(xdut.ready)": [1.8]})
    _write(run_folder / "match_r1.dat", {"v(vsense)": [1.592], "v(xdut.div)": [0.3970], "v(vout)": [0.3980],
                                          "v(xdut.ready)": [1.8]})
    figures = post.match(run_folder)
    assert figures["r0_ratio_err_pct"] == pytest.approx((0.3990 / 0.796 / 0.5 - 1) * 100)
    assert figures["r1_ratio_err_pct"] == pytest.approx((0.3970 / 1.592 / 0.25 - 1) * 100)
    assert figures["offset_mv"] == pytest.approx(2.2)


def test_step_takes_the_slowest_step(run_folder):
    us = 1e-6
    t = np.arange(0, 9 * us, 1e-9)
    for name, tau_up, tau_down in (("r0", 40e-9, 60e-9), ("r1", 50e-9, 30e-9)):
        source = np.interp(t, [0, 3 * us, 3.01 * us, 6 * us, 6.01 * us, 9 * us], [0.75, 0.75, 0.85, 0.85, 0.75, 0.75])
        up = np.where(t > 3 * us, 1 - np.exp(-(t - 3 * us) / tau_up), 0)
        down = np.where(t > 6 * us, 1 - np.exp(-(t - 6 * us) / tau_down), 0)
        vout = 0.375 + 0.05 * up - 0.05 * down
        _write(run_folder / f"step_{name}.dat", {"time": t, "v(source)": source, "v(vout)": vout})
    figures = post.step(run_folder)
    assert figures["settle_ns"] == pytest.approx(60 * np.log(50), rel=0.01)


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "lin"]) == 1
    assert post.main(["post", "nothing"]) == 2
