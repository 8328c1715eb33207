"""Measurements on simulated waveforms: sine fits at the IF, image rejection, wake-up, compression and noise."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or a table that can't give the figure asked for."""


# WAVEFORM FILES

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    lower = [name.lower() for name in header]
    found = {}
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path} has no column {name}; it has {', '.join(header)}")
        found[name] = data[:, lower.index(name.lower())]
    return found


# SINE FIT

def sine_fit(time, signal, frequency, start, stop):
    """Amplitude and phase (rad) of the component at exactly frequency, by least squares over whole periods.

    The window [start, stop] must hold a whole number of periods; the samples are interpolated onto a uniform grid
    of 64 points a period, because ngspice's time step is not uniform.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if frequency <= 0 or stop <= start:
        raise MeasureError("a sine fit needs a positive frequency and a window that ends after it starts")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"the fit window holds {periods:.4f} periods, not a whole number")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the time axis must rise")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the fit window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    points = int(round(periods)) * 64
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    values = np.interp(grid, time, signal)
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def window_gain_db(time, output, pin, f_if, f_rf, start, stop):
    """Conversion gain over one window: the IF fitted at f_if against the RF pin fitted at f_rf."""
    amplitude, _ = sine_fit(time, output, f_if, start, stop)
    reference, _ = sine_fit(time, pin, f_rf, start, stop)
    return gain_db(amplitude, reference)


def last_periods(stop, frequency, periods):
    """The window of the last whole periods that end at stop."""
    return stop - periods / frequency, stop


# FIGURES

def gain_db(output_amplitude, input_amplitude):
    if output_amplitude <= 0 or input_amplitude <= 0:
        raise MeasureError("a gain needs two positive amplitudes")
    return 20 * math.log10(output_amplitude / input_amplitude)


def image_rejection_db(wanted_gain_db, image_gain_db):
    """Wanted-sideband conversion gain over image conversion gain, each from its own run."""
    return wanted_gain_db - image_gain_db


def wake_time(time, signal, frequency, final_amplitude, start, limit_db=1.0, step=None):
    """First time after which every one-period fit centred there lies within limit_db of final_amplitude.

    Each amplitude is fitted over the IF period centred on its time stamp, so a step in the envelope reads
    within 1 dB some 40 ns after it at 10 MHz. Returns the time since start. A signal that never stays within
    the limit raises.
    """
    period = 1 / frequency
    step = step or period / 20
    centres = np.arange(start + period / 2, time[-1] - period / 2 + step / 2, step)
    centres = centres[centres + period / 2 <= time[-1]]
    if centres.size < 2:
        raise MeasureError("the run is too short to follow the IF envelope")
    if final_amplitude <= 0:
        raise MeasureError("the final amplitude must be positive")
    inside = []
    for centre in centres:
        amplitude, _ = sine_fit(time, signal, frequency, centre - period / 2, centre + period / 2)
        inside.append(amplitude > 0 and abs(20 * math.log10(amplitude / final_amplitude)) <= limit_db)
    if not inside[-1]:
        raise MeasureError("the IF amplitude is not within the limit at the end of the run")
    last_bad = max((index for index, good in enumerate(inside) if not good), default=-1)
    return centres[last_bad + 1] - start


def crossing_time(time, signal, level, rising=True, after=0.0):
    """First time after 'after' that the signal crosses level in the given direction, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if (rising and above[index] and not above[index - 1]) or (not rising and above[index - 1] and not above[index]):
            share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")


def compression_point(levels_dbm, gains_db, reference_gain_db):
    """Input level at which the gain has fallen 1 dB below the small-signal reference, interpolated between steps.

    Returns (level, reached). Where no step compresses by 1 dB, the highest level swept is returned with
    reached False: the point lies above it.
    """
    levels, gains = np.asarray(levels_dbm, float), np.asarray(gains_db, float)
    if levels.size == 0 or levels.size != gains.size:
        raise MeasureError("compression needs one gain for each level")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the levels must rise")
    drop = reference_gain_db - gains
    for index, value in enumerate(drop):
        if value >= 1.0:
            if index == 0:
                return float(levels[0]), True
            share = (1.0 - drop[index - 1]) / (value - drop[index - 1])
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1])), True
    return float(levels[-1]), False


def compression_sweep(time, output, pin, f_if, f_rf, ready, reference_end, step, count):
    """Small-signal gain and the gain of each of count steps of a rising sweep, each over its last IF period.

    The reference ends at reference_end and each step lasts step seconds after it. The reference must start after
    ready has risen, because the IF is still settling during wake-up and would read a reference gain that is low.
    """
    start = reference_end - 1 / f_if
    if ready >= start:
        raise MeasureError(f"the reference starts at {start * 1e9:.1f} ns, before ready rose at {ready * 1e9:.1f} ns")
    if count < 1 or step <= 0:
        raise MeasureError("the sweep needs at least one step of positive length")
    reference = window_gain_db(time, output, pin, f_if, f_rf, start, reference_end)
    ends = [reference_end + step * (index + 1) for index in range(count)]
    return reference, [window_gain_db(time, output, pin, f_if, f_rf, end - 1 / f_if, end) for end in ends]


def available_power_dbm(emf_amplitude, resistance):
    """Available power of a source of peak EMF emf_amplitude behind resistance."""
    if emf_amplitude <= 0 or resistance <= 0:
        raise MeasureError("a source needs a positive EMF and resistance")
    return 10 * math.log10(emf_amplitude ** 2 / (8 * resistance) / 1e-3)


def emf_for_dbm(power_dbm, resistance):
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


# NOISE

def noise_factor(rf_factors, sideband_gains, baseband_squared_volts, bandwidth, source_density):
    """Double- and single-sideband noise factors of a mixer from its RF and baseband noise.

    rf_factors are the RF part's own factors at the upper and lower sideband, sideband_gains the power gains
    |IF / source EMF|**2 of the upper and lower sideband at the same trim code. The source's noise reaches the
    IF through each sideband at that sideband's gain, so F_dsb = N_out / (S B (G_usb + G_lsb)) and
    F_ssb = N_out / (S B G_usb), with S the source's EMF density. Returns (F_dsb, F_ssb).
    """
    (rf_upper, rf_lower), (gain_upper, gain_lower) = rf_factors, sideband_gains
    if min(rf_upper, rf_lower) < 1 or baseband_squared_volts < 0 or bandwidth <= 0 or source_density <= 0:
        raise MeasureError("noise terms must be positive and the RF part's factors at least 1")
    if gain_upper <= 0 or gain_lower < 0:
        raise MeasureError("the wanted sideband needs a positive gain and the image one that is not negative")
    output = source_density * bandwidth * (gain_upper * rf_upper + gain_lower * rf_lower) + baseband_squared_volts
    return (output / (source_density * bandwidth * (gain_upper + gain_lower)),
            output / (source_density * bandwidth * gain_upper))


# TRIM

def best_code(rejections):
    """The trim code of highest image rejection; the lower code wins a tie."""
    if not rejections:
        raise MeasureError("the trim search gave no codes")
    return max(sorted(rejections), key=lambda code: rejections[code])


def spread(values):
    """(largest - smallest) / mean of positive values."""
    values = list(values)
    if not values or min(values) <= 0:
        raise MeasureError("a spread needs positive values")
    return (max(values) - min(values)) / (sum(values) / len(values))


# TWO-TONE RUN

WANTED_START = 600e-9
SETTLE = 200e-9
FIT_PERIODS = 2
PIN_TONE_RATIO = 3


def two_tone_gains(path, f_lo, f_if, emf=None, wanted_start=WANTED_START):
    """Wanted and image conversion gains (dB) of a run whose tone moves from the image to the wanted sideband.

    The image is fitted over the last FIT_PERIODS IF periods before wanted_start and the wanted tone over the last
    ones of the run, so a circuit that stops converting reads a low wanted gain, never a high rejection. Each gain
    is the IF over the RF pin, or over the source EMF amplitude where emf is given. The pin must hold the tone
    expected in each window, which a record in the other order does not.
    """
    wave = read_table(path, ["time", "v(if_p)", "v(if_n)", "v(rf_in)"])
    time, output, pin = wave["time"], wave["v(if_p)"] - wave["v(if_n)"], wave["v(rf_in)"]
    if time[-1] < wanted_start + SETTLE + FIT_PERIODS / f_if - 1e-12:
        raise MeasureError("the run ends before the wanted tone has settled and been fitted")
    if wanted_start - FIT_PERIODS / f_if < time[0]:
        raise MeasureError("the image tone's fit window starts before the run")
    upper, lower = f_lo / 2 + f_if, f_lo / 2 - f_if
    gains = {}
    for name, end, f_rf, f_other in (("image", wanted_start, lower, upper), ("wanted", time[-1], upper, lower)):
        start = end - FIT_PERIODS / f_if
        tone, _ = sine_fit(time, pin, f_rf, start, end)
        other, _ = sine_fit(time, pin, f_other, start, end)
        if tone < PIN_TONE_RATIO * other:
            raise MeasureError(f"the RF pin does not hold the {name} tone from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
        amplitude, _ = sine_fit(time, output, f_if, start, end)
        gains[name] = gain_db(amplitude, tone if emf is None else emf)
    return gains["wanted"], gains["image"]
