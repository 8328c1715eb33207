"""Phase order, time above the switch conduction level and overlap of the four LO phases, enable by enable."""

import re
from dataclasses import dataclass, field

import numpy as np

from porphase.measure import MeasureError

PHASES = 4


# WAVEFORMS

def _checked(time, signals):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis must rise strictly and hold only numbers")
    found = []
    for signal in signals:
        signal = np.asarray(signal, float)
        if signal.shape != time.shape:
            raise MeasureError(f"a signal has {signal.size} samples against {time.size} times")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds nan or inf")
        found.append(signal)
    return time, found


def crossings(time, signal, level):
    """Times at which signal rises and falls through level, by linear interpolation."""
    time, (signal,) = _checked(time, [signal])
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def intervals(time, signal, level):
    """(start, stop) of each stretch above level; one that is open at an end of the run stops or starts there."""
    time, (signal,) = _checked(time, [signal])
    rises, falls = crossings(time, signal, level)
    starts = list(rises)
    stops = list(falls)
    if signal[0] > level:
        starts.insert(0, time[0])
    if signal[-1] > level:
        stops.append(time[-1])
    return list(zip(starts, stops))


# PRINTED FIGURES

def printed(text, name):
    """The number that a log prints as 'name = value ...', which must appear and agree wherever it does."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"the log prints no {name}")
    try:
        values = [float(word) for word in found]
    except ValueError:
        raise MeasureError(f"the log prints {name} as something other than a number") from None
    if not all(np.isfinite(values)):
        raise MeasureError(f"the log prints {name} as {', '.join(found)}")
    if max(values) - min(values) > 1e-9 * max(abs(value) for value in values):
        raise MeasureError(f"the log prints {name} as {', '.join(found)}")
    return values[0]


# ENABLES

def windows(time, signal, threshold):
    """(rise, fall) of each stretch of signal above threshold; fall is None while it is still high at the end."""
    time, (signal,) = _checked(time, [signal])
    found = intervals(time, signal, threshold)
    if found and signal[-1] > threshold:
        found[-1] = (found[-1][0], None)
    return found


def enable_errors(time, en, sw_en, threshold, long_pulse, short_pulse):
    """Faults of the sequence itself: an en pulse of at least long_pulse with no sw_en window inside it, a pulse
    shorter than short_pulse with one, or sw_en high outside every en pulse."""
    time, (en, sw_en) = _checked(time, [en, sw_en])
    pulses = windows(time, en, threshold)
    enables = windows(time, sw_en, threshold)
    end = time[-1]
    errors = []
    for start, stop in pulses:
        inside = [rise for rise, _ in enables if start <= rise <= (stop if stop is not None else end)]
        length = (stop if stop is not None else end) - start
        if length >= long_pulse and not inside:
            errors.append((start, f"en high for {length * 1e9:.1f} ns from {start * 1e9:.2f} ns and sw_en never rose"))
        if length < short_pulse and inside:
            errors.append((start, f"sw_en rose within an en pulse of only {length * 1e9:.1f} ns"))
    for rise, _ in enables:
        if not any(start <= rise <= (stop if stop is not None else end) for start, stop in pulses):
            errors.append((rise, f"sw_en rose at {rise * 1e9:.2f} ns with en low"))
    return errors


# PHASE CHECK

@dataclass
class Report:
    errors: list = field(default_factory=list)  # (time, words)
    enables: int = 0
    duty_min: float = None                       # fraction of the period above the level, whole pulses only
    gap_min: float = None                        # seconds from one phase leaving the level to the next entering it
    first_phases: list = field(default_factory=list)


def check(time, phases, sw_en, level, threshold, period, grace=1e-9, tolerance=None):
    """Check the four phases against the fixed order after every rise of sw_en.

    Counted as errors: a phase above level while sw_en has been below threshold for longer than grace (or since
    the run began); two phases above level at once; within an enable, a rise through level by any phase but the
    next in the order ph1, ph2, ph3, ph4, ph1, or one that does not come a quarter period (within tolerance, an
    eighth of it unless given) after the rise before it; no rise within grace of sw_en rising; and phases that
    stop before sw_en falls. sw_en is not timed to the LO, so the first pulse of an enable may start late: only
    its order is checked, and it is left out of the duty. The last pulse, which sw_en falling may cut, is left
    out of the duty and the gap.
    """
    if len(phases) != PHASES:
        raise MeasureError(f"the check takes {PHASES} phases, not {len(phases)}")
    if period <= 0 or grace <= 0 or not 0 < level or not 0 < threshold:
        raise MeasureError("the period, grace, level and threshold must be positive")
    time, signals = _checked(time, [*phases, sw_en])
    *phases, sw_en = signals
    tolerance = period / 8 if tolerance is None else tolerance
    if max(np.max(phase) for phase in phases) <= level:
        raise MeasureError(f"no phase ever rises above the conduction level of {level:.3f} V")
    report = Report()

    above = [intervals(time, phase, level) for phase in phases]
    enables = windows(time, sw_en, threshold)
    if not enables:
        raise MeasureError("sw_en never rises, so no enable can be checked")
    report.enables = len(enables)
    end = time[-1]

    # PHASES WHILE DISABLED
    disabled = []
    since = time[0]
    for rise, fall in enables:
        disabled.append((since, rise))
        since = None if fall is None else fall + grace
        if since is None:
            break
    if since is not None:
        disabled.append((since, end))
    for number, stretches in enumerate(above, 1):
        for start, stop in stretches:
            for off, on in disabled:
                if start < on and stop > off:
                    report.errors.append((max(start, off), f"ph{number} above the level at {max(start, off) * 1e9:.3f} ns with sw_en low"))
                    break

    # OVERLAP
    for first in range(PHASES):
        for second in range(first + 1, PHASES):
            for start, stop in above[first]:
                for other_start, other_stop in above[second]:
                    if start < other_stop and other_start < stop:
                        at = max(start, other_start)
                        report.errors.append((at, f"ph{first + 1} and ph{second + 1} both above the level at {at * 1e9:.3f} ns"))

    # ORDER, DUTY AND GAP
    duties, gaps = [], []
    for rise, fall in enables:
        stop = end if fall is None else fall
        pulses = sorted((start, number, finish) for number, stretches in enumerate(above)
                        for start, finish in stretches if rise <= start <= stop + grace)
        if not pulses:
            if stop - rise > grace:
                report.errors.append((rise, f"no phase rose after sw_en rose at {rise * 1e9:.3f} ns"))
            continue
        report.first_phases.append(pulses[0][1] + 1)
        if pulses[0][0] - rise > grace:
            report.errors.append((rise, f"the first phase rose {(pulses[0][0] - rise) * 1e9:.3f} ns after sw_en"))
        for count, ((start, number, finish), (next_start, next_number, _)) in enumerate(zip(pulses, pulses[1:])):
            spacing = next_start - start
            if next_number != (number + 1) % PHASES:
                report.errors.append((next_start, f"ph{next_number + 1} rose after ph{number + 1} at {next_start * 1e9:.3f} ns"))
            elif count and abs(spacing - period / 4) > tolerance:
                report.errors.append((next_start, f"ph{next_number + 1} rose {spacing * 1e12:.1f} ps after ph{number + 1} at {next_start * 1e9:.3f} ns"))
            elif count < len(pulses) - 2:
                gaps.append(next_start - finish)
        if fall is not None and fall - pulses[-1][0] > period / 4 + tolerance:
            report.errors.append((fall, f"the phases stopped {(fall - pulses[-1][0]) * 1e9:.3f} ns before sw_en fell"))
        for start, _, finish in pulses[1:-1]:
            if finish < stop:
                duties.append((finish - start) / period)
    if duties:
        report.duty_min = min(duties)
    if gaps:
        report.gap_min = min(gaps)
    report.errors.sort(key=lambda error: error[0])
    return report
