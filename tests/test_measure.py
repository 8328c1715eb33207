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


def stepped_record(gains_db, reference_end=445e-9, step=165e-9, f_rf=910e6):
    """Pin and IF of a sweep whose gain is gains_db[0] until reference_end, then each later value for one step."""
    stop = reference_end + step * (len(gains_db) - 1)
    time = uneven_time(stop, points=int(stop / 5e-12))
    index = np.clip(np.ceil((time - reference_end) / step), 0, len(gains_db) - 1).astype(int)
    pin_amplitude = 0.01 * 10 ** (index * 3 / 20)
    gain = 10 ** (np.asarray(gains_db)[index] / 20)
    pin = pin_amplitude * np.sin(2 * math.pi * f_rf * time)
    output = pin_amplitude * gain * np.sin(2 * math.pi * F_IF * time + 0.4)
    return time, output, pin


def test_compression_sweep_known_answer():
    time, output, pin = stepped_record([20.0, 19.8, 19.0, 17.5])
    reference, gains = measure.compression_sweep(time, output, pin, F_IF, 910e6, 306e-9, 445e-9, 165e-9, 3)
    assert reference == pytest.approx(20.0, abs=0.02)
    assert gains == pytest.approx([19.8, 19.0, 17.5], abs=0.02)
    point, reached = measure.compression_point([-28, -25, -22], gains, reference)
    assert reached and point == pytest.approx(-25, abs=0.1)


def test_compression_sweep_refuses_a_reference_before_ready():
    time, output, pin = stepped_record([20.0, 19.8, 19.0, 17.5])
    with pytest.raises(measure.MeasureError):
        measure.compression_sweep(time, output, pin, F_IF, 910e6, 350e-9, 445e-9, 165e-9, 3)


def test_compression_sweep_refuses_a_short_record():
    time, output, pin = stepped_record([20.0, 19.8, 19.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_sweep(time, output, pin, F_IF, 910e6, 306e-9, 445e-9, 165e-9, 3)
    with pytest.raises(measure.MeasureError):
        measure.compression_sweep(time, output, pin, F_IF, 910e6, 306e-9, 445e-9, 165e-9, 0)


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


def two_tone_record(path, time, change, f_lo, f_if, first, last, image_first=True):
    """A two-tone record whose pin tone and IF amplitude switch at change; first and last are the IF amplitudes."""
    late = time >= change
    upper = 0.01 * np.sin(2 * math.pi * (f_lo / 2 + f_if) * time)
    lower = 0.01 * np.sin(2 * math.pi * (f_lo / 2 - f_if) * time)
    rf = np.where(late, upper, lower) if image_first else np.where(late, lower, upper)
    output = np.where(late, last, first) * np.sin(2 * math.pi * f_if * time)
    write_table(path, time, {"v(if_p)": 0.55 + output / 2, "v(if_n)": 0.55 - output / 2, "v(rf_in)": rf})


def test_two_tone_gains_known_answer(tmp_path):
    time = uneven_time(1e-6, points=200000)
    two_tone_record(tmp_path / "run.txt", time, measure.WANTED_START, 1.8e9, F_IF, first=0.001, last=0.1)
    wanted, image = measure.two_tone_gains(tmp_path / "run.txt", 1.8e9, F_IF)
    assert wanted == pytest.approx(20.0, abs=0.05)
    assert image == pytest.approx(-20.0, abs=0.05)
    wanted, image = measure.two_tone_gains(tmp_path / "run.txt", 1.8e9, F_IF, emf=0.02)
    assert wanted == pytest.approx(20 * math.log10(0.1 / 0.02), abs=0.05)
    assert image == pytest.approx(20 * math.log10(0.001 / 0.02), abs=0.05)


def test_two_tone_gains_stopped_circuit_reads_low_gain(tmp_path):
    time = uneven_time(1e-6, points=200000)
    two_tone_record(tmp_path / "run.txt", time, measure.WANTED_START, 1.8e9, F_IF, first=0.001, last=1e-5)
    wanted, image = measure.two_tone_gains(tmp_path / "run.txt", 1.8e9, F_IF)
    assert wanted == pytest.approx(-60.0, abs=0.1)
    assert measure.image_rejection_db(wanted, image) == pytest.approx(-40.0, abs=0.1)


def test_two_tone_gains_refuse_the_wanted_tone_first(tmp_path):
    time = uneven_time(1e-6, points=200000)
    two_tone_record(tmp_path / "run.txt", time, measure.WANTED_START, 1.8e9, F_IF, first=0.1, last=0.001, image_first=False)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_gains(tmp_path / "run.txt", 1.8e9, F_IF)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_gains(tmp_path / "run.txt", 1.8e9, F_IF, emf=0.02)


def test_two_tone_gains_moved_change(tmp_path):
    f_if, change, f_lo = 5e6, 700e-9, 1.8e9
    time = uneven_time(1.3e-6, points=260000)
    two_tone_record(tmp_path / "run.txt", time, change, f_lo, f_if, first=0.002, last=0.1)
    wanted, image = measure.two_tone_gains(tmp_path / "run.txt", f_lo, f_if, wanted_start=change)
    assert wanted == pytest.approx(20.0, abs=0.05)
    assert image == pytest.approx(20 * math.log10(0.2), abs=0.05)


@pytest.mark.parametrize("change", [1.0e-6, 300e-9])
def test_two_tone_gains_refuse_a_record_too_short(tmp_path, change):
    time = uneven_time(1.3e-6, points=260000)
    two_tone_record(tmp_path / "run.txt", time, 700e-9, 1.8e9, 5e6, first=0.002, last=0.1)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_gains(tmp_path / "run.txt", 1.8e9, 5e6, wanted_start=change)


def test_two_tone_gains_refuse_a_truncated_run(tmp_path):
    time = uneven_time(0.9e-6, points=180000)
    two_tone_record(tmp_path / "run.txt", time, measure.WANTED_START, 1.8e9, F_IF, first=0.001, last=0.1)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_gains(tmp_path / "run.txt", 1.8e9, F_IF)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_gains(tmp_path / "absent.txt", 1.8e9, F_IF)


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
