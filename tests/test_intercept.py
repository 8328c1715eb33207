import math

import numpy as np
import pytest

from porphase import intercept, measure

F_IF, F_BEAT_1, F_BEAT_2, F_ALIAS = 10e6, 60e6, 110e6, 1910e6
START, STOP = 300e-9, 400e-9


def record(components, seed=3):
    """Samples at uneven steps of 4 to 20 ps, as a simulator writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(4e-12, 20e-12, size=40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 420e-9]
    signal = np.zeros_like(time)
    for amplitude, frequency, phase in components:
        signal += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return time, signal


# FIT

def test_fit_reads_known_amplitudes_and_phase():
    time, signal = record([(1e-3, F_IF, 0.7), (0.2, F_BEAT_1, 0.0), (0.1, F_BEAT_2, 1.0), (0.05, 0, 0)])
    (im3, phase), (beat_1, _), (beat_2, _) = intercept.tone_amplitudes(time, signal, [F_IF, F_BEAT_1, F_BEAT_2], START, STOP)
    assert im3 == pytest.approx(1e-3, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=0.01)
    assert beat_1 == pytest.approx(0.2, rel=1e-3)
    assert beat_2 == pytest.approx(0.1, rel=1e-3)


def test_component_at_1910_mhz_does_not_move_im3():
    # 20 dB above the IM3, where a 64-point grid an IF period folds it exactly onto the IF.
    time, signal = record([(1e-3, F_IF, 0.3), (1e-2, F_ALIAS, 0.0), (0.2, F_BEAT_1, 0.0)])
    (im3, _), = intercept.tone_amplitudes(time, signal, [F_IF], START, STOP)
    assert im3 == pytest.approx(1e-3, rel=0.01)
    folded, _ = measure.sine_fit(time, signal, F_IF, START, STOP)
    assert abs(folded - 1e-3) > 5e-3


def test_fit_needs_whole_periods_and_samples():
    time, signal = record([(1e-3, F_IF, 0.0)])
    with pytest.raises(measure.MeasureError):
        intercept.tone_amplitudes(time, signal, [F_IF, 15e6], START, START + 150e-9)
    with pytest.raises(measure.MeasureError):
        intercept.tone_amplitudes(time, signal, [F_IF], START, 500e-9)
    with pytest.raises(measure.MeasureError):
        intercept.tone_amplitudes(time[:1], signal[:1], [F_IF], START, STOP)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        intercept.tone_amplitudes(time, garbled, [F_IF], START, STOP)


# SLOPE AND INTERCEPT

def test_slope_of_a_cubic_is_three_in_either_order():
    assert intercept.im3_slope((-36, -30), (1e-4, 1e-4 * 10 ** (18 / 20))) == pytest.approx(3.0)
    assert intercept.im3_slope((-30, -36), (1e-4 * 10 ** (18 / 20), 1e-4)) == pytest.approx(3.0)
    assert intercept.im3_slope((-36, -30), (1e-4, 1e-4 * 10 ** (6 / 20))) == pytest.approx(1.0)


def test_slope_needs_two_levels_and_products():
    with pytest.raises(measure.MeasureError):
        intercept.im3_slope((-30, -30), (1e-4, 2e-4))
    with pytest.raises(measure.MeasureError):
        intercept.im3_slope((-36, -30), (0.0, 2e-4))


def test_intercept_of_a_known_cubic():
    # With a1 = 10 and a3 set for a 0.1 V intercept, two tones of 10 mV give an IM3 of 3/4 a3 A^3 = a1 A^3 / A_ip3^2.
    gain, tone, point = 10.0, 0.01, 0.1
    im3 = gain * tone ** 3 / point ** 2
    expected = measure.available_power_dbm(point, 50)
    assert intercept.input_intercept_dbm(tone, im3, gain, 50) == pytest.approx(expected, abs=1e-9)
    # A factor of 2 in the IM3 moves the intercept by 3 dB, and one in the wanted gain by 3 dB the other way.
    assert intercept.input_intercept_dbm(tone, 2 * im3, gain, 50) == pytest.approx(expected - 3.0103, abs=1e-3)
    assert intercept.input_intercept_dbm(tone, im3, 2 * gain, 50) == pytest.approx(expected + 3.0103, abs=1e-3)


def test_intercept_refuses_missing_terms():
    with pytest.raises(measure.MeasureError):
        intercept.input_intercept_dbm(0.01, 0.0, 10.0, 50)
    with pytest.raises(measure.MeasureError):
        intercept.input_intercept_dbm(0.01, 1e-4, -1.0, 50)
