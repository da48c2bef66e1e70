import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from malsen import checks, dips, por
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


def _collapse(low=0.0, fall=0.5, hold=20.0, move=65.0, stop=145.0, step=0.02):
    t = np.arange(0, stop * US, step * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (60, VDD), (60 + fall, low), (60 + fall + hold, low),
                    (62 + fall + hold, VDD), (stop, VDD)])
    vsense = _pwl(t, [(0, 0.7), (move, 0.7), (move + 5, 1.0), (stop, 1.0)])
    return _circuit(t, avdd, vsense=vsense)


def _event(low, hold, fall_us=0.1, rise_us=0.1, stop=130.0, **reset):
    """AVDD dip from 60 us on a steady failing rail."""
    t = np.arange(0, stop * US, 0.02 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (60, VDD), (60 + fall_us, low), (60 + fall_us + hold, low),
                    (60 + fall_us + hold + rise_us, VDD), (stop, VDD)])
    return _circuit(t, avdd, vsense=np.full(len(t), 0.7), **reset)


EVENTS = {
    "shallow_100m": dict(low=FALL - 0.1, hold=2.0),
    "shallow_50m": dict(low=FALL - 0.05, hold=5.0),
    "deep_750m_fast": dict(low=0.75, hold=2.0),
    "deep_750m_slow": dict(low=0.75, hold=2.0, rise_us=1.0),
    "deep_700m_fast": dict(low=0.7, hold=5.0),
    "deep_700m_slow": dict(low=0.7, hold=5.0, rise_us=1.0),
}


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
    records["collapse_500m"] = _collapse(low=0.5, hold=5.0, move=60.5, stop=130.0)
    records["collapse_300m"] = _collapse(low=0.3, move=60.5)
    records["collapse_slow"] = _collapse(low=0.58, fall=1000.0, move=1060.0, stop=1145.0, step=0.1)
    for name, event in EVENTS.items():
        records[name] = _event(**event)
    t = np.arange(0, 250 * US, 0.05 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (250, VDD)])
    records["vref_late"] = _circuit(t, avdd, vref=_pwl(t, [(0, 0), (50, 0), (150, 0.4), (250, 0.4)]))
    t = np.arange(0, 70 * US, 0.05 * US)
    avdd = _pwl(t, [(0, 0), (1, 1.9), (70, 1.9)])
    for name, level in (("vref_0", 0.0), ("vref_100m", 0.1)):
        records[name] = _circuit(t, avdd, vref=np.full(len(t), level))
    return records


def _iq(current=IQ, released_at=21 * US, pulses=()):
    """Lone reset's record with a 50 uA charging current on its ramp and triangular
    pulses of (peak amperes, start us, base us) on the settled current."""
    t = np.arange(0, 250 * US, 0.1 * US)
    avdd = _pwl(t, [(0, 0), (1, VDD), (250, VDD)])
    total = np.where(t < 1 * US, 50e-6, current)
    for peak, start, base in pulses:
        total = total + _pwl(t, [(0, 0), (start, 0), (start + base / 2, peak), (start + base, 0), (250, 0)])
    return {"time": t, "v(avdd_alone)": avdd, "v(por_n_alone)": np.where(t >= released_at, avdd, 0.0),
            "i(vpor)": -total}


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
    assert figures["iq_peak_ua"] == pytest.approx(0.35, rel=1e-6)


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
    ("collapse", _collapse_glitch, "collapse: POR_N above AVDD/2 after AVDD fell below 1.2 V"),
    ("ramp_1u_en_tied", _drop(60, 62), "POR_N low with AVDD at 1.7 V or above after the delay"),
    ("ripple", _drop(70, 70.5), "POR_N fell under the ripple"),
    ("dip", _raise(69, 100), "POR_N not asserted in the AVDD dip"),
    # listed miss: a dip that stays above 1.2 V may be answered late, as long as POR_N is
    # asserted, so the lag that the ramps' check caught is no longer a failure in a dip
    pytest.param("dip", _lag(3.0), "dip: POR_N above AVDD/2 with AVDD below 1.5 V",
                 marks=pytest.mark.xfail(strict=True, reason="POR_N lagging a dip to 1.3 V by 3 us passes")),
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


def _errors(run_folder, capsys):
    figures = por.por(run_folder)
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith("failed check:")]
    return figures, lines


def _event_with(name, change):
    columns = _event(**EVENTS[name])
    change(columns)
    return columns


@pytest.mark.parametrize("name", list(EVENTS))
def test_every_dip_record_is_judged(run_folder, capsys, name):
    _write(run_folder / f"por_{name}.dat", _event(**EVENTS[name], delay=3 * US))
    figures, lines = _errors(run_folder, capsys)
    assert figures["errors"] == 1
    read = re.search(rf"{name}: POR_N high again ([0-9.]+) us after AVDD came back above {RISE:.4f} V", lines[0])
    assert read and float(read.group(1)) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("response_us, errors", [(0.5, 0), (1.5, 1)])
def test_a_deep_dip_is_answered_within_1_us_of_1_2_v(run_folder, capsys, response_us, errors):
    # avdd falls through 1.2 V at 60.055 us and por_n follows response_us later
    def late(c):
        c["v(por_n)"] = np.where(_between(c, 59, 60.055 + response_us), c["v(avdd)"], c["v(por_n)"])
    _write(run_folder / "por_deep_700m_fast.dat", _event_with("deep_700m_fast", late))
    figures, lines = _errors(run_folder, capsys)
    assert figures["errors"] == errors
    if errors:
        assert "deep_700m_fast: POR_N above AVDD/2 after AVDD fell below 1.2 V at 60.05 us" in lines[0]
        assert "61.06 to 61.54 us" in lines[0]


def test_a_pulse_on_the_way_back_from_a_deep_dip_fails(run_folder, capsys):
    # a 1 us return from 0.7 V held 5 us, and por_n at avdd for 0.35 us near 1.05 V
    def pulse(c):
        c["v(por_n)"] = np.where(_between(c, 65.4, 65.75), c["v(avdd)"], c["v(por_n)"])
    _write(run_folder / "por_deep_700m_slow.dat", _event_with("deep_700m_slow", pulse))
    figures, lines = _errors(run_folder, capsys)
    assert figures["errors"] == 1
    assert "deep_700m_slow: POR_N above AVDD/2 after AVDD fell below 1.2 V" in lines[0]
    assert "65.40 to 65.74 us" in lines[0]


def test_a_pulse_inside_a_shallow_dip_fails(run_folder, capsys):
    def pulse(c):
        c["v(por_n)"] = np.where(_between(c, 62.0, 62.5), c["v(avdd)"], c["v(por_n)"])
    _write(run_folder / "por_shallow_50m.dat", _event_with("shallow_50m", pulse))
    figures, lines = _errors(run_folder, capsys)
    assert figures["errors"] == 1
    assert "shallow_50m: POR_N pulse in the AVDD dip, 62.00 to 62.50 us" in lines[0]


@pytest.mark.parametrize("name", ["shallow_100m", "shallow_50m"])
def test_a_shallow_dip_that_is_not_seen_fails(run_folder, capsys, name):
    # a comparator that falls only 10 mV below the dip's bottom never sees it
    _write(run_folder / f"por_{name}.dat", _event(**EVENTS[name], fall=EVENTS[name]["low"] - 0.01))
    figures, lines = _errors(run_folder, capsys)
    assert figures["errors"] == 1
    assert f"{name}: POR_N not asserted in the AVDD dip at 60.0" in lines[0]


@pytest.mark.parametrize("name", ["shallow_100m", "shallow_50m"])
@pytest.mark.parametrize("offset_mv", [-3.0, 3.0, -50.0])
def test_a_shallow_dip_at_the_wrong_depth_raises(run_folder, name, offset_mv):
    event = dict(EVENTS[name], low=EVENTS[name]["low"] + offset_mv * 1e-3)
    _write(run_folder / f"por_{name}.dat", _event(**event))
    with pytest.raises(MeasurementError, match="below the falling threshold"):
        por.por(run_folder)


def test_a_shallow_dip_within_its_depth_tolerance_is_judged(run_folder):
    event = dict(EVENTS["shallow_100m"], low=EVENTS["shallow_100m"]["low"] + 1e-3)
    _write(run_folder / "por_shallow_100m.dat", _event(**event))
    assert por.por(run_folder)["errors"] == 0


@pytest.mark.parametrize("hold", [1.0, 4.0])
def test_a_shallow_dip_held_for_the_wrong_time_raises(run_folder, hold):
    _write(run_folder / "por_shallow_100m.dat", _event(**dict(EVENTS["shallow_100m"], hold=hold)))
    with pytest.raises(MeasurementError, match="held"):
        por.por(run_folder)


def test_shallow_dips_need_a_falling_threshold(run_folder, healthy, capsys):
    _replace(run_folder, healthy, "trip", lambda c: c.update({"v(por_n)": np.zeros(len(c["time"]))}))
    figures, lines = _errors(run_folder, capsys)
    assert sum("the dip below it is not judged" in line for line in lines) == 2


def _release_after_return(delay_us):
    """POR_N released delay_us after AVDD is back above the rising threshold, where the
    record released it after the nominal delay."""
    def change(c):
        back = [time for time in crossings(c["time"], c["v(avdd)"], RISE, 1) if time > 50 * US][0]
        late = (c["time"] > back) & (c["time"] < back + delay_us * US)
        early = c["time"] >= back + delay_us * US
        c["v(por_n)"] = np.where(late, 0.0, np.where(early, c["v(avdd)"], c["v(por_n)"]))
    return change


@pytest.mark.parametrize("name", ["deep_750m_fast", "shallow_50m", "collapse_300m", "collapse_slow"])
@pytest.mark.parametrize("delay_us, message", [(3.0, "high again"), (60.0, "released")])
def test_the_release_delay_is_judged_after_every_return(run_folder, healthy, capsys, name, delay_us, message):
    _replace(run_folder, healthy, name, _release_after_return(delay_us))
    figures, lines = _errors(run_folder, capsys)
    read = re.search(rf"{name}: POR_N {message} ([0-9.]+) us after AVDD came back above {RISE:.4f} V", lines[0])
    assert read and float(read.group(1)) == pytest.approx(delay_us, abs=0.05)
    # a late release also leaves POR_N low once it is due
    assert figures["errors"] == (1 if delay_us < 5 else 2)


@pytest.mark.parametrize("delay_us", [6.0, 45.0])
def test_a_release_inside_its_window_passes(run_folder, healthy, delay_us):
    _replace(run_folder, healthy, "deep_700m_slow", _release_after_return(delay_us))
    assert por.por(run_folder)["errors"] == 0


def test_a_fall_after_the_release_fails(run_folder, capsys):
    def drop(c):
        c["v(por_n)"] = np.where(_between(c, 90, 90.5), 0.0, c["v(por_n)"])
    _write(run_folder / "por_deep_750m_slow.dat", _event_with("deep_750m_slow", drop))
    figures, lines = _errors(run_folder, capsys)
    read = [re.search(r"deep_750m_slow: POR_N fell again at ([0-9.]+) us after its release", line) for line in lines]
    assert [float(match.group(1)) for match in read if match] == [pytest.approx(90.0, abs=0.02)]


@pytest.mark.parametrize("name, start", [("collapse_500m", 67.6), ("collapse_300m", 82.6), ("collapse_slow", 1082.6)])
def test_bod_on_a_healthy_rail_after_each_collapse_fails(run_folder, healthy, capsys, name, start):
    _replace(run_folder, healthy, name, _flag("v(bod)", start, start + 3, True))
    figures, lines = _errors(run_folder, capsys)
    assert figures["errors"] == 1
    assert f"{name}: BOD high on a healthy rail after the collapse" in lines[0]


def test_bod_before_a_slow_collapse_is_read_before_avdd_starts_to_fall(run_folder, healthy, capsys):
    # avdd leaves its last 50 mV at 101 us, so bod low from 700 us, with avdd at 1.3 V,
    # is inside the event
    _replace(run_folder, healthy, "collapse_slow", _flag("v(bod)", 700, 1200, False))
    assert por.por(run_folder)["errors"] == 0
    _replace(run_folder, healthy, "collapse_slow", _flag("v(bod)", 55, 1200, False))
    figures, lines = _errors(run_folder, capsys)
    assert figures["errors"] == 1 and "collapse_slow: BOD not high before the collapse at 101.00 us" in lines[0]


@pytest.mark.parametrize("name", ["shallow_50m", "deep_700m_slow", "collapse_slow"])
def test_a_missing_new_record_fails(run_folder, name):
    (run_folder / f"por_{name}.dat").unlink()
    with pytest.raises(MeasurementError):
        por.por(run_folder)


def test_a_garbled_dip_record_fails(run_folder):
    (run_folder / "por_deep_750m_fast.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        por.por(run_folder)


def test_a_dip_record_that_ends_before_the_release_is_due_fails(run_folder):
    _write(run_folder / "por_deep_750m_fast.dat", _event(**EVENTS["deep_750m_fast"], stop=100.0))
    with pytest.raises(MeasurementError, match="ends before the release is due"):
        por.por(run_folder)


def test_peak_current_is_the_largest_1_us_average(run_folder):
    # a triangle of 2 uA peak over 1 us averages 1 uA over the 1 us that holds it
    _write(run_folder / "por_iq.dat", _iq(pulses=[(2e-6, 21.0, 1.0)]))
    figures = por.por(run_folder)
    assert figures["iq_peak_ua"] == pytest.approx(0.35 + 1.0, abs=0.01)
    assert figures["iq_ua"] == pytest.approx(0.35, rel=1e-6)


def test_peak_current_of_a_pulse_longer_than_the_window(run_folder):
    # a triangle of 2 uA over 4 us: the best 1 us around its top averages 1.75 uA
    _write(run_folder / "por_iq.dat", _iq(pulses=[(2e-6, 21.0, 4.0)]))
    assert por.por(run_folder)["iq_peak_ua"] == pytest.approx(0.35 + 1.75, abs=0.01)


@pytest.mark.parametrize("order", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_peak_current_picks_the_larger_pulse_in_either_order(run_folder, order):
    first, second = order
    _write(run_folder / "por_iq.dat", _iq(pulses=[(first, 10.0, 1.0), (second, 30.0, 1.0)]))
    assert por.por(run_folder)["iq_peak_ua"] == pytest.approx(0.35 + 1.5, abs=0.01)


def test_peak_current_leaves_the_ramp_out(run_folder):
    # 50 uA flows while avdd ramps, up to 1 us, and is not counted
    assert por.peak_current(_iq(), VDD) == pytest.approx(IQ, rel=1e-6)


def test_peak_current_needs_a_release(run_folder, capsys):
    assert por.peak_current(_iq(released_at=300 * US), VDD) is None
    _write(run_folder / "por_iq.dat", _iq(released_at=300 * US))
    figures, lines = _errors(run_folder, capsys)
    assert "iq_peak_ua" not in figures


def test_peak_current_needs_its_supply():
    waves = _iq()
    waves["v(avdd_alone)"] = waves["v(avdd_alone)"] * 0.9
    with pytest.raises(MeasurementError, match="never reaches"):
        por.peak_current(waves, VDD)
    waves = _iq()
    del waves["i(vpor)"]
    with pytest.raises(MeasurementError):
        por.peak_current(waves, VDD)


def _dip_step(hold, level, answer, stop_after=60.0):
    """Record of the reset alone through one dip of 0.1 us edges held hold us at level,
    answered 'asserted', 'missed', 'short' (1 us pulse) or 'stuck'."""
    corners = [(0, 0), (1, VDD), (60, VDD), (60.1, level), (60.1 + hold, level), (60.2 + hold, VDD),
               (60.2 + hold + stop_after, VDD)]
    # the dip's corners are samples, as ngspice's breakpoints make them
    t = np.union1d(np.arange(0, corners[-1][0] * US, 0.02 * US), [time * US for time, _ in corners])
    avdd = _pwl(t, corners)
    back = 60.1 + hold + 0.1 * (RISE - level) / (VDD - level)
    low = {"asserted": _between({"time": t}, 60.5, back + DELAY / US),
           "missed": np.zeros(len(t), bool),
           "short": _between({"time": t}, 60.5, 61.5),
           "stuck": t >= 60.5 * US}[answer]
    powered = t >= 21 * US
    return {"time": t, "v(avdd)": avdd, "v(por_n)": np.where(powered & ~low, avdd, 0.0)}


def _dips_folder(folder, answer_for, depth=0.1, plan=None):
    """A run of the dips bench whose reset answers each duration as answer_for(hold) says."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 3760 * US, 0.1 * US)
    avdd = _trip_avdd(t)
    above, por_n = _reset(t, avdd, np.full(len(t), 0.4), lag=0.4 * US)
    _write(folder / "por_dips_trip.dat", {"time": t, "v(avdd)": avdd, "v(por_n)": por_n, "v(xpor.above)": above})
    answers = []
    holds = plan or []
    while True:
        if plan is None:
            holds, ended = dips.expected_holds([answer == "asserted" for answer in answers])
            if ended:
                break
        elif len(answers) == len(plan):
            break
        hold = holds[len(answers)]
        answer = answer_for(hold)
        _write(folder / f"por_dips_step_{len(answers)}", _dip_step(hold, FALL - depth, answer))
        answers.append(answer)
    return answers


def test_dip_search_finds_the_shortest_asserting_dip(tmp_path):
    _dips_folder(tmp_path, lambda hold: "asserted" if hold >= 3.0 else "missed")
    figures = dips.search(tmp_path, VDD, 100)
    assert figures["dips"] == 9
    assert 3.0 <= figures["shortest_us"] <= 3.0 * 1.06
    assert 3.0 / 1.06 <= figures["longest_missed_us"] < 3.0
    assert figures["depth_mv"] == pytest.approx(100, abs=0.5)
    assert figures["fall_v"] == pytest.approx(FALL, abs=0.3e-3)
    assert figures["short_pulses"] == 0 and figures["stuck"] == 0


@pytest.mark.parametrize("threshold_us", [0.5, 12.0])
def test_dip_search_is_not_stuck_at_one_end(tmp_path, threshold_us):
    _dips_folder(tmp_path, lambda hold: "asserted" if hold >= threshold_us else "missed")
    assert dips.search(tmp_path, VDD, 100)["shortest_us"] == pytest.approx(threshold_us, rel=0.06)


def test_dip_search_ends_where_the_longest_dip_is_missed(tmp_path):
    _dips_folder(tmp_path, lambda hold: "missed")
    figures = dips.search(tmp_path, VDD, 100)
    assert figures["dips"] == 1 and "shortest_us" not in figures and figures["longest_missed_us"] == pytest.approx(40)


def test_dip_search_ends_where_the_shortest_dip_asserts(tmp_path):
    _dips_folder(tmp_path, lambda hold: "asserted")
    figures = dips.search(tmp_path, VDD, 100)
    assert figures["dips"] == 2 and figures["shortest_us"] == pytest.approx(0.1)


def test_a_short_pulse_is_a_miss_and_is_counted(tmp_path):
    _dips_folder(tmp_path, lambda hold: "asserted" if hold >= 3.0 else "short" if hold >= 1.0 else "missed")
    figures = dips.search(tmp_path, VDD, 100)
    assert figures["shortest_us"] >= 3.0 and figures["short_pulses"] >= 1


def test_a_reset_that_stays_low_is_a_miss_and_is_counted(tmp_path):
    _dips_folder(tmp_path, lambda hold: "stuck")
    figures = dips.search(tmp_path, VDD, 100)
    assert figures["stuck"] == 1 and "shortest_us" not in figures


@pytest.mark.parametrize("answer", ["asserted", "missed", "short", "stuck"])
def test_dip_response_reads_each_answer(answer):
    columns = _dip_step(2.0, 1.42, answer)
    t, avdd, por_n = columns["time"], columns["v(avdd)"], columns["v(por_n)"]
    assert dips.response(t, avdd, por_n, RISE, 60 * US) == answer


def test_a_release_4_us_after_the_return_is_a_short_pulse():
    columns = _dip_step(2.0, 1.42, "asserted")
    t = columns["time"]
    back = 62.1 + 0.1 * (RISE - 1.42) / (VDD - 1.42)
    released = t >= (back + 4.0) * US
    por_n = np.where(released | (t < 60.5 * US), columns["v(avdd)"], 0.0)
    por_n[t < 21 * US] = 0.0
    assert dips.response(t, columns["v(avdd)"], por_n, RISE, 60 * US) == "short"


def test_two_pulses_are_a_short_pulse():
    columns = _dip_step(2.0, 1.42, "asserted")
    t = columns["time"]
    columns["v(por_n)"] = np.where(_between(columns, 61.0, 61.5), columns["v(avdd)"], columns["v(por_n)"])
    assert dips.response(t, columns["v(avdd)"], columns["v(por_n)"], RISE, 60 * US) == "short"


@pytest.mark.parametrize("answers, holds, ended", [
    ([], [40.0], False),
    ([False], [40.0], True),
    ([True, True], [40.0, 0.1], True),
    ([True, False], [40.0, 0.1, 2.0], False),
    ([True, False, True], [40.0, 0.1, 2.0, pytest.approx(math.sqrt(0.2))], False),
    ([True, False, False], [40.0, 0.1, 2.0, pytest.approx(math.sqrt(80.0))], False),
])
def test_the_search_plan(answers, holds, ended):
    assert dips.expected_holds(answers) == (holds, ended)


def test_a_dip_search_that_departs_from_its_plan_fails(tmp_path):
    plan = [40.0, 0.1, 2.0, 5.0]
    _dips_folder(tmp_path, lambda hold: "asserted" if hold >= 3.0 else "missed", plan=plan)
    with pytest.raises(MeasurementError, match="search plans"):
        dips.search(tmp_path, VDD, 100)


@pytest.mark.parametrize("depth_mv", [50, 97])
def test_dips_at_the_wrong_depth_fail(tmp_path, depth_mv):
    _dips_folder(tmp_path, lambda hold: "asserted" if hold >= 3.0 else "missed", depth=depth_mv * 1e-3)
    with pytest.raises(MeasurementError, match="below the falling threshold"):
        dips.search(tmp_path, VDD, 100)


def test_a_dip_search_without_its_records_fails(tmp_path):
    _dips_folder(tmp_path, lambda hold: "missed")
    (tmp_path / "por_dips_trip.dat").unlink()
    with pytest.raises(MeasurementError):
        dips.search(tmp_path, VDD, 100)
    empty = tmp_path / "empty"
    _dips_folder(empty, lambda hold: "missed")
    (empty / "por_dips_step_0").unlink()
    with pytest.raises(MeasurementError, match="no dip records"):
        dips.search(empty, VDD, 100)


def test_a_garbled_dip_step_fails(tmp_path):
    _dips_folder(tmp_path, lambda hold: "asserted" if hold >= 3.0 else "missed")
    (tmp_path / "por_dips_step_3").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        dips.search(tmp_path, VDD, 100)


def test_dips_post_reads_its_depth(tmp_path, monkeypatch, capsys):
    _dips_folder(tmp_path, lambda hold: "asserted" if hold >= 3.0 else "missed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DEPTH_MV", "100")
    assert dips.main(["dips"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 3.0 <= float(printed["shortest_us"]) <= 3.2
    monkeypatch.setenv("SIGNOFF_DEPTH_MV", "200")
    assert dips.main(["dips"]) == 1
    monkeypatch.delenv("SIGNOFF_DEPTH_MV")
    assert dips.main(["dips"]) == 1


def test_dips_record_of_several_runs(tmp_path):
    for corner, vdd, depth, threshold in (("tt", VDD, 100, 3.0), ("tt", VDD, 50, 8.0), ("ss", VDD, 100, 4.0)):
        folder = tmp_path / "runs" / f"{corner}_{depth}"
        _dips_folder(folder, lambda hold, limit=threshold: "asserted" if hold >= limit else "missed",
                     depth=depth * 1e-3)
        # signoff sets the swept value before and after the bench's own default
        (folder / "run.sp").write_text(f"* run at {corner}, {vdd} V, 27 C\n.param vdd={vdd}\n.param depth_mv={depth}\n"
                                       f".param depth_mv=100\n.param depth_mv={depth}\n")
    lines = dips.record(tmp_path / "runs", tmp_path / "dips.png")
    assert [line.split()[:2] for line in lines[1:]] == [["tt", "50.0"], ["tt", "100.0"], ["ss", "100.0"]]
    assert float(lines[1].split()[3]) == pytest.approx(8.0, rel=0.06)
    assert (tmp_path / "dips.png").stat().st_size > 1000


def test_dips_record_needs_its_runs(tmp_path):
    with pytest.raises(MeasurementError):
        dips.record(tmp_path, tmp_path / "dips.png")
    assert dips.main(["dips", "record", str(tmp_path), str(tmp_path / "dips.png")]) == 1
    assert dips.main(["dips", "record"]) == 2
