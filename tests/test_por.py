import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from malsen import checks, por
from malsen.waves import MeasurementError, crossings

VDD = 1.8
US = 1e-6
RISE = 1.6
FALL = 1.52
DELAY = 20 * US
IQ = 0.35e-6
CASES = Path(__file__).parent / "cases"


def _write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


def _pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, np.array(times) * US, values)


def _reset(t, avdd, vref, rise=RISE, fall=FALL, delay=DELAY, lag=0.0):
    """Ideal reset: a comparator on AVDD against 4 x VREF with hysteresis and a pure lag, a
    presence check at 3/16 of AVDD, a hold below 1 V and a release delay."""
    scale = vref / 0.4
    above = np.zeros(len(t), bool)
    state = False
    for i in range(len(t)):
        if avdd[i] >= rise * scale[i]:
            state = True
        elif avdd[i] < fall * scale[i]:
            state = False
        above[i] = state
    if lag:
        above = above[np.clip(np.searchsorted(t, t - lag, side="right") - 1, 0, None)]
    ok = above & (vref > 3 / 16 * avdd) & (avdd > 1.0)
    start = checks._last_event(t, np.concatenate(([ok[0]], ok[1:] & ~ok[:-1])))
    released = ok & (t - start >= delay)
    return np.where(above, avdd, 0.0), np.where(released, avdd, 0.0)


def _circuit(t, avdd, vref=None, vsense=None, **reset):
    vref = np.full(len(t), 0.4) if vref is None else vref
    vsense = np.full(len(t), 1.0) if vsense is None else vsense
    above, por_n = _reset(t, avdd, vref, **reset)
    powered = avdd > 1.0
    return {"time": t, "v(avdd)": avdd, "v(vref)": vref, "v(vsense)": vsense,
            "v(bod)": np.where(powered & (vsense * 0.5 < 0.4), avdd, 0.0), "v(por_n)": por_n,
            "v(xdut.xpor.above)": above, "v(xdut.ready)": np.where(powered, avdd, 0.0)}


def _trip_avdd(t, order=("fast", "slow")):
    span = 0.35
    points = [(0, 0), (1, 1.4), (21, 1.4)]
    for rate in order:
        ramp = span / {"fast": 0.9e-3, "slow": 0.25e-3}[rate]
        now = points[-1][0]
        points += [(now + ramp, 1.75), (now + ramp + 60, 1.75), (now + 2 * ramp + 60, 1.4),
                   (now + 2 * ramp + 80, 1.4)]
    return _pwl(t, points)


def _ramp(name, **reset):
    length = {"1u": 1, "100u": 100, "10m": 10000}[name.split("_")[1]]
    t = np.arange(0, (length + 70) * US, (1 if length == 10000 else 0.05) * US)
    return _circuit(t, _pwl(t, [(0, 0), (length, VDD), (length + 70, VDD)]), **reset)


def _dip(edge, stop):
    t = np.arange(0, stop * US, 0.02 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (70, VDD), (70 + edge, 1.3), (72 + edge, 1.3), (72 + 2 * edge, VDD),
                    (stop, VDD)])
    return _circuit(t, avdd, vsense=np.full(len(t), 0.7))


def _collapse():
    t = np.arange(0, 145 * US, 0.02 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (60, VDD), (60.5, 0), (80.5, 0), (82.5, VDD), (145, VDD)])
    vsense = _pwl(t, [(0, 0.7), (65, 0.7), (70, 1.0), (145, 1.0)])
    return _circuit(t, avdd, vsense=vsense)


def _records():
    records = {name: _ramp(name) for name in por.RAMPS}
    t = np.arange(0, 3760 * US, 0.1 * US)
    records["trip"] = _circuit(t, _trip_avdd(t))
    t = np.arange(0, 100 * US, 0.02 * US)
    ripple = np.where(t > US, 0.025 * np.sin(2 * np.pi * 1e6 * (t - US)), 0.0)
    records["ripple"] = _circuit(t, _pwl(t, [(0, 0), (1, VDD), (100, VDD)]) + ripple)
    records["dip"] = _dip(2, 150)
    records["sag"] = _dip(0.02, 100)
    records["collapse"] = _collapse()
    t = np.arange(0, 250 * US, 0.05 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (250, VDD)])
    records["vref_late"] = _circuit(t, avdd, vref=_pwl(t, [(0, 0), (50, 0), (150, 0.4), (250, 0.4)]))
    t = np.arange(0, 70 * US, 0.05 * US)
    avdd = _pwl(t, [(0, 0), (1, 1.9), (70, 1.9)])
    for name, level in (("vref_0", 0.0), ("vref_100m", 0.1)):
        records[name] = _circuit(t, avdd, vref=np.full(len(t), level))
    return records


def _iq(current=IQ, released_at=21 * US):
    t = np.arange(0, 250 * US, 0.1 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (250, VDD)])
    return {"time": t, "v(avdd_alone)": avdd, "v(por_n_alone)": np.where(t >= released_at, avdd, 0.0),
            "i(vpor)": np.full(len(t), -current)}


@pytest.fixture(scope="module")
def healthy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("healthy")
    records = _records()
    for name, columns in records.items():
        _write(folder / f"por_{name}.dat", columns)
    _write(folder / "por_iq.dat", _iq())
    return folder, records


@pytest.fixture
def run_folder(tmp_path, monkeypatch, healthy):
    folder = tmp_path / "run"
    shutil.copytree(healthy[0], folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return folder


def _replace(folder, healthy, name, change):
    columns = {key: np.array(value) for key, value in healthy[1][name].items()}
    change(columns)
    _write(folder / f"por_{name}.dat", columns)


def _between(columns, start, stop):
    return (columns["time"] >= start * US) & (columns["time"] <= stop * US)


def test_healthy_reset_figures(run_folder, capsys):
    figures = por.por(run_folder)
    assert "failed check" not in capsys.readouterr().err
    assert figures["errors"] == 0
    assert figures["rise_v"] == pytest.approx(RISE, abs=0.3e-3)
    assert figures["fall_v"] == pytest.approx(FALL, abs=0.3e-3)
    assert figures["hyst_mv"] == pytest.approx((RISE - FALL) * 1e3, abs=0.5)
    assert figures["delay_us"] == pytest.approx(20.0, abs=0.1)
    assert figures["iq_ua"] == pytest.approx(0.35, rel=1e-6)


@pytest.mark.parametrize("delay_us", [10.0, 20.0, 40.0])
def test_delay_is_read_on_the_fast_ramp(run_folder, delay_us):
    _write(run_folder / f"por_{por.DELAY_RAMP}.dat", _ramp(por.DELAY_RAMP, delay=delay_us * US))
    assert por.por(run_folder)["delay_us"] == pytest.approx(delay_us, abs=0.1)


@pytest.mark.parametrize("lag", [0.5 * US, 1.0 * US])
@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_trips_are_corrected_to_zero_rate(lag, order):
    t = np.arange(0, 3760 * US, 0.1 * US)
    avdd = _trip_avdd(t, order)
    above, por_n = _reset(t, avdd, np.full(len(t), 0.4), lag=lag)
    rising, falling = por.trips(t, avdd, above, por_n)
    assert rising == pytest.approx(RISE, abs=0.3e-3)
    assert falling == pytest.approx(FALL, abs=0.3e-3)
    # read alone, the fast ramp is off by its slope times the lag
    fast = crossings(t, above - avdd / 2, 0.0, 1)[order.index("fast")]
    assert np.interp(fast, t, avdd) - RISE == pytest.approx(0.9e3 * lag, abs=0.1e-3)


def test_trips_reject_a_swapped_edge():
    t = np.arange(0, 3760 * US, 0.1 * US)
    avdd = _trip_avdd(t)
    above, por_n = _reset(t, avdd, np.full(len(t), 0.4))
    with pytest.raises(MeasurementError):
        por.trips(t, avdd, avdd - above, por_n)
    with pytest.raises(MeasurementError):
        por.trips(t, avdd, above, avdd - por_n)


def test_trips_need_two_rates():
    t = np.arange(0, 3760 * US, 0.1 * US)
    avdd = _trip_avdd(t, ("fast", "fast"))
    above, por_n = _reset(t, avdd, np.full(len(t), 0.4))
    with pytest.raises(MeasurementError):
        por.trips(t, avdd, above, por_n)


def _ramp_glitch(c):
    inside = (c["v(avdd)"] > 1.0) & (c["v(avdd)"] < 1.2)
    c["v(por_n)"] = np.where(inside, 0.3, c["v(por_n)"])


def _collapse_glitch(c):
    inside = (c["time"] > 80.5 * US) & (c["v(avdd)"] > 1.0) & (c["v(avdd)"] < 1.3)
    c["v(por_n)"] = np.where(inside, c["v(avdd)"], c["v(por_n)"])


def _drop(start, stop):
    def change(c):
        c["v(por_n)"] = np.where(_between(c, start, stop), 0.0, c["v(por_n)"])
    return change


def _raise(start, stop):
    def change(c):
        c["v(por_n)"] = np.where(_between(c, start, stop), c["v(avdd)"], c["v(por_n)"])
    return change


def _early_release(c):
    # avdd is back above the rising threshold at 75.2 us
    c["v(por_n)"] = np.where(c["time"] >= 77.22 * US, c["v(avdd)"], c["v(por_n)"])


def _lag(lag_us):
    # avdd falls through 1.5 V at 71.2 us in the dip, and por_n stays up for lag_us more
    def change(c):
        late = _between(c, 69, 71.2 + lag_us)
        c["v(por_n)"] = np.where(late, c["v(avdd)"], c["v(por_n)"])
    return change


def _flag(key, start, stop, high):
    def change(c):
        c[key] = np.where(_between(c, start, stop), c["v(avdd)"] if high else 0.0, c[key])
    return change


FAULTS = [
    ("ramp_100u_en_low", _ramp_glitch, "POR_N above 0.2 V with AVDD below 1.5 V"),
    ("collapse", _collapse_glitch, "POR_N above AVDD/2 with AVDD below 1.5 V"),
    ("ramp_1u_en_tied", _drop(60, 62), "POR_N low with AVDD at 1.7 V or above after the delay"),
    ("ripple", _drop(70, 70.5), "POR_N fell under the ripple"),
    ("dip", _raise(69, 100), "POR_N not asserted in the AVDD dip"),
    ("dip", _lag(3.0), "dip: POR_N above AVDD/2 with AVDD below 1.5 V"),
    ("dip", _early_release, "POR_N high again 2.0"),
    ("dip", _flag("v(bod)", 71, 72, False), "BOD changed through the AVDD dip"),
    ("dip", _flag("v(bod)", 0, 150, False), "BOD not high before the AVDD dip"),
    ("sag", _flag("v(xdut.ready)", 71, 71.5, False), "ready low in the AVDD sag"),
    ("collapse", _flag("v(bod)", 82.2, 85, True), "BOD high on a healthy rail after the collapse"),
    ("collapse", _flag("v(bod)", 0, 145, False), "BOD not high before the collapse"),
    ("vref_0", _raise(30, 40), "POR_N high with VREF held at 0.00 V"),
    ("vref_100m", _raise(30, 40), "POR_N high with VREF held at 0.10 V"),
    ("vref_late", _raise(60, 70), "before VREF passed 0.3 V"),
    ("vref_late", _drop(240, 250), "POR_N not high at the end"),
    ("trip", _drop(400, 405), "trip: POR_N low with AVDD at 1.7 V or above after the delay"),
]


@pytest.mark.parametrize("name, change, message", FAULTS)
def test_each_failed_check_counts_once(run_folder, healthy, capsys, name, change, message):
    _replace(run_folder, healthy, name, change)
    figures = por.por(run_folder)
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith("failed check:")]
    assert figures["errors"] == 1
    assert len(lines) == 1 and message in lines[0] and name in lines[0]


def test_por_n_may_lag_a_falling_avdd_by_the_response_time(run_folder, healthy):
    _replace(run_folder, healthy, "dip", _lag(1.5))
    assert por.por(run_folder)["errors"] == 0


@pytest.mark.parametrize("delay_us", [3.0, 60.0])
def test_delay_outside_its_window_fails(run_folder, capsys, delay_us):
    _write(run_folder / "por_ramp_100u_en_tied.dat", _ramp("ramp_100u_en_tied", delay=delay_us * US))
    errors = por.por(run_folder)["errors"]
    read = re.search(r"ramp_100u_en_tied: release delay ([0-9.]+) us", capsys.readouterr().err)
    assert read and float(read.group(1)) == pytest.approx(delay_us, abs=0.1)
    # a release later than the longest delay also leaves POR_N low when it is due
    assert errors == (1 if delay_us < 5 else 2)


def test_threshold_above_a_low_supply_fails(run_folder):
    # a reset that rises at 1.74 V never releases on a 1.7 V supply
    t = np.arange(0, 100 * US, 0.02 * US)
    ripple = np.where(t > US, 0.025 * np.sin(2 * np.pi * 1e6 * (t - US)), 0.0)
    _write(run_folder / "por_ripple.dat", _circuit(t, _pwl(t, [(0, 0), (1, 1.7), (100, 1.7)]) + ripple, rise=1.74))
    lines = por.ripple_checks("ripple", por._record(run_folder, "ripple"), 1.7, 1.74)
    assert len(lines) >= 1 and all("POR_N low with AVDD at 1.7 V" in line for line in lines)


def test_a_missing_record_fails(run_folder):
    (run_folder / "por_collapse.dat").unlink()
    with pytest.raises(MeasurementError):
        por.por(run_folder)
    assert por.main(["por"]) == 1


def test_a_garbled_record_fails(run_folder):
    (run_folder / "por_dip.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        por.por(run_folder)


def test_a_record_without_its_probe_fails(run_folder, healthy):
    _replace(run_folder, healthy, "sag", lambda c: c.pop("v(xdut.ready)"))
    with pytest.raises(MeasurementError, match="ready"):
        por.por(run_folder)


def test_a_reference_that_is_not_held_low_fails(run_folder, healthy):
    _replace(run_folder, healthy, "vref_0", lambda c: c.update({"v(vref)": np.full(len(c["time"]), 0.4)}))
    with pytest.raises(MeasurementError, match="not held low"):
        por.por(run_folder)


def test_a_dip_record_with_two_dips_fails(run_folder):
    t = np.arange(0, 150 * US, 0.02 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (40, VDD), (40.1, 1.3), (42.1, 1.3), (42.2, VDD), (70, VDD), (70.1, 1.3),
                    (72.1, 1.3), (72.2, VDD), (150, VDD)])
    _write(run_folder / "por_dip.dat", _circuit(t, avdd, vsense=np.full(len(t), 0.7)))
    with pytest.raises(MeasurementError):
        por.por(run_folder)


@pytest.mark.parametrize("current", [0.2e-6, 0.4e-6])
def test_reset_current_is_read_in_microamperes(run_folder, current):
    _write(run_folder / "por_iq.dat", _iq(current))
    assert por.por(run_folder)["iq_ua"] == pytest.approx(current * 1e6, rel=1e-6)


def test_reset_current_needs_a_released_reset(run_folder, capsys):
    _write(run_folder / "por_iq.dat", _iq(released_at=220 * US))
    figures = por.por(run_folder)
    assert "iq: the lone reset has not released" in capsys.readouterr().err
    assert figures["errors"] == 1 and "iq_ua" not in figures


def test_a_missing_current_record_fails(run_folder):
    (run_folder / "por_iq.dat").unlink()
    with pytest.raises(MeasurementError):
        por.por(run_folder)


def test_trip_bench_of_the_block_alone(run_folder, capsys):
    t = np.arange(0, 3760 * US, 0.1 * US)
    avdd = _trip_avdd(t)
    above, por_n = _reset(t, avdd, np.full(len(t), 0.4), rise=1.62, fall=1.55, lag=0.4 * US)
    _write(run_folder / "por_trip.dat", {"time": t, "v(avdd)": avdd, "v(por_n)": por_n, "v(xpor.above)": above})
    assert por.main(["por", "trip"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rise_v"]) == pytest.approx(1.62, abs=0.3e-3)
    assert float(printed["fall_v"]) == pytest.approx(1.55, abs=0.3e-3)
    assert float(printed["hyst_mv"]) == pytest.approx(70.0, abs=0.5)


def test_trip_bench_needs_its_record(run_folder):
    with pytest.raises(MeasurementError):
        por.trip(run_folder)


def test_main_usage(monkeypatch):
    assert por.main(["por", "nothing"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert por.main(["por", "trip"]) == 1


def test_a_reset_that_never_releases_on_the_trip_ramps_counts_failed_checks(run_folder, healthy, capsys):
    _replace(run_folder, healthy, "trip", lambda c: c.update({"v(por_n)": np.zeros(len(c["time"]))}))
    figures = por.por(run_folder)
    err = capsys.readouterr().err
    assert "trip: no falling threshold on POR_N" in err
    assert "fall_v" not in figures and "hyst_mv" not in figures
    assert figures["rise_v"] == pytest.approx(RISE, abs=0.3e-3)
    assert figures["errors"] >= 2


def test_a_reset_that_never_releases_on_the_delay_ramp_counts_a_failed_check(run_folder, healthy, capsys):
    _replace(run_folder, healthy, por.DELAY_RAMP, lambda c: c.update({"v(por_n)": np.zeros(len(c["time"]))}))
    figures = por.por(run_folder)
    err = capsys.readouterr().err
    assert f"{por.DELAY_RAMP}: POR_N never released" in err
    assert "delay_us" not in figures
    assert figures["errors"] >= 2
