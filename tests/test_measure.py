import math

import numpy as np
import pytest

from malsen import measure
from malsen.waves import MeasurementError


def test_line_deviation_known_residual():
    # residuals (1, -2, 1) * e are orthogonal to a line, so the fit leaves them whole
    e = 0.3e-3
    x = np.array([-1.0, 0.0, 1.0])
    y = 0.5 * x + 0.4 + np.array([1.0, -2.0, 1.0]) * e
    assert measure.line_deviation(x, y) == pytest.approx(2 * e, rel=1e-6)


def test_line_deviation_of_a_line_is_zero():
    x = np.linspace(0.5, 1.2, 71)
    assert measure.line_deviation(x, x / 2) < 1e-12


@pytest.mark.parametrize("x, y", [([0.0, 1.0], [0.0, 1.0]), ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
                                  ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]), ([], [])])
def test_line_deviation_rejects_bad_input(x, y):
    with pytest.raises(MeasurementError):
        measure.line_deviation(x, y)


def test_ratio_error_sign_and_scale():
    assert measure.ratio_error_pct(0.4985, 1.0, 0.5) == pytest.approx(-0.3)
    assert measure.ratio_error_pct(0.25075, 1.0, 0.25) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        measure.ratio_error_pct(0.5, 0.0, 0.5)


def _step(tau, rising):
    t = np.linspace(0, 3e-6, 30001)
    start = 1e-6
    shape = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    level = 0.4 + (0.05 if rising else -0.05) * shape
    return t, level, start


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_an_exponential(rising):
    tau = 40e-9
    t, v, start = _step(tau, rising)
    # 50 mV into a 1 mV band takes tau * ln(50)
    expected = tau * math.log(50)
    assert measure.settling_time(t, v, start, 3e-6, 1e-3, final=0.4 + (0.05 if rising else -0.05)) == \
        pytest.approx(expected, rel=1e-3)


def test_settling_needs_an_end_inside_the_band():
    t = np.linspace(0, 1e-6, 101)
    v = np.where(t > 0.5e-6, 0.5, 0.4)
    with pytest.raises(MeasurementError):
        measure.settling_time(t, v, 0.0, 1e-6, 1e-3, final=0.4)


def test_settling_window_must_lie_in_the_record():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settling_time(t, np.zeros_like(t), 0.5e-6, 2e-6, 1e-3)


@pytest.mark.parametrize("values", [{"a": 120.0, "b": 310.0}, {"b": 310.0, "a": 120.0}])
def test_worst_picks_the_extreme_in_either_order(values):
    assert measure.worst(values, "max") == ("b", 310.0)
    assert measure.worst(values, "min") == ("a", 120.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.worst({}, "max")


def _delayed_flag(slope, trip, delay, falling):
    """Node ramping through trip at slope; the flag switches delay after the crossing."""
    t = np.linspace(0, 40e-6, 40001)
    if falling:
        node = 0.44 - slope * t
        switch = (0.44 - trip) / slope + delay
        flag = np.where(t >= switch, 1.8, 0.0)
    else:
        node = 0.36 + slope * t
        switch = (trip - 0.36) / slope + delay
        flag = np.where(t >= switch, 0.0, 1.8)
    return t, flag, node


@pytest.mark.parametrize("falling", [True, False])
def test_rate_correction_recovers_the_static_trip(falling):
    trip, delay = 0.3965, 0.6e-6
    readings = []
    for slope in (8e3, 2e3):
        t, flag, node = _delayed_flag(slope, trip, delay, falling)
        readings.append(measure.trip(t, flag, node, 0.9, 1 if falling else -1, 0.0, 40e-6, (0.0, 40e-6)))
    raw = readings[1][0]
    assert abs(raw - trip) > 1e-3
    corrected, found_delay = measure.rate_corrected(*readings)
    assert corrected == pytest.approx(trip, abs=20e-6)
    assert found_delay == pytest.approx(delay, rel=0.02)


def test_trip_slope_ignores_a_kick_at_the_crossing():
    t, flag, node = _delayed_flag(2e3, 0.40, 0.5e-6, True)
    switch = np.argmax(flag > 0.9)
    kicked = node.copy()
    kicked[switch - 5:switch + 5] += 0.3e-3
    _, slope = measure.trip(t, flag, kicked, 0.9, 1, 0.0, 40e-6, (0.0, 40e-6))
    assert slope == pytest.approx(-2e3, rel=0.01)


def test_rate_correction_needs_two_slopes():
    with pytest.raises(MeasurementError):
        measure.rate_corrected((0.40, 2e3), (0.401, 2.1e3))
    with pytest.raises(MeasurementError):
        measure.rate_corrected((0.40, 2e3), (0.401, -8e3))


def test_trip_needs_exactly_one_crossing():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        measure.trip(t, np.zeros(11), t, 0.9, 1, 0.0, 1.0, (0.0, 1.0))


def test_hysteresis_is_negative_unless_both_states_hold():
    assert measure.hysteresis(0.405, 0.395, True, True) == pytest.approx(0.010)
    assert measure.hysteresis(0.405, 0.395, True, False) == pytest.approx(-0.010)
    assert measure.hysteresis(0.405, 0.395, False, True) == pytest.approx(-0.010)
    assert measure.hysteresis(0.400, 0.400, False, True) < 0
    assert measure.hysteresis(0.395, 0.405, True, True) == pytest.approx(-0.010)
