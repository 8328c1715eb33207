import math

import numpy as np
import pytest

from porphase import measure

F_IF = 1e7


def uneven_time(stop, points=20000, seed=3):
    """A rising time axis with ngspice-like uneven steps."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# SINE FIT

def test_sine_fit_known_amplitude_and_phase():
    time = uneven_time(400e-9)
    signal = 0.3 * np.cos(2 * math.pi * F_IF * time + 0.7) + 0.55 + 0.02 * np.cos(2 * math.pi * 3.6e9 * time)
    amplitude, phase = measure.sine_fit(time, signal, F_IF, 200e-9, 400e-9)
    assert amplitude == pytest.approx(0.3, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=5e-3)


def test_sine_fit_ignores_the_other_sideband_frequency():
    time = uneven_time(400e-9)
    signal = 0.1 * np.sin(2 * math.pi * F_IF * time) + 0.05 * np.sin(2 * math.pi * 2 * F_IF * time)
    amplitude, _ = measure.sine_fit(time, signal, F_IF, 200e-9, 400e-9)
    assert amplitude == pytest.approx(0.1, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(200e-9, 350e-9), (300e-9, 500e-9), (300e-9, 300e-9)])
def test_sine_fit_refuses_a_bad_window(start, stop):
    time = uneven_time(400e-9)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(time, np.sin(time), F_IF, start, stop)


def test_sine_fit_refuses_a_falling_time_axis():
    time = uneven_time(400e-9)[::-1]
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(time, np.sin(time), F_IF, 200e-9, 400e-9)


# GAINS AND REJECTION

def test_gain_and_image_rejection_keep_their_sign():
    assert measure.gain_db(1.0, 0.1) == pytest.approx(20.0)
    assert measure.image_rejection_db(17.0, -23.0) == pytest.approx(40.0)
    assert measure.image_rejection_db(-23.0, 17.0) == pytest.approx(-40.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0.0, 1.0)


def test_available_power_round_trip():
    emf = measure.emf_for_dbm(-40, 50)
    assert emf == pytest.approx(6.3246e-3, rel=1e-4)
    assert measure.available_power_dbm(emf, 50) == pytest.approx(-40.0)


# EDGES AND WAKE-UP

def test_crossing_picks_the_edge_asked_for():
    time = np.linspace(0, 4, 401)
    signal = np.interp(time, [0, 1, 2, 3, 4], [0, 0, 1, 1, 0])
    assert measure.crossing_time(time, signal, 0.5, rising=True) == pytest.approx(1.5)
    assert measure.crossing_time(time, signal, 0.5, rising=False) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, signal, 2.0)


def wake_signal(envelope_times, envelope_values):
    time = uneven_time(1e-6, points=40000)
    envelope = np.interp(time, envelope_times, envelope_values)
    return time, envelope * np.sin(2 * math.pi * F_IF * time)


def test_wake_time_known_answer():
    time, signal = wake_signal([0, 300e-9, 300.1e-9, 1e-6], [0.0, 0.0, 0.2, 0.2])
    wake = measure.wake_time(time, signal, F_IF, 0.2, start=20e-9)
    # A one-period fit that holds the step for a share s of its length reads about s of the amplitude, so the
    # first good window is centred some 40 ns after the step.
    assert 300e-9 + 30e-9 - 20e-9 < wake < 300e-9 + 50e-9 - 20e-9


def test_wake_time_takes_the_last_bad_window_in_either_order():
    early_dip = wake_signal([0, 200e-9, 200.1e-9, 500e-9, 500.1e-9, 600e-9, 600.1e-9, 1e-6],
                            [0, 0, 0.2, 0.2, 0.1, 0.1, 0.2, 0.2])
    late_rise = wake_signal([0, 600e-9, 600.1e-9, 1e-6], [0, 0, 0.2, 0.2])
    first = measure.wake_time(*early_dip, F_IF, 0.2, start=0)
    second = measure.wake_time(*late_rise, F_IF, 0.2, start=0)
    assert 625e-9 < first < 650e-9
    assert 625e-9 < second < 650e-9


def test_wake_time_fails_when_never_settled():
    time, signal = wake_signal([0, 500e-9, 500.1e-9, 1e-6], [0.0, 0.2, 0.1, 0.1])
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, signal, F_IF, 0.2, start=0)


# COMPRESSION

def test_compression_point_interpolates_between_steps():
    levels = [-29, -27, -25, -23, -21]
    gains = [20.0, 19.9, 19.5, 18.5, 17.0]
    point, reached = measure.compression_point(levels, gains, 20.0)
    assert reached
    assert point == pytest.approx(-24.0)
    gains = [20.0, 19.9, 19.6, 18.8, 17.0]
    point, _ = measure.compression_point(levels, gains, 20.0)
    assert point == pytest.approx(-25 + 2 * 0.6 / 0.8)


def test_compression_point_takes_the_first_step_in_either_order():
    levels = [-29, -27, -25]
    assert measure.compression_point(levels, [18.9, 20.0, 20.0], 20.0)[0] == pytest.approx(-29)
    assert measure.compression_point(levels, [20.0, 20.0, 18.9], 20.0)[0] == pytest.approx(-27 + 2 / 1.1)


def test_compression_point_not_reached_and_bad_input():
    assert measure.compression_point([-29, -27], [20.0, 19.8], 20.0) == (-27.0, False)
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-29, -27], [20.0], 20.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-27, -29], [20.0, 20.0], 20.0)


# NOISE

def test_noise_factor_equal_sidebands_known_answer():
    density = 4 * 1.380649e-23 * 290 * 50
    gain = 100.0
    baseband = 2 * density * gain * 1e6  # as much as the source gives through both sidebands
    dsb, ssb = measure.noise_factor((1.5, 1.5), (gain, gain), baseband, 1e6, density)
    assert dsb == pytest.approx(2.5)
    assert ssb == pytest.approx(5.0)
    assert measure.noise_factor((1.5, 1.5), (gain, gain), 0.0, 1e6, density)[0] == pytest.approx(1.5)


def test_noise_factor_image_reject_counts_one_sideband():
    density = 4 * 1.380649e-23 * 290 * 50
    wanted, image = 100.0, 100.0 * 10 ** (-40 / 10)
    baseband = density * wanted * 1e6  # as much as the source gives through the wanted sideband
    dsb, ssb = measure.noise_factor((1.2, 3.0), (wanted, image), baseband, 1e6, density)
    assert dsb == pytest.approx(2.2, rel=1e-3)
    assert ssb == pytest.approx(2.2, rel=1e-3)
    assert ssb > dsb


def test_noise_factor_weights_the_rf_part_by_each_sideband():
    density = 1e-18
    assert measure.noise_factor((1.0, 3.0), (3.0, 1.0), 0.0, 1.0, density)[0] == pytest.approx(1.5)
    assert measure.noise_factor((3.0, 1.0), (1.0, 3.0), 0.0, 1.0, density)[0] == pytest.approx(1.5)
    assert measure.noise_factor((3.0, 1.0), (3.0, 1.0), 0.0, 1.0, density)[0] == pytest.approx(2.5)


@pytest.mark.parametrize("rf, gains, baseband", [((0.5, 1.0), (1.0, 1.0), 1.0), ((1.0, 1.0), (0.0, 1.0), 1.0),
                                                 ((1.0, 1.0), (1.0, -1.0), 1.0), ((1.0, 1.0), (1.0, 1.0), -1.0)])
def test_noise_factor_refuses_bad_terms(rf, gains, baseband):
    with pytest.raises(measure.MeasureError):
        measure.noise_factor(rf, gains, baseband, 1e6, 1e-18)


# TRIM

def test_best_code_in_either_order():
    assert measure.best_code({3: 30.0, 4: 42.0, 5: 28.0}) == 4
    assert measure.best_code({5: 28.0, 4: 42.0, 3: 30.0}) == 4
    assert measure.best_code({2: 35.0, 6: 35.0}) == 2
    with pytest.raises(measure.MeasureError):
        measure.best_code({})


def test_spread():
    assert measure.spread([1.0, 1.1, 0.9, 1.0]) == pytest.approx(0.2)
    assert measure.spread([1.1, 0.9]) == measure.spread([0.9, 1.1])
    with pytest.raises(measure.MeasureError):
        measure.spread([1.0, 0.0])


# FILES

def write_table(path, time, columns):
    names = ["time", *columns]
    rows = [names] + [[f"{value:.9e}" for value in row] for row in zip(time, *columns.values())]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def test_two_tone_gains_known_answer(tmp_path):
    time = uneven_time(1e-6, points=200000)
    f_lo = 1.8e9
    image = time >= measure.IMAGE_START
    rf = np.where(image, 0.01 * np.sin(2 * math.pi * (f_lo / 2 - F_IF) * time), 0.01 * np.sin(2 * math.pi * (f_lo / 2 + F_IF) * time))
    output = np.where(image, 0.001, 0.1) * np.sin(2 * math.pi * F_IF * time)
    write_table(tmp_path / "run.txt", time, {"v(if_p)": 0.55 + output / 2, "v(if_n)": 0.55 - output / 2, "v(rf_in)": rf})
    wanted, unwanted = measure.two_tone_gains(tmp_path / "run.txt", f_lo, F_IF)
    assert wanted == pytest.approx(20.0, abs=0.05)
    assert unwanted == pytest.approx(-20.0, abs=0.05)
    wanted, unwanted = measure.two_tone_gains(tmp_path / "run.txt", f_lo, F_IF, emf=0.02)
    assert wanted == pytest.approx(20 * math.log10(0.1 / 0.02), abs=0.05)
    assert unwanted == pytest.approx(20 * math.log10(0.001 / 0.02), abs=0.05)


def test_two_tone_gains_moved_image_start(tmp_path):
    f_if, start, f_lo = 5e6, 700e-9, 1.8e9
    time = uneven_time(1.3e-6, points=260000)
    image = time >= start
    rf = np.where(image, 0.01 * np.sin(2 * math.pi * (f_lo / 2 - f_if) * time), 0.01 * np.sin(2 * math.pi * (f_lo / 2 + f_if) * time))
    output = np.where(image, 0.002, 0.1) * np.sin(2 * math.pi * f_if * time)
    write_table(tmp_path / "run.txt", time, {"v(if_p)": 0.55 + output / 2, "v(if_n)": 0.55 - output / 2, "v(rf_in)": rf})
    wanted, unwanted = measure.two_tone_gains(tmp_path / "run.txt", f_lo, f_if, image_start=start)
    assert wanted == pytest.approx(20.0, abs=0.05)
    assert unwanted == pytest.approx(20 * math.log10(0.2), abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_gains(tmp_path / "run.txt", f_lo, f_if, image_start=1.0e-6)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_gains(tmp_path / "run.txt", f_lo, f_if, image_start=300e-9)


def test_read_table_fails_on_bad_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["time"])
    (tmp_path / "garbled.txt").write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "garbled.txt", ["time", "v(a)"])
    (tmp_path / "short.txt").write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "short.txt", ["time", "v(a)"])
    (tmp_path / "other.txt").write_text("time v(a)\n0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "other.txt", ["time", "v(b)"])
