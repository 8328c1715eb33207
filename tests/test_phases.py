import numpy as np
import pytest

from porphase import phases
from porphase.measure import MeasureError

VDD = 1.8
LEVEL = 0.75 * VDD
PERIOD = 1 / 0.9e9
EDGE = 30e-12


def uneven_time(stop, step=2e-12, seed=5):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step)) * step
    return np.concatenate([[0.0], np.cumsum(steps)])


def trapezoids(time, starts, width, edge=EDGE):
    """Pulses that begin to rise at each start, begin to fall width later, with linear edges."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        wave = np.maximum(wave, VDD * (rise - fall))
    return wave


def level_wave(time, windows):
    wave = np.zeros_like(time)
    for start, stop in windows:
        wave[(time >= start) & (time < stop)] = VDD
    return wave


def running(time, enables, width=PERIOD / 4, order=(0, 1, 2, 3), delay=0.3e-9, first=0, changes=None):
    """Four phases that run in order from delay after each enable until delay after it ends, where the pulse
    then running is cut; changes maps (enable, phase, pulse of that phase within the enable) to a width of its own."""
    changes = changes or {}
    starts = [[] for _ in range(4)]
    widths = [[] for _ in range(4)]
    for number, (on, off) in enumerate(enables):
        step = 0
        t = on + delay
        while t < off + delay:
            phase = order[(first + step) % 4]
            widths[phase].append(min(changes.get((number, phase, step // 4), width), off + delay - t))
            starts[phase].append(t)
            t += PERIOD / 4
            step += 1
    return [sum((trapezoids(time, [s], w) for s, w in zip(starts[k], widths[k])), np.zeros_like(time)) for k in range(4)]


def checked(time, waves, sw_en):
    return phases.check(time, waves, sw_en, LEVEL, VDD / 2, PERIOD)


ENABLE = [(2e-9, 12e-9)]


# KNOWN ANSWERS

def test_clean_phases_give_the_known_duty_and_gap():
    time = uneven_time(14e-9)
    report = checked(time, running(time, ENABLE), level_wave(time, ENABLE))
    assert report.errors == []
    assert report.enables == 1
    # A trapezoid crosses 75% of its swing 22.5 ps into its rise and 7.5 ps into its fall.
    assert report.duty_min == pytest.approx(0.25 - 15e-12 / PERIOD, abs=2e-4)
    assert report.gap_min == pytest.approx(15e-12, abs=0.5e-12)
    assert report.first_phases == [1]


def test_a_later_first_phase_keeps_the_order():
    time = uneven_time(14e-9)
    report = checked(time, running(time, ENABLE, first=2), level_wave(time, ENABLE))
    assert report.errors == []
    assert report.first_phases == [3]


def test_a_first_pulse_cut_by_sw_en_is_not_timed():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE)
    late = trapezoids(time, [2.3e-9 + 0.2e-9], PERIOD / 4 - 0.2e-9)
    first = np.where(time < 2.3e-9 + PERIOD / 4 + 0.1e-9, late, waves[0])
    report = checked(time, [first, *waves[1:]], level_wave(time, ENABLE))
    assert report.errors == []
    assert report.duty_min == pytest.approx(0.25 - 15e-12 / PERIOD, abs=2e-4)


def test_a_last_pulse_cut_by_sw_en_sets_no_gap():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE)
    rises = sorted((start, k) for k in range(4) for start, _ in phases.intervals(time, waves[k], LEVEL))
    last_start, last = rises[-1]
    early = trapezoids(time, [last_start - 22.5e-12 - 8e-12], 40e-12)
    waves[last] = np.where(time > last_start - 0.1e-9, early, waves[last])
    report = checked(time, waves, level_wave(time, ENABLE))
    assert report.errors == []
    assert report.gap_min == pytest.approx(15e-12, abs=0.5e-12)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rises, falls = phases.crossings(time, np.array([0.0, 1.0, 1.0, 0.0, 0.0]), 0.25)
    assert rises == pytest.approx([0.25])
    assert falls == pytest.approx([2.75])


# ORDER FAULTS

def test_swapped_phases_are_counted():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE)
    waves[1], waves[3] = waves[3], waves[1]
    report = checked(time, waves, level_wave(time, ENABLE))
    assert len(report.errors) >= 10
    assert all("rose after" in words for _, words in report.errors)


def test_a_phase_rising_out_of_turn_is_counted():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE)
    extra = trapezoids(time, [6.5e-9 + PERIOD / 8], 100e-12)
    report = checked(time, [waves[0], waves[1], np.maximum(waves[2], extra), waves[3]], level_wave(time, ENABLE))
    assert report.errors
    assert any("rose after" in words or "both above" in words for _, words in report.errors)


def test_a_late_edge_overlaps_and_the_gap_goes_negative():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE, changes={(0, 2, 3): PERIOD / 4 + 40e-12})
    report = checked(time, waves, level_wave(time, ENABLE))
    assert [words for _, words in report.errors] == [words for _, words in report.errors if "ph3 and ph4" in words]
    assert len(report.errors) == 1
    assert report.gap_min == pytest.approx(15e-12 - 40e-12, abs=0.5e-12)
    assert report.duty_min == pytest.approx(0.25 - 15e-12 / PERIOD, abs=2e-4)


def test_a_phase_while_sw_en_is_low_is_counted():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE)
    waves[0] = np.maximum(waves[0], trapezoids(time, [13e-9], PERIOD / 4))
    report = checked(time, waves, level_wave(time, ENABLE))
    assert len(report.errors) == 1
    assert report.errors[0][1].startswith("ph1 above the level at 13.02")
    assert report.errors[0][1].endswith("ns with sw_en low")


def test_phases_that_stop_early_are_counted():
    time = uneven_time(14e-9)
    waves = running(time, [(2e-9, 7e-9)])
    report = checked(time, waves, level_wave(time, ENABLE))
    assert len(report.errors) == 1
    assert "stopped" in report.errors[0][1]


def test_an_enable_without_phases_is_counted():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE)
    sw_en = level_wave(time, [*ENABLE, (12.6e-9, 13.9e-9)])
    report = checked(time, waves, sw_en)
    assert report.enables == 2
    assert len(report.errors) == 1
    assert report.errors[0][0] == pytest.approx(12.6e-9, abs=5e-12)
    assert report.errors[0][1].startswith("no phase rose after sw_en rose")


# WORST CASES

@pytest.mark.parametrize("narrow_first", [True, False])
def test_the_worst_duty_and_gap_are_found_in_either_order(narrow_first):
    time = uneven_time(26e-9)
    enables = [(2e-9, 12e-9), (14e-9, 24e-9)]
    narrow = {(k, n): PERIOD / 4 - 30e-12 for k in range(4) for n in range(20)}
    wide = {(k, n): PERIOD / 4 - 10e-12 for k in range(4) for n in range(20)}
    first, second = (narrow, wide) if narrow_first else (wide, narrow)
    changes = {(0, *key): width for key, width in first.items()} | {(1, *key): width for key, width in second.items()}
    waves = running(time, enables, changes=changes)
    report = checked(time, waves, level_wave(time, enables))
    assert report.errors == []
    assert report.enables == 2
    assert report.duty_min == pytest.approx(0.25 - 45e-12 / PERIOD, abs=2e-4)
    assert report.gap_min == pytest.approx(25e-12, abs=0.5e-12)


# ENABLE SEQUENCE

def test_enable_errors_match_pulses_and_windows():
    time = uneven_time(400e-9, step=50e-12)
    en = level_wave(time, [(10e-9, 210e-9), (230e-9, 290e-9), (300e-9, 395e-9)])
    sw_en = level_wave(time, [(190e-9, 210e-9), (240e-9, 250e-9)])
    errors = phases.enable_errors(time, en, sw_en, VDD / 2, long_pulse=90e-9, short_pulse=70e-9)
    words = [text for _, text in errors]
    assert len(words) == 2
    assert "only 59.9 ns" in words[0] or "only 60.0 ns" in words[0]
    assert "sw_en never rose" in words[1]


def test_sw_en_without_en_is_an_error():
    time = uneven_time(100e-9, step=50e-12)
    errors = phases.enable_errors(time, level_wave(time, [(10e-9, 40e-9)]), level_wave(time, [(50e-9, 60e-9)]),
                                  VDD / 2, long_pulse=1e-6, short_pulse=1e-9)
    assert len(errors) == 1
    assert errors[0][0] == pytest.approx(50e-9, abs=0.1e-9)
    assert errors[0][1].endswith("with en low")


# BAD INPUT

def test_missing_or_garbled_input_fails():
    time = uneven_time(14e-9)
    waves = running(time, ENABLE)
    sw_en = level_wave(time, ENABLE)
    with pytest.raises(MeasureError):
        checked(time, waves[:3], sw_en)
    with pytest.raises(MeasureError):
        checked(time[:-1], waves, sw_en)
    with pytest.raises(MeasureError):
        checked(time[::-1], waves, sw_en)
    with pytest.raises(MeasureError):
        checked(np.array([]), [np.array([])] * 4, np.array([]))
    broken = waves[2].copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        checked(time, [waves[0], waves[1], broken, waves[3]], sw_en)
    with pytest.raises(MeasureError):
        checked(time, waves, np.zeros_like(time))
    with pytest.raises(MeasureError):
        phases.check(time, waves, sw_en, 2 * VDD, VDD / 2, PERIOD)
    with pytest.raises(MeasureError):
        phases.check(time, waves, sw_en, LEVEL, VDD / 2, 0)


def test_printed_figures_are_read_or_refused():
    log = "conduction_v        =  1.349324e+00 from=  1.000000e-09 to=  2.000000e-09\nidd = 3\nconduction_x = nan\n"
    assert phases.printed(log, "conduction_v") == pytest.approx(1.349324)
    assert phases.printed(log + "conduction_v = 1.349324\n", "conduction_v") == pytest.approx(1.349324)
    with pytest.raises(MeasureError):
        phases.printed(log, "conduction_w")
    with pytest.raises(MeasureError):
        phases.printed(log, "conduction_x")
    with pytest.raises(MeasureError):
        phases.printed(log + "conduction_v = 1.2\n", "conduction_v")
    with pytest.raises(MeasureError):
        phases.printed("conduction_v = failed\n", "conduction_v")
