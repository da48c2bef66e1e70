from pathlib import Path

import numpy as np
import pytest

from malsen import post
from malsen.waves import MeasurementError
from synthetic import comparator

VDD = 1.8
CASES = Path(__file__).parent / "cases"
RATIO = 100 / 201


def _write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _bod_files(folder, rise, fall, delay, hold_level):
    us = 1e-6
    t = np.arange(0, 130 * us, 5e-9)
    source = np.interp(t, [0, 10 * us, 20 * us, 25 * us, 35 * us, 40 * us, 80 * us, 85 * us, 125 * us, 130 * us],
                       [0.885, 0.885, 0.725, 0.725, 0.885, 0.885, 0.725, 0.725, 0.885, 0.885])
    div = source * RATIO
    _write(folder / "bod_sweep.dat", {"time": t, "v(source)": source, "v(xdut.div)": div,
                                      "v(bod)": comparator(t, div, rise, fall, delay)})
    th = np.arange(0, 75 * us, 5e-9)
    mid = hold_level / RATIO
    source = np.interp(th, [0, 10 * us, 20 * us, 35 * us, 45 * us, 50 * us, 60 * us, 75 * us],
                       [0.885, 0.885, mid, mid, 0.725, 0.725, mid, mid])
    div = source * RATIO
    _write(folder / "bod_hold.dat", {"time": th, "v(source)": source, "v(xdut.div)": div,
                                     "v(bod)": comparator(th, div, rise, fall, delay)})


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


STEP_LOWS = {"r0_low": 0.5, "r0_high": 1.1, "r1_low": 1.0, "r1_high": 1.9}


def _step_files(folder, slow=None, tau_slow=0.0, levels=None):
    """Step records with 30 ns settling everywhere except the one named in slow."""
    us = 1e-6
    t = np.arange(0, 3.3 * us, 1e-9)
    for name, low in STEP_LOWS.items():
        taus = {"up": 30e-9, "down": 30e-9}
        if slow and slow[0] == name:
            taus[slow[1]] = tau_slow
        high = low + 0.1
        ratio = 0.5 if name.startswith("r0") else 0.25
        edges = levels or [low, low, high, high, low, low]
        source = np.interp(t, [0, 0.3 * us, 0.31 * us, 1.8 * us, 1.81 * us, 3.3 * us], edges)
        up = np.where(t > 0.3 * us, 1 - np.exp(-(t - 0.3 * us) / taus["up"]), 0)
        down = np.where(t > 1.8 * us, 1 - np.exp(-(t - 1.8 * us) / taus["down"]), 0)
        vout = ratio * (low + 0.1 * up - 0.1 * down)
        _write(folder / f"step_{name}.dat", {"time": t, "v(source)": source, "v(vout)": vout})


@pytest.mark.parametrize("slow, tau, band", [(("r0_low", "up"), 60e-9, 50), (("r0_high", "down"), 70e-9, 50),
                                             (("r1_high", "down"), 80e-9, 25), (("r1_low", "up"), 90e-9, 25)])
def test_step_takes_the_slowest_of_eight(run_folder, capsys, slow, tau, band):
    _step_files(run_folder, slow, tau)
    figures = post.step(run_folder)
    # a VOUT step of band mV enters the 1 mV band after tau * ln(band)
    assert figures["settle_ns"] == pytest.approx(tau * 1e9 * np.log(band), rel=0.01)
    assert f"worst step: {slow[0]}_{slow[1]}" in capsys.readouterr().err


def test_step_reads_the_fast_records_too(run_folder):
    _step_files(run_folder)
    assert post.step(run_folder)["settle_ns"] == pytest.approx(30 * np.log(50), rel=0.01)


def test_step_needs_all_four_records(run_folder):
    _step_files(run_folder)
    (run_folder / "step_r1_high.dat").unlink()
    with pytest.raises(MeasurementError):
        post.step(run_folder)


def test_step_rejects_a_garbled_record(run_folder):
    _step_files(run_folder)
    (run_folder / "step_r0_high.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        post.step(run_folder)


def test_step_fails_when_a_level_is_too_short(run_folder):
    # a 400 ns tail still moves by 1.3 mV over the last fifth of the 1.5 us level
    _step_files(run_folder, ("r0_low", "up"), 400e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        post.step(run_folder)


@pytest.mark.parametrize("levels", [[0.5, 0.5, 0.6, 0.6, 0.6, 0.6], [0.6, 0.6, 0.5, 0.5, 0.6, 0.6],
                                    [0.5, 0.5, 0.55, 0.55, 0.5, 0.5]])
def test_step_rejects_a_source_unlike_the_bench(run_folder, levels):
    _step_files(run_folder, levels=levels)
    with pytest.raises(MeasurementError):
        post.step(run_folder)


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "lin"]) == 1
    assert post.main(["post", "nothing"]) == 2


def _startup_files(folder, en_flag_delay, slow_flag=None, por_delays=None):
    """Ideal startup records: VOUT settles with 0.1 us from its enable, and BOD rises
    en_flag_delay after an EN wake on a failing rail; slow_flag adds a BOD pulse on
    the slow healthy ramp between two AVDD levels. POR_N rises 20 us after AVDD
    passes 1.6 V, or after the run's own delay in por_delays."""
    us = 1e-6
    for run in ("fast_healthy", "fast_failing", "slow_healthy", "slow_failing"):
        fast = run.startswith("fast")
        ramp = 100 * us if fast else 10e-3
        t = np.arange(0, ramp + (130 * us if fast else 50 * us), 10e-9 if fast else 1e-6)
        avdd = np.minimum(t / ramp, 1.0) * VDD
        rail, wake_rail = (1.0, 0.7) if run.endswith("healthy") else (0.7, 1.0)
        en = avdd.copy()
        vsense = np.full(len(t), rail)
        if fast:
            off, on = ramp + 50 * us, ramp + 80 * us
            en = np.where((t > off) & (t < on), 0.0, en)
            vsense = np.where(t > off + 5 * us, wake_rail, rail)
        enable = np.where(t >= (ramp + 80 * us if fast else 0), ramp + 80 * us if fast else 0.0, 0.0)
        tap = vsense * 0.5
        running = (en > avdd / 2) & (avdd > 1.0)
        vout = np.where(running, tap * (1 - np.exp(-np.maximum(t - enable, 0.0) / 0.1e-6)), 0.0)
        late = (t > enable) & (t < enable + en_flag_delay) if fast else np.zeros(len(t), bool)
        bod = np.where(running & (tap < 0.4) & ~late, avdd, 0.0)
        if slow_flag and run == "slow_healthy":
            bod = np.where((avdd > slow_flag[0]) & (avdd < slow_flag[1]), avdd, bod)
        release = ramp * 1.6 / VDD + (por_delays or {}).get(run, 20 * us)
        por_n = np.where(t >= release, avdd, 0.0)
        _write(folder / f"startup_{run}.dat", {
            "time": t, "v(avdd)": avdd, "v(en)": en, "v(range)": np.zeros(len(t)), "v(source)": vsense,
            "v(vsense)": vsense, "v(xdut.div)": tap, "v(vout)": vout, "v(bod)": bod, "v(por_n)": por_n,
            "i(vdd)": np.zeros(len(t))})


def test_startup_takes_the_late_flag_of_an_en_wake(run_folder):
    _startup_files(run_folder, en_flag_delay=3e-6)
    assert post.startup(run_folder)["wake_us"] == pytest.approx(3.0, abs=0.02)


def test_startup_false_flag_on_a_slow_ramp_fails_the_row(run_folder):
    _startup_files(run_folder, en_flag_delay=3e-6, slow_flag=(1.2, 1.25))
    assert post.startup(run_folder)["wake_us"] > 20


def test_startup_needs_every_run(run_folder):
    _startup_files(run_folder, en_flag_delay=3e-6)
    (run_folder / "startup_slow_failing.dat").unlink()
    with pytest.raises(MeasurementError):
        post.startup(run_folder)


@pytest.mark.parametrize("early", ["fast_healthy", "fast_failing"])
def test_startup_takes_the_earliest_por_release_against_its_wake(run_folder, capsys, early):
    # the wake ends as AVDD passes 1 V, at 55.6 us on the 100 us ramp, and AVDD passes 1.6 V at 88.9 us
    late = "fast_failing" if early == "fast_healthy" else "fast_healthy"
    _startup_files(run_folder, en_flag_delay=3e-6, por_delays={early: 5e-6, late: 30e-6})
    figures = post.startup(run_folder)
    assert figures["por_after_wake_us"] == pytest.approx(100 * 0.6 / VDD + 5.0, abs=0.05)
    assert f"earliest POR_N against its wake: {early}" in capsys.readouterr().err


def test_startup_needs_por_n(run_folder):
    _startup_files(run_folder, en_flag_delay=3e-6)
    path = run_folder / "startup_fast_failing.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [i for i, name in enumerate(names) if name != "v(por_n)"]
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="por_n"):
        post.startup(run_folder)
