import math
from pathlib import Path

import numpy as np
import pytest

from malsen import model
from malsen.waves import MeasurementError
from synthetic import comparator

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def _write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# divider

def test_tap_ratio_is_the_slope_not_the_mean():
    vsense = np.linspace(0.5, 1.2, 71)
    div = 0.2497 * vsense + 20e-6
    assert model.tap_ratio(vsense, div) == pytest.approx(0.2497, rel=1e-9)


def test_tap_ratio_outside_zero_to_one_fails():
    vsense = np.linspace(0.5, 1.2, 71)
    with pytest.raises(MeasurementError):
        model.tap_ratio(vsense, -0.5 * vsense)


def test_string_resistance_from_the_drawn_current():
    vsense = np.linspace(0.5, 2.0, 151)
    assert model.string_resistance(vsense, vsense / 199.66e3) == pytest.approx(199.66e3, rel=1e-9)


def test_string_resistance_with_the_source_sign_fails():
    vsense = np.linspace(0.5, 2.0, 151)
    with pytest.raises(MeasurementError):
        model.string_resistance(vsense, -vsense / 200e3)


def test_time_constant_both_directions():
    tau = 13e-9
    t = np.linspace(0, 500e-9, 50001)
    start = 100e-9
    shape = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    assert model.time_constant(t, 0.4 + 0.05 * shape, start) == pytest.approx(tau, rel=1e-3)
    assert model.time_constant(t, 0.45 - 0.05 * shape, start) == pytest.approx(tau, rel=1e-3)


def test_time_constant_of_a_still_node_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        model.time_constant(t, np.full(101, 0.4), 0.5e-6)


# buffer

def test_follower_offset_undoes_the_gain_error():
    gain = 5700.0
    div = np.linspace(0.25, 0.6, 71)
    vout = gain / (1 + gain) * (div + 0.2e-3)
    assert model.follower_offset(div, vout, gain) == pytest.approx(0.2e-3, rel=1e-6)


def test_follower_offset_sign():
    div = np.linspace(0.25, 0.6, 71)
    assert model.follower_offset(div, div - 1e-3, 1e9) == pytest.approx(-1e-3, rel=1e-6)


def _two_poles(gain, first, second, points=40):
    frequency = np.logspace(0, 9, 9 * points + 1)
    response = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def test_loop_figures_of_two_poles():
    frequency, gain_db, phase = _two_poles(5700.0, 900.0, 14e6)
    shape = model.loop_figures(frequency, gain_db, phase)
    assert shape["gain"] == pytest.approx(5700.0, rel=1e-3)
    assert shape["gbw"] == pytest.approx(5700.0 * 900.0, rel=0.01)
    assert shape["pole2"] == pytest.approx(14e6, rel=0.01)


def test_loop_figures_tell_the_poles_apart():
    frequency, gain_db, phase = _two_poles(5700.0, 900.0, 7e6)
    assert model.loop_figures(frequency, gain_db, phase)["pole2"] == pytest.approx(7e6, rel=0.01)


def test_loop_figures_need_the_low_frequency_gain():
    frequency, gain_db, phase = _two_poles(5700.0, 900.0, 14e6)
    start = np.searchsorted(frequency, 2e3)
    with pytest.raises(MeasurementError):
        model.loop_figures(frequency[start:], gain_db[start:], phase[start:])


def test_loop_figures_need_a_unity_crossing():
    frequency, gain_db, phase = _two_poles(5700.0, 900.0, 14e6)
    stop = np.searchsorted(frequency, 1e6)
    with pytest.raises(MeasurementError):
        model.loop_figures(frequency[:stop], gain_db[:stop], phase[:stop])


def _ramp(rate, up):
    t = np.linspace(0, 1e-6, 10001)
    start = 0.1e-6
    move = np.clip((t - start) * rate, 0, 0.35)
    return t, (0.25 + move) if up else (0.6 - move), start


@pytest.mark.parametrize("up", [True, False])
def test_slew_rate_of_a_clipped_ramp(up):
    t, v, start = _ramp(3.2e6, up)
    assert model.slew_rate(t, v, start, t[-1]) == pytest.approx(3.2e6, rel=1e-3)


def test_slew_rate_of_one_pole():
    # 20 % to 80 % of an exponential takes tau ln 4
    tau = 50e-9
    t = np.linspace(0, 1e-6, 100001)
    v = 0.25 + 0.35 * (1 - np.exp(-t / tau))
    assert model.slew_rate(t, v, 0.0, t[-1]) == pytest.approx(0.6 * 0.35 / (tau * math.log(4)), rel=1e-3)


def test_slew_rate_of_a_still_output_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        model.slew_rate(t, np.full(101, 0.4), 0.0, 1e-6)


# comparator

def _comparator_record(rise, fall, delay):
    us = 1e-6
    t = np.arange(0, 130 * us, 5e-9)
    source = np.interp(t, [0, 10 * us, 20 * us, 25 * us, 35 * us, 40 * us, 80 * us, 85 * us, 125 * us, 130 * us],
                       [0.44, 0.44, 0.36, 0.36, 0.44, 0.44, 0.36, 0.36, 0.44, 0.44])
    return t, source, source, comparator(t, source, rise, fall, delay)


def test_trips_corrected_for_the_delay():
    t, source, div, flag = _comparator_record(0.4087, 0.3908, 0.4e-6)
    rising, falling = model.trips(t, source, div, flag, VDD)
    assert rising == pytest.approx(0.4087, abs=0.1e-3)
    assert falling == pytest.approx(0.3908, abs=0.1e-3)


def test_trips_of_an_inverted_flag_fail():
    t, source, div, flag = _comparator_record(0.4087, 0.3908, 0.4e-6)
    with pytest.raises(MeasurementError):
        model.trips(t, source, div, VDD - flag, VDD)


# bias

def test_ready_delay():
    t = np.linspace(0, 10e-6, 10001)
    en = np.where(t > 1e-6, VDD, 0.0)
    ready = np.where(t > 3.05e-6, VDD, 0.0)
    assert model.first_rise_delay(t, en, ready, VDD / 2) == pytest.approx(2.05e-6, abs=0.02e-6)


def test_ready_that_never_rises_fails():
    t = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasurementError):
        model.first_rise_delay(t, np.where(t > 1e-6, VDD, 0.0), np.zeros(len(t)), VDD / 2)


def test_headroom_is_where_the_flag_stays_up():
    supply = np.arange(0, 1.8001, 0.005)
    flag = np.where((supply > 1.23) | ((supply > 0.4) & (supply < 0.6)), supply, 0.0)
    assert model.headroom(supply, flag) == pytest.approx(1.235, abs=1e-9)


def test_headroom_of_a_flag_low_at_the_top_fails():
    supply = np.arange(0, 1.8001, 0.005)
    with pytest.raises(MeasurementError):
        model.headroom(supply, np.where(supply < 1.7, supply, 0.0))


# agreement

def test_largest_error_either_way_round():
    reference = np.array([0.25, 0.40, 0.60])
    assert model.largest_error(reference, reference + [0.1e-3, -0.7e-3, 0.3e-3]) == (pytest.approx(0.7e-3), 1)
    assert model.largest_error(reference, reference + [-0.7e-3, 0.1e-3, 0.3e-3]) == (pytest.approx(0.7e-3), 0)


def test_largest_error_needs_equal_records():
    with pytest.raises(MeasurementError):
        model.largest_error([0.25, 0.4], [0.25])


@pytest.mark.parametrize("errors", [(0.2e-3, 1.1e-3), (1.1e-3, 0.2e-3)])
def test_agreement_takes_the_worse_range(tmp_path, errors):
    for name, error in zip(("r0", "r1"), errors):
        sweep = np.linspace(0.5, 1.2, 36)
        vout = sweep / 2
        _write(tmp_path / f"agree_{name}.dat",
               {"v-sweep": sweep, "v(vout)": vout, "v(vout_model)": vout + np.where(sweep > 1.0, error, 0.0)})
    assert model.agreement(tmp_path) == pytest.approx(1.1e-3)


def test_agreement_without_a_range_fails(tmp_path):
    sweep = np.linspace(0.5, 1.2, 36)
    _write(tmp_path / "agree_r0.dat", {"v-sweep": sweep, "v(vout)": sweep / 2, "v(vout_model)": sweep / 2})
    with pytest.raises(MeasurementError):
        model.agreement(tmp_path)


def test_agreement_of_a_garbled_record_fails(tmp_path):
    for name in ("r0", "r1"):
        (tmp_path / f"agree_{name}.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        model.agreement(tmp_path)


def test_divider_parameters_without_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model.divider_parameters(tmp_path)


def test_gain_is_printed_in_db():
    parameters = {key: 1.0 for key, _, _ in model.FIGURES}
    parameters["gain"] = 1000.0
    assert model.figures_of(parameters)["gain_db"] == pytest.approx(60.0)


# model card and records

def test_card_round_trip(tmp_path, monkeypatch):
    osdi = tmp_path / "build" / "model" / "malsen.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    model.write_model(run, {"r_string": 199.66e3, "offset": -2.5e-4})
    assert model.read_card(run / "model.inc") == {"r_string": 199.66e3, "offset": -2.5e-4}


def test_garbled_card_fails(tmp_path):
    card = tmp_path / "model.inc"
    card.write_text(".model malsen_model malsen\n+ r_string=2e5\n+ offset 0.2m\n")
    with pytest.raises(MeasurementError):
        model.read_card(card)


def test_missing_card_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_card(tmp_path / "model.inc")


def test_model_needs_its_compiled_file(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(MeasurementError):
        model.write_model(tmp_path, {})


def test_flag_events_in_time_order():
    t = np.linspace(0, 4e-3, 4001)
    vsense = np.interp(t, [0, 2e-3, 4e-3], [1.0, 0.6, 1.0])
    flag = np.where((t > 1.0e-3) & (t < 3.1e-3), VDD, 0.0)
    events = model.flag_events(t, flag, VDD / 2, vsense)
    assert [edge for _, edge, _ in events] == ["rise", "fall"]
    assert events[0][2][0] == pytest.approx(0.8, abs=1e-3)
    assert events[1][2][0] == pytest.approx(0.82, abs=1e-3)


# supply

def _supply_ramp(start_v, final_v, top=1.8):
    t = np.linspace(0, 140e-6, 7001)
    supply = np.interp(t, [0, 10e-6, 110e-6, 140e-6], [0, 0, top, top])
    node = np.where(supply > start_v, final_v, 0.1 * supply)
    return t, supply, node


def test_supply_at_first_rise_of_the_buffer():
    t, supply, node = _supply_ramp(1.062, 0.5)
    assert model.supply_at_first_rise(t, supply, node) == pytest.approx(1.062, abs=1e-3)


def test_supply_at_first_rise_before_an_overshoot():
    t, supply, node = _supply_ramp(1.062, 0.5)
    node = np.where((supply > 1.062) & (supply < 1.15), 0.75, node)
    assert model.supply_at_first_rise(t, supply, node) == pytest.approx(1.062, abs=1e-3)


def test_supply_at_first_rise_of_a_node_that_ends_low_fails():
    t, supply, node = _supply_ramp(1.062, 0.5)
    with pytest.raises(MeasurementError):
        model.supply_at_first_rise(t, supply, np.zeros(len(t)))
    with pytest.raises(MeasurementError):
        model.supply_at_first_rise(t, supply, node[::-1] - 0.6)


def test_supply_at_first_rise_needs_equal_records():
    t, supply, node = _supply_ramp(1.062, 0.5)
    with pytest.raises(MeasurementError):
        model.supply_at_first_rise(t, supply[:-1], node)


def test_settled_mean_weights_by_time():
    # ten times more steps in the first half pull a plain sample mean to 58.1 uA
    t = np.concatenate((np.linspace(0, 5e-6, 5001), np.linspace(5.01e-6, 10e-6, 500)))
    current = np.where(t < 5e-6, 58.0e-6, 59.0e-6)
    assert model.settled_mean(t, current, 0, 10e-6) == pytest.approx(58.5e-6, rel=1e-4)


def test_settled_mean_of_a_negative_current():
    t = np.linspace(0, 10e-6, 1001)
    assert model.settled_mean(t, np.full(len(t), -0.35e-6), 0, 10e-6) == pytest.approx(-0.35e-6, rel=1e-9)


def test_settled_mean_of_a_moving_current_fails():
    t = np.linspace(0, 20e-6, 2001)
    current = 0.35e-6 * (1 + np.exp(-t / 5e-6))
    with pytest.raises(MeasurementError):
        model.settled_mean(t, current, 10e-6, 20e-6)


def test_settled_mean_outside_the_record_fails():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        model.settled_mean(t, np.ones(len(t)), 5e-6, 15e-6)


def test_supply_parameters(tmp_path):
    t, supply, vout = _supply_ramp(1.062, 0.5)
    ready = np.where(supply > 1.3, supply, 0.0)
    _write(tmp_path / "supply.dat", {"time": t, "v(avdd)": supply, "v(vout)": vout, "v(xdut.ready)": ready,
                                     "i(vdd)": np.full(len(t), -58.6e-6)})
    figures = model.supply_parameters(tmp_path, VDD)
    assert figures["avdd_valid"] == pytest.approx(1.062, abs=1e-3)
    assert figures["idd_on"] == pytest.approx(58.6e-6, rel=1e-9)


def test_supply_parameters_without_ready_fail(tmp_path):
    t, supply, vout = _supply_ramp(1.062, 0.5)
    _write(tmp_path / "supply.dat", {"time": t, "v(avdd)": supply, "v(vout)": vout,
                                     "v(xdut.ready)": np.zeros(len(t)), "i(vdd)": np.full(len(t), -58.6e-6)})
    with pytest.raises(MeasurementError):
        model.supply_parameters(tmp_path, VDD)


def test_supply_parameters_without_a_record_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model.supply_parameters(tmp_path, VDD)


# power-on reset

RESET_TIMES_US = [0, 10, 11, 200, 300, 320, 420, 520, 920, 940, 1340, 1360]


def _reset_record(rise, fall, delay, decide=2e-6, assert_delay=0.5e-6, low=1.3):
    """AVDD as the por deck drives it, a decision with static thresholds and a pure delay,
    and POR_N released delay after the decision and asserted assert_delay after it falls."""
    step = 50e-9
    t = np.arange(0, 1360e-6 + step / 2, step)
    levels = [0, 0, VDD, VDD, low, low, VDD, VDD, low, low, VDD, VDD]
    avdd = np.interp(t, np.array(RESET_TIMES_US) * 1e-6, levels)
    state = np.zeros(len(t), bool)
    high = False
    for i, value in enumerate(avdd):
        if not high and value > rise:
            high = True
        elif high and value < fall:
            high = False
        state[i] = high
    decided = np.concatenate((np.zeros(int(round(decide / step)), bool), state))[:len(t)]
    released = np.zeros(len(t), bool)
    since = None
    lag = int(round(assert_delay / step))
    for i in range(len(t)):
        if decided[i]:
            since = t[i] if since is None else since
        elif i >= lag and not decided[i - lag]:
            since = None
        released[i] = since is not None and t[i] - since >= delay and decided[max(i - lag, 0)]
    current = -0.35e-6 * (1 + np.exp(-np.maximum(t - 11e-6, 0) / 5e-6))
    return {"time": t, "v(avdd)": avdd, "v(xpor.above)": np.where(decided, avdd, 0.0),
            "v(por_n)": np.where(released, avdd, 0.0), "i(vdd)": current}


def test_reset_parameters(tmp_path):
    _write(tmp_path / "por.dat", _reset_record(1.60, 1.55, 20e-6))
    figures = model.reset_parameters(tmp_path, VDD)
    assert figures["por_rise"] == pytest.approx(1.60, abs=1e-3)
    assert figures["por_fall"] == pytest.approx(1.55, abs=1e-3)
    # the fast rise crosses 1.6 V at 10.889 us, and the decision follows 2 us later
    assert figures["por_delay"] == pytest.approx(22e-6, abs=0.06e-6)
    assert figures["idd_off"] == pytest.approx(0.35e-6, rel=1e-3)


@pytest.mark.parametrize("delay", [10e-6, 40e-6])
def test_reset_delay_counts_from_the_rising_threshold(tmp_path, delay):
    # the fast rise passes 1.4 V 0.17 us before 1.7 V
    _write(tmp_path / "por.dat", _reset_record(1.70, 1.40, delay))
    figures = model.reset_parameters(tmp_path, VDD)
    assert figures["por_delay"] == pytest.approx(delay + 2e-6, abs=0.06e-6)
    assert (figures["por_rise"], figures["por_fall"]) == (pytest.approx(1.70, abs=1e-3), pytest.approx(1.40, abs=1e-3))


def test_reset_current_at_another_supply_fails(tmp_path):
    _write(tmp_path / "por.dat", _reset_record(1.60, 1.55, 20e-6))
    with pytest.raises(MeasurementError):
        model.reset_parameters(tmp_path, 1.9)


def test_reset_current_still_moving_fails(tmp_path):
    record = _reset_record(1.60, 1.55, 20e-6)
    record["i(vdd)"] = -0.35e-6 * np.where(record["time"] > 196e-6, 1.1, 1.0)
    _write(tmp_path / "por.dat", record)
    with pytest.raises(MeasurementError):
        model.reset_parameters(tmp_path, VDD)


def test_reset_parameters_of_a_reset_that_never_releases_fail(tmp_path):
    record = _reset_record(1.60, 1.55, 20e-6)
    record["v(por_n)"] = np.zeros(len(record["time"]))
    _write(tmp_path / "por.dat", record)
    with pytest.raises(MeasurementError):
        model.reset_parameters(tmp_path, VDD)


def test_reset_parameters_without_a_record_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model.reset_parameters(tmp_path, VDD)


def test_reset_parameters_of_a_garbled_record_fail(tmp_path):
    (tmp_path / "por.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        model.reset_parameters(tmp_path, VDD)


def test_supply_figures_in_microamperes():
    parameters = {key: 1.0 for key, _, _ in model.FIGURES}
    parameters.update(idd_on=58.6e-6, idd_off=0.35e-6, por_delay=22e-6)
    figures = model.figures_of(parameters)
    assert figures["idd_on_ua"] == pytest.approx(58.6)
    assert figures["idd_off_ua"] == pytest.approx(0.35)
    assert figures["por_delay_us"] == pytest.approx(22.0)
