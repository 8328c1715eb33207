"""Two-tone intercept of the whole circuit: tone amplitudes fitted on a fine grid, IM3 slope and input intercept."""

import math

import numpy as np

from porphase.measure import MeasureError, available_power_dbm

# A 1010 MHz blocker mixed by the LO leaves 1910 MHz on every arm. The fit grid is fine enough that nothing below
# 50 GHz folds onto the IF, where a grid of 64 points an IF period (640 MHz) would fold 1910 MHz exactly onto 10 MHz.
GRID_STEP = 10e-12


def tone_amplitudes(time, signal, frequencies, start, stop, step=GRID_STEP):
    """Amplitude and phase (rad) of each frequency in [start, stop], by one least-squares fit with a DC term.

    The samples are interpolated linearly onto a uniform grid of the given step, so the fit integrates the
    piecewise-linear waveform that the simulator wrote. The window must hold a whole number of periods of every
    frequency, which makes the components orthogonal.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("a tone fit needs a time axis and a signal of equal length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time axis must rise")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds nan or inf")
    if stop <= start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    for frequency in frequencies:
        periods = (stop - start) * frequency
        if frequency <= 0 or round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
            raise MeasureError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    points = int(math.ceil((stop - start) / step))
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    values = np.interp(grid, time, signal)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return [(math.hypot(solution[1 + 2 * i], solution[2 + 2 * i]), math.atan2(-solution[2 + 2 * i], solution[1 + 2 * i]))
            for i in range(len(frequencies))]


def im3_slope(levels_dbm, im3_amplitudes):
    """dB of IM3 per dB of tone level between two levels, in whichever order they are given."""
    (low, high), (first, second) = levels_dbm, im3_amplitudes
    if low == high:
        raise MeasureError("the two tone levels must differ")
    if first <= 0 or second <= 0:
        raise MeasureError("an IM3 slope needs two positive amplitudes")
    return 20 * math.log10(second / first) / (high - low)


def input_intercept_dbm(tone_emf, im3_output, wanted_gain, r_source):
    """Input IP3 as available power of the source, from one level.

    tone_emf is each tone's EMF amplitude, im3_output the IM3 amplitude at the output, and wanted_gain the output
    over the source EMF for a wanted tone, so that im3_output / wanted_gain is the IM3 referred to the EMF. The
    intercept EMF is tone_emf * sqrt(tone_emf / referred).
    """
    if tone_emf <= 0 or im3_output <= 0 or wanted_gain <= 0:
        raise MeasureError("an intercept needs a positive tone, IM3 and wanted gain")
    referred = im3_output / wanted_gain
    return available_power_dbm(tone_emf * math.sqrt(tone_emf / referred), r_source)
