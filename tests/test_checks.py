import math

import numpy as np
import pytest

from malsen import checks
from malsen.waves import MeasurementError

VDD = 1.8


def _pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def _healthy_top():
    """An ideal circuit through the whole-circuit bench's sequence."""
    us = 1e-6
    t = np.arange(0, 175 * us, 10e-9)
    avdd = _pwl(t, [(0, 0), (10 * us, VDD), (175 * us, VDD)])
    en = _pwl(t, [(0, 0), (10 * us, VDD), (40 * us, VDD), (40.002 * us, 0), (50 * us, 0),
                  (50.002 * us, VDD), (165 * us, VDD), (165.002 * us, 0), (175 * us, 0)])
    ranged = _pwl(t, [(0, 0), (115 * us, 0), (115.002 * us, VDD), (175 * us, VDD)])
    source = _pwl(t, [(0, 1.0), (75 * us, 1.0), (85 * us, 0.5), (95 * us, 0.5), (105 * us, 1.2),
                      (125 * us, 1.2), (135 * us, 2.0), (145 * us, 2.0), (155 * us, 1.0), (175 * us, 1.0)])
    vsense = source * 200 / 201
    on = (en > VDD / 2) & (avdd > 1.7)
    div = vsense * np.where(ranged > VDD / 2, 0.25, 0.5)
    vout = np.where(on, div, 0.0)
    bod = np.where(on & (div < 0.4), VDD, 0.0)
    idd = np.where(on, 60e-6, 0.1e-6)
    return {"t": t, "avdd": avdd, "en": en, "range": ranged, "source": source, "vsense": vsense,
            "div": div, "vout": vout, "bod": bod, "idd": idd}


def test_healthy_circuit_has_no_errors():
    assert checks.top_errors(_healthy_top(), VDD) == []


def test_flag_pulse_at_enable_on_a_healthy_rail_is_counted():
    w = _healthy_top()
    pulse = (w["t"] > 50.1e-6) & (w["t"] < 50.3e-6)
    w["bod"] = np.where(pulse, VDD, w["bod"])
    errors = checks.top_errors(w, VDD)
    assert len(errors) == 1 and "healthy tap" in errors[0]


def test_flag_pulse_during_the_supply_ramp_is_counted():
    w = _healthy_top()
    pulse = (w["t"] > 6.3e-6) & (w["t"] < 7.4e-6)
    w["bod"] = np.where(pulse, w["avdd"], w["bod"])
    errors = checks.top_errors(w, VDD)
    assert len(errors) == 1 and "healthy tap" in errors[0]


def test_flag_during_the_ramp_below_a_readable_supply_is_not_counted():
    w = _healthy_top()
    pulse = (w["t"] > 3.0e-6) & (w["t"] < 5.0e-6)
    w["bod"] = np.where(pulse, w["avdd"], w["bod"])
    assert checks.top_errors(w, VDD) == []


def test_inverted_flag_is_counted():
    w = _healthy_top()
    w["bod"] = np.where(w["bod"] > 0.9, 0.0, VDD) * ((w["en"] > 0.9) & (w["avdd"] > 1.7))
    assert len(checks.top_errors(w, VDD)) >= 3


def test_output_off_ratio_is_counted():
    w = _healthy_top()
    hold = (w["t"] > 88e-6) & (w["t"] < 95e-6)
    w["vout"] = np.where(hold, w["vout"] + 12e-3, w["vout"])
    errors = checks.top_errors(w, VDD)
    assert len(errors) == 1 and "VOUT off" in errors[0]


def test_current_and_output_with_en_low_are_counted():
    w = _healthy_top()
    late = w["t"] > 166e-6
    w["idd"] = np.where(late, 5e-6, w["idd"])
    w["vout"] = np.where(late, 30e-3, w["vout"])
    assert len(checks.top_errors(w, VDD)) == 2


def test_slow_range_change_is_counted():
    w = _healthy_top()
    after = (w["t"] > 115e-6) & (w["t"] < 116.5e-6)
    w["vout"] = np.where(after, 0.6, w["vout"])
    assert any("range change" in line for line in checks.top_errors(w, VDD))


def _wake_record(tau, bod_late):
    t = np.arange(0, 60e-6, 10e-9)
    start = 10e-6
    vout = np.where(t < start, 0.0, 0.5 * (1 - np.exp(-(t - start) / tau)))
    bod = np.where((t > start) & (t < start + bod_late), VDD, 0.0)
    return t, vout, bod, start


def test_wake_time_follows_the_output():
    t, vout, bod, start = _wake_record(1e-6, 0.0)
    assert checks.wake_time(t, vout, bod, VDD, start, t[-1], False) == pytest.approx(1e-6 * math.log(500), rel=1e-3)


def test_wake_time_follows_a_late_flag():
    t, vout, bod, start = _wake_record(0.1e-6, 9e-6)
    assert checks.wake_time(t, vout, bod, VDD, start, t[-1], False) == pytest.approx(9e-6, abs=20e-9)


def test_wake_fails_with_the_flag_still_wrong():
    t, vout, bod, start = _wake_record(0.1e-6, 0.0)
    with pytest.raises(MeasurementError):
        checks.wake_time(t, vout, bod, VDD, start, t[-1], True)
