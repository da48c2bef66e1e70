import math

import numpy as np
import pytest

from malsen import checks
from malsen.waves import MeasurementError

VDD = 1.8


def _pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def _ideal(t, avdd, en, ranged, source, on, high):
    """Outputs of an ideal circuit for the given inputs, enabled where on is true."""
    vsense = source * 200 / 201
    div = vsense * np.where(ranged > high / 2, 0.25, 0.5)
    vout = np.where(on, div, 0.0)
    bod = np.where(on & (div < 0.4), high, 0.0)
    idd = np.where(on, 60e-6, 0.1e-6)
    return {"t": t, "avdd": avdd, "en": en, "range": ranged, "source": source, "vsense": vsense,
            "div": div, "vout": vout, "bod": bod, "idd": idd}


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
    on = (en > VDD / 2) & (avdd > 1.7)
    return _ideal(t, avdd, en, ranged, source, on, high=VDD)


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


def _sag_top():
    """An ideal circuit through the whole-circuit bench's sequence with its two AVDD sags."""
    us = 1e-6
    t = np.arange(0, 360 * us, 10e-9)
    sag = [(160 * us, VDD), (162 * us, 1.3), (212 * us, 1.3), (214 * us, VDD),
           (260 * us, VDD), (262 * us, 1.3), (312 * us, 1.3), (314 * us, VDD)]
    avdd = _pwl(t, [(0, 0), (10 * us, VDD)] + sag + [(360 * us, VDD)])
    en = _pwl(t, [(0, 0), (10 * us, VDD), (40 * us, VDD), (40.002 * us, 0), (50 * us, 0), (50.002 * us, VDD)]
              + sag + [(340 * us, VDD), (340.002 * us, 0), (360 * us, 0)])
    ranged = _pwl(t, [(0, 0), (115 * us, 0), (115.002 * us, VDD)] + sag + [(360 * us, VDD)])
    source = _pwl(t, [(0, 1.0), (75 * us, 1.0), (85 * us, 0.5), (95 * us, 0.5), (105 * us, 1.2),
                      (125 * us, 1.2), (135 * us, 2.0), (145 * us, 2.0), (155 * us, 1.0), (240 * us, 1.0),
                      (250 * us, 2.0), (360 * us, 2.0)])
    on = (en > avdd / 2) & (avdd > 1.0)
    return _ideal(t, avdd, en, ranged, source, on, high=avdd)


def test_sags_with_a_held_flag_have_no_errors():
    assert checks.top_errors(_sag_top(), VDD) == []


def test_flag_dropped_in_a_sag_on_a_failing_rail_is_counted():
    w = _sag_top()
    drop = (w["t"] > 170e-6) & (w["t"] < 180e-6)
    w["bod"] = np.where(drop, 0.0, w["bod"])
    errors = checks.top_errors(w, VDD)
    assert len(errors) == 1 and "sag at 16" in errors[0]


def test_flag_dropped_just_after_a_sag_recovers_is_counted():
    w = _sag_top()
    drop = (w["t"] > 225e-6) & (w["t"] < 226e-6)
    w["bod"] = np.where(drop, 0.0, w["bod"])
    errors = checks.top_errors(w, VDD)
    assert len(errors) == 1 and "sag" in errors[0]


def test_flag_raised_in_a_sag_on_a_healthy_rail_is_counted():
    w = _sag_top()
    pulse = (w["t"] > 280e-6) & (w["t"] < 281e-6)
    w["bod"] = np.where(pulse, w["avdd"], w["bod"])
    errors = checks.top_errors(w, VDD)
    assert any("sag at 26" in line for line in errors)


def test_record_ending_inside_a_sag_recovery_is_counted():
    w = _sag_top()
    keep = w["t"] < 320e-6
    w = {key: value[keep] for key, value in w.items()}
    assert any("before the AVDD sag" in line for line in checks.top_errors(w, VDD))


def test_floating_tap_with_en_low_is_counted():
    w = _sag_top()
    low = (w["t"] > 40e-6) & (w["t"] < 50e-6)
    w["div"] = np.where(low, w["div"] + 5e3 * (w["t"] - 40e-6), w["div"])
    errors = checks.top_errors(w, VDD)
    assert len(errors) == 1 and "off its tap" in errors[0]


def test_tap_within_its_tolerance_with_en_low_passes():
    w = _sag_top()
    low = (w["t"] > 40e-6) & (w["t"] < 50e-6)
    w["div"] = np.where(low, w["div"] + 3e-3, w["div"])
    assert checks.top_errors(w, VDD) == []


def _overshoot(w, rise, height):
    after = w["t"] - rise
    bump = np.where(after > 0, height * np.exp(-((after - 0.5e-6) / 0.2e-6) ** 2), 0.0)
    w["vout"] = w["vout"] + bump
    return w


def test_enable_overshoot_reads_the_bump():
    w = _overshoot(_sag_top(), 50e-6, 0.030)
    assert checks.enable_overshoot(w, VDD) == pytest.approx(0.030, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.010, 0.030), (0.030, 0.010)])
def test_enable_overshoot_takes_the_larger(first, second):
    w = _overshoot(_overshoot(_sag_top(), 10e-6, first), 50e-6, second)
    assert checks.enable_overshoot(w, VDD) == pytest.approx(0.030, abs=1e-4)


def test_enable_overshoot_without_an_en_rise_fails():
    w = _sag_top()
    w["en"] = np.zeros(len(w["t"]))
    with pytest.raises(MeasurementError):
        checks.enable_overshoot(w, VDD)


def test_enable_overshoot_cut_short_fails():
    w = _sag_top()
    keep = w["t"] < 55e-6
    w = {key: value[keep] for key, value in w.items()}
    with pytest.raises(MeasurementError):
        checks.enable_overshoot(w, VDD)


def _ramp_record(ramp, step, bod_edges, tau=1e-6):
    """AVDD ramp to VDD over ramp, VOUT settling with tau from the 1.7 V crossing,
    and BOD at AVDD between alternate entries of bod_edges (AVDD levels)."""
    t = np.arange(0, ramp + 50e-6, step)
    avdd = np.minimum(t / ramp, 1.0) * VDD
    valid = 1.7 / VDD * ramp
    vout = 0.5 * (1 - np.exp(-np.maximum(t - valid, 0.0) / tau))
    high = np.zeros(len(t), bool)
    for start, stop in zip(bod_edges[::2], bod_edges[1::2]):
        high |= (avdd >= start) & (t < stop / VDD * ramp)
    return t, avdd, vout, np.where(high, avdd, 0.0), valid


def test_ramp_wake_follows_the_output():
    t, avdd, vout, bod, _ = _ramp_record(100e-6, 10e-9, [])
    wake = checks.ramp_wake_time(t, avdd, vout, bod, VDD, t[-1], False)
    assert wake == pytest.approx(1e-6 * math.log(500), rel=2e-3)


def test_ramp_wake_follows_a_late_flag_on_a_failing_rail():
    t, avdd, vout, bod, valid = _ramp_record(100e-6, 10e-9, [1.75, 2 * VDD], tau=0.1e-6)
    wake = checks.ramp_wake_time(t, avdd, vout, bod, VDD, t[-1], True)
    assert wake == pytest.approx(0.05 / VDD * 100e-6, abs=20e-9)


def test_false_flag_on_a_slow_healthy_ramp_fails_the_wake():
    t, avdd, vout, bod, valid = _ramp_record(10e-3, 1e-6, [1.2, 1.25])
    wake = checks.ramp_wake_time(t, avdd, vout, bod, VDD, t[-1], False)
    assert wake > checks.STARTUP_US * 1e-6
    assert wake == pytest.approx(0.7 / VDD * 10e-3 + 1e-6 * math.log(500), rel=2e-3)


def test_flag_below_a_readable_supply_leaves_the_wake_alone():
    t, avdd, vout, bod, _ = _ramp_record(10e-3, 1e-6, [0.6, 0.9])
    wake = checks.ramp_wake_time(t, avdd, vout, bod, VDD, t[-1], False)
    assert wake == pytest.approx(1e-6 * math.log(500), abs=2e-6)


def test_flag_that_drops_again_on_a_failing_rail_fails_the_wake():
    t, avdd, vout, bod, _ = _ramp_record(100e-6, 10e-9, [1.1, 1.3, 1.5, 2 * VDD])
    wake = checks.ramp_wake_time(t, avdd, vout, bod, VDD, t[-1], True)
    assert wake > checks.STARTUP_US * 1e-6
    assert wake == pytest.approx(0.7 / VDD * 100e-6 + 1e-6 * math.log(500), rel=2e-3)


def test_flag_that_rises_once_on_a_failing_rail_keeps_the_wake():
    t, avdd, vout, bod, _ = _ramp_record(100e-6, 10e-9, [1.1, 2 * VDD])
    wake = checks.ramp_wake_time(t, avdd, vout, bod, VDD, t[-1], True)
    assert wake == pytest.approx(1e-6 * math.log(500), rel=2e-3)


def test_ramp_short_of_a_valid_supply_fails():
    t, avdd, vout, bod, _ = _ramp_record(100e-6, 10e-9, [])
    with pytest.raises(MeasurementError):
        checks.ramp_wake_time(t, avdd * 0.9, vout, bod, VDD, t[-1], False)
