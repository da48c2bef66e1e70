import numpy as np
import pytest

from malsen import pins
from malsen.waves import MeasurementError

VDD = 1.8
NS = 1e-9
US = 1e-6


def _ramp(t, start, length, low, high):
    return low + (high - low) * np.clip((t - start) / length, 0, 1)


def test_transition_time_of_linear_edges():
    t = np.arange(0, 100 * NS, 0.1 * NS)
    rising = _ramp(t, 20 * NS, 10 * NS, 0, VDD)
    falling = _ramp(t, 20 * NS, 25 * NS, VDD, 0)
    assert pins.transition_time(t, rising, 0, VDD, 1, 0, t[-1]) == pytest.approx(8 * NS, rel=1e-3)
    assert pins.transition_time(t, falling, 0, VDD, -1, 0, t[-1]) == pytest.approx(20 * NS, rel=1e-3)


def test_transition_time_of_the_wrong_edge_fails():
    t = np.arange(0, 100 * NS, 0.1 * NS)
    rising = _ramp(t, 20 * NS, 10 * NS, 0, VDD)
    with pytest.raises(MeasurementError):
        pins.transition_time(t, rising, 0, VDD, -1, 0, t[-1])
    with pytest.raises(MeasurementError):
        pins.transition_time(t, rising, VDD, 0, 1, 0, t[-1])


def test_delay_from_node_trip_to_flag():
    t = np.arange(0, 1 * US, 0.5 * NS)
    node = _ramp(t, 100 * NS, 60 * NS, 0.43, 0.37)
    # the node passes 0.39 V at 140 ns, and the flag is half way up at 440 ns
    flag = _ramp(t, 439 * NS, 2 * NS, 0, VDD)
    assert pins.delay(t, node, 0.39, -1, flag, VDD / 2, 1, 0, t[-1]) == pytest.approx(300 * NS, abs=0.5 * NS)


def test_delay_fails_on_a_flag_ahead_of_the_node_or_no_edge():
    t = np.arange(0, 1 * US, 0.5 * NS)
    node = _ramp(t, 500 * NS, 60 * NS, 0.43, 0.37)
    early = _ramp(t, 200 * NS, 2 * NS, 0, VDD)
    with pytest.raises(MeasurementError):
        pins.delay(t, node, 0.39, -1, early, VDD / 2, 1, 0, t[-1])
    with pytest.raises(MeasurementError):
        pins.delay(t, node, 0.39, -1, np.zeros(len(t)), VDD / 2, 1, 0, t[-1])
    with pytest.raises(MeasurementError):
        pins.delay(t, node, 0.39, 1, early, VDD / 2, 1, 0, t[-1])


def test_output_resistance_both_states():
    t = np.arange(0, 10 * US, 10 * NS)
    low = np.where(t > 5 * US, 0.0143, 0.0)
    high = np.where(t > 5 * US, VDD - 0.021, VDD)
    assert pins.output_resistance(t, low, (1 * US, 4 * US), (6 * US, 9 * US), 10e-6) == pytest.approx(1430)
    assert pins.output_resistance(t, high, (1 * US, 4 * US), (6 * US, 9 * US), -10e-6) == pytest.approx(2100)


def test_output_resistance_fails_on_a_wrong_sign_or_no_current():
    t = np.arange(0, 10 * US, 10 * NS)
    low = np.where(t > 5 * US, 0.0143, 0.0)
    with pytest.raises(MeasurementError):
        pins.output_resistance(t, low, (1 * US, 4 * US), (6 * US, 9 * US), -10e-6)
    with pytest.raises(MeasurementError):
        pins.output_resistance(t, low, (1 * US, 4 * US), (6 * US, 9 * US), 0.0)


def _range_record(first_tau, second_tau, first_edge=1 * US, second_edge=3 * US):
    t = np.arange(0, 5 * US, 1 * NS)
    selected = np.where((t >= first_edge) & (t < second_edge), VDD, 0.0)
    vout = np.full(len(t), 0.6)
    after = (t >= first_edge) & (t < second_edge)
    vout[after] = 0.3 + 0.3 * np.exp(-(t[after] - first_edge) / first_tau)
    back = t >= second_edge
    vout[back] = 0.6 - 0.3 * np.exp(-(t[back] - second_edge) / second_tau)
    return t, selected, vout


def test_range_change_times_known_answer():
    # 0.3 V to within 1 mV takes tau times ln(300)
    t, selected, vout = _range_record(20 * NS, 30 * NS)
    times = pins.range_change_times(t, selected, vout, VDD)
    assert times["up"] == pytest.approx(20 * NS * np.log(300), rel=0.02)
    assert times["down"] == pytest.approx(30 * NS * np.log(300), rel=0.02)
    t, selected, vout = _range_record(30 * NS, 20 * NS)
    times = pins.range_change_times(t, selected, vout, VDD)
    assert times["up"] > times["down"]


def test_range_change_fails_unsettled_or_with_edges_out_of_order():
    t, selected, vout = _range_record(20 * NS, 1 * US)
    with pytest.raises(MeasurementError):
        pins.range_change_times(t, selected, vout, VDD)
    t, selected, vout = _range_record(20 * NS, 30 * NS)
    with pytest.raises(MeasurementError):
        pins.range_change_times(t, VDD - selected, vout, VDD)


def _en_low_record(width, ready_delay=2 * US, redelay=2 * US, cleared=True, pulse_at=None):
    t = np.arange(0, 50 * US, 5 * NS)
    fall, back = 20 * US, 20 * US + width
    en = np.where((t >= 1 * US) & ((t < fall) | (t >= back)), VDD, 0.0)
    ready = np.where((t >= 1 * US + ready_delay) & (t < fall), VDD, 0.0)
    ready[t >= back + redelay] = VDD
    if not cleared:
        ready[(t >= fall) & (t < back + redelay)] = VDD
    vout = np.where(en > 0, 0.5, 0.0)
    vout[t >= back] = 0.5 - 0.5 * np.exp(-(t[t >= back] - back) / (100 * NS))
    bod = np.zeros(len(t))
    if pulse_at is not None:
        bod[(t >= pulse_at) & (t < pulse_at + 50 * NS)] = VDD
    return t, en, ready, vout, bod


def test_en_low_run_good_and_its_width():
    low, good = pins.en_low_run(*_en_low_record(50 * NS), VDD)
    assert low == pytest.approx(50 * NS, abs=5 * NS)
    assert good


@pytest.mark.parametrize("record", [
    dict(cleared=False),
    dict(redelay=0.2 * US),
    dict(pulse_at=30 * US),
])
def test_en_low_run_misbehaviour(record):
    _, good = pins.en_low_run(*_en_low_record(50 * NS, **record), VDD)
    assert not good


def test_en_low_run_without_a_pulse_fails():
    t, en, ready, vout, bod = _en_low_record(50 * NS)
    with pytest.raises(MeasurementError):
        pins.en_low_run(t, np.where(t >= 1 * US, VDD, 0.0), ready, vout, bod, VDD)


def test_shortest_good_pulse_in_any_order():
    results = [(5000, True), (10, True), (1000, True), (3, False), (50, True)]
    assert pins.shortest_good_pulse(results) == 10
    assert pins.shortest_good_pulse(results[::-1]) == 10
    # a good short pulse below a bad one does not count
    assert pins.shortest_good_pulse([(20, True), (50, False), (100, True)]) == 100


@pytest.mark.parametrize("results", [[], [(5000, False), (10, True)]])
def test_shortest_good_pulse_fails_with_nothing_good(results):
    with pytest.raises(MeasurementError):
        pins.shortest_good_pulse(results)


def test_main_fails_on_missing_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert pins.main(["pins"]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert pins.main(["pins"]) == 1


def test_ramp_trips_read_each_direction():
    t = np.arange(0, 70.1 * US, 5 * NS)
    div = np.interp(t, [0, 15 * US, 35 * US, 40 * US, 60 * US, 70 * US], [0.43, 0.43, 0.37, 0.37, 0.43, 0.43])
    falling = t < 37.5 * US
    bod = np.where((falling & (div < 0.39)) | (~falling & (div < 0.41)), VDD, 0.0)
    fall, rise = pins.ramp_trips(t, div, bod, VDD)
    assert fall == pytest.approx(0.39, abs=1e-4)
    assert rise == pytest.approx(0.41, abs=1e-4)
    with pytest.raises(MeasurementError):
        pins.ramp_trips(t, div, VDD - bod, VDD)
