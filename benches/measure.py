"""Bench measurements"""

import dataclasses
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that can't be made from the data given."""


# Data files

def read_wrdata(path, names, scale, min_rows=2):
    """Named columns of an ngspice wrdata file (wr_vecnames, wr_singlescale); a name written twice is complex."""
    path = str(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line for line in handle.read().split("\n") if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header[0] != scale:
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not {scale!r}")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-numeric entry") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than the {min_rows} needed")
    table = np.array(rows, dtype=float)

    # Scale strictly increasing
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}: the {scale} column does not increase at line {bad}")

    # Pick the columns asked for
    columns = {scale: table[:, 0]}
    for name in names:
        places = [index for index, field in enumerate(header) if field == name and index > 0]
        if not places:
            raise MeasureError(f"{path}: no column {name!r} (columns: {' '.join(header)})")
        if len(places) == 1:
            columns[name] = table[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            columns[name] = table[:, places[0]] + 1j * table[:, places[1]]
        else:
            raise MeasureError(f"{path}: the column {name!r} appears {len(places)} times")
    return columns


# Sine fitting

@dataclasses.dataclass
class SineFit:
    """offset + sum of amplitude[n] cos(n w (t - start) + phase[n]), n = 1..harmonics (index 0 unused)."""

    frequency: float
    start: float
    stop: float
    offset: float
    amplitude: np.ndarray
    phase: np.ndarray
    residual_rms: float

    def phasor(self, n=1):
        """Complex amplitude of harmonic n at the window's start."""
        return self.amplitude[n] * np.exp(1j * self.phase[n])


def last_periods(time, frequency, count, end=None):
    """(start, stop) of the last count whole periods ending at end (default: the record's end)."""
    stop = time[-1] if end is None else end
    start = stop - count / frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasureError(f"fewer than {count} whole periods of {frequency:g} Hz before {stop:g} s")
    return max(start, time[0]), stop


def fit_sine(time, values, frequency, start, stop, harmonics=1):
    """Least-squares fit of a sine and its harmonics over whole periods, samples weighted by their time step."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = (stop - start) * frequency
    if periods < 0.5 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not a whole number of periods ({periods:.6f})")
    span = 1e-9 / frequency
    if start < time[0] - span or stop > time[-1] + span:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")

    # Samples in the window, each weighted by the time it stands for
    inside = (time >= start - span) & (time <= stop + span)
    t, y = time[inside], values[inside]
    needed = 4 * (2 * harmonics + 1)
    if len(t) < needed:
        raise MeasureError(f"{len(t)} samples in the window, fewer than the {needed} needed")
    gaps = np.diff(np.concatenate(([start], t, [stop])))
    longest = 1 / (4 * harmonics * frequency)
    if gaps.max() > longest:
        raise MeasureError(f"a time step of {gaps.max():g} s, longer than {longest:g} s, for {harmonics} harmonics")
    weight = np.empty(len(t))
    weight[1:-1] = (t[2:] - t[:-2]) / 2
    weight[0] = (t[1] - t[0]) / 2 + max(t[0] - start, 0.0)
    weight[-1] = (t[-1] - t[-2]) / 2 + max(stop - t[-1], 0.0)

    # Offset, then cosine and sine of each harmonic
    angle = 2 * np.pi * frequency * (t - start)
    basis = [np.ones_like(t)]
    for n in range(1, harmonics + 1):
        basis += [np.cos(n * angle), np.sin(n * angle)]
    basis = np.array(basis).T
    root = np.sqrt(weight / weight.sum())
    solution, *_ = np.linalg.lstsq(basis * root[:, None], y * root, rcond=None)
    residual = y - basis @ solution
    cosine, sine = solution[1::2], solution[2::2]

    # y = a cos + b sin = A cos(x + phase) with A = hypot(a, b), phase = atan2(-b, a)
    amplitude = np.concatenate(([0.0], np.hypot(cosine, sine)))
    phase = np.concatenate(([0.0], np.arctan2(-sine, cosine)))
    return SineFit(frequency, start, stop, float(solution[0]), amplitude, phase,
                   float(np.sqrt(np.sum(weight * residual**2) / weight.sum())))


# Gain

def gain(fit_in, fit_out):
    """Complex gain of the fundamental, output over input, from two fits over the same window."""
    if (fit_in.frequency, fit_in.start, fit_in.stop) != (fit_out.frequency, fit_out.start, fit_out.stop):
        raise MeasureError("the input and output fits cover different windows")
    if fit_in.amplitude[1] <= 0:
        raise MeasureError("the input has no fundamental")
    return complex(fit_out.phasor(1) / fit_in.phasor(1))


def gain_error_pct(measured, ideal):
    """Signed magnitude error in % of a complex gain against a real ideal gain; the opposite sign reads near -200%."""
    if ideal == 0 or not math.isfinite(ideal):
        raise MeasureError(f"ideal gain {ideal!r} is not usable")
    ratio = complex(measured) / ideal
    signed = abs(ratio) if ratio.real > 0 else -abs(ratio)
    return 100.0 * (signed - 1.0)


# Distortion

def harmonic_dbc(fit, n):
    """Harmonic n in dB relative to the fundamental."""
    if n < 2 or n >= len(fit.amplitude):
        raise MeasureError(f"harmonic {n} was not fitted")
    if fit.amplitude[1] <= 0:
        raise MeasureError("no fundamental")
    if fit.amplitude[n] <= 0:
        raise MeasureError(f"harmonic {n} is exactly zero, so its level in dBc is not a number")
    return 20 * math.log10(fit.amplitude[n] / fit.amplitude[1])


def thd_dbc(fit, first=2, last=5):
    """Total harmonic distortion of harmonics first..last in dB relative to the fundamental."""
    if last >= len(fit.amplitude):
        raise MeasureError(f"harmonic {last} was not fitted")
    if fit.amplitude[1] <= 0:
        raise MeasureError("no fundamental")
    power = float(np.sum(fit.amplitude[first:last + 1] ** 2))
    if power <= 0:
        raise MeasureError("the harmonics are exactly zero, so the distortion in dBc is not a number")
    return 10 * math.log10(power / fit.amplitude[1] ** 2)


# Supply sweeps

def values_at(scale, values, points, tolerance):
    """Values of a sweep at each of the points given, each matched by one scale entry within the tolerance."""
    scale, values = np.asarray(scale, dtype=float), np.asarray(values, dtype=float)
    found = []
    for point in points:
        near = np.nonzero(np.abs(scale - point) <= tolerance)[0]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} sweep points within {tolerance:g} of {point:g}, not one")
        found.append(float(values[near[0]]))
    return found


def spread_pct(values, reference):
    """The largest |value / reference - 1| in %."""
    if not reference > 0 or not math.isfinite(reference):
        raise MeasureError(f"reference {reference!r} is not a positive number")
    if not values:
        raise MeasureError("no values to spread")
    return 100.0 * max(abs(value / reference - 1.0) for value in values)


# Settling

@dataclasses.dataclass
class Step:
    """An input step: when its edge starts, when it crosses the midpoint, and +1 rising or -1 falling."""

    start: float
    time: float
    direction: int


@dataclasses.dataclass
class Settling:
    """One step of the output: its levels before and after, and the time it takes to stay within the band."""

    step: Step
    initial: float
    final: float
    size: float
    time: float


def _crossing(t0, t1, y0, y1, level):
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def _band_entry(t, y, final, band):
    """Where a record last enters the band of +/- band round final: None if it never leaves the band, inf if
    it is outside at its last sample."""
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if not len(outside):
        return None
    last = outside[-1]
    if last == len(t) - 1:
        return math.inf
    edge = final + band * np.sign(y[last] - final)
    return _crossing(t[last], t[last + 1], y[last], y[last + 1], edge)


def find_steps(time, values, edge=0.01):
    """Steps of a two-level input, from its midpoint crossings with hysteresis at 25% and 75% of its swing."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    low, high = values.min(), values.max()
    swing = high - low
    if not swing > 1e-9 * max(abs(low), abs(high)):
        raise MeasureError("the input does not step")
    middle = (low + high) / 2
    state = 1 if values[0] > middle else -1
    steps = []
    for index in range(1, len(values)):
        if state < 0 and values[index] >= low + 0.75 * swing or state > 0 and values[index] <= low + 0.25 * swing:
            state = -state
            before = index
            while before > 1 and (values[before - 1] - middle) * state > 0:
                before -= 1
            crossing = _crossing(time[before - 1], time[before], values[before - 1], values[before], middle)

            # The edge starts where the input last sat within edge x swing of its earlier level
            level = low if state > 0 else high
            start = before - 1
            while start > 0 and abs(values[start] - level) > edge * swing:
                start -= 1
            if abs(values[start] - level) > edge * swing:
                raise MeasureError(f"the input step at {crossing:g} s does not start from its earlier level")
            steps.append(Step(float(time[start]), float(crossing), state))
    if not steps:
        raise MeasureError("the input does not step")
    return steps


def _mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    t, y = time[inside], values[inside]
    if len(t) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def settling(time, values, steps, tolerance=1e-3, final_part=0.1):
    """Per step: final value (mean of the interval's last part) and time from the step's start to stay in the band."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    starts = [step.start for step in steps]
    if any(b <= a for a, b in zip(starts, starts[1:])) or starts[0] <= time[0] or starts[-1] >= time[-1]:
        raise MeasureError("the steps are not in order inside the record")
    bounds = [float(time[0]), *starts, float(time[-1])]

    # Level at the end of each interval
    levels = []
    for begin, end in zip(bounds, bounds[1:]):
        levels.append(_mean(time, values, end - final_part * (end - begin), end))

    results = []
    for index, step in enumerate(steps):
        begin, end = bounds[index + 1], bounds[index + 2]
        initial, final = levels[index], levels[index + 1]
        size = final - initial
        band = tolerance * abs(size)
        if abs(size) <= 1e-6 * max(abs(initial), abs(final), 1e-3):
            raise MeasureError(f"the output does not step at {step.start:g} s")
        inside = (time > begin) & (time < end)
        t, y = time[inside], values[inside]
        entry = _band_entry(t, y, final, band)
        if entry is None:
            raise MeasureError(f"the output never leaves the band after the step at {step.start:g} s")
        if entry == math.inf:
            raise MeasureError(f"the output never stays within the band after the step at {step.start:g} s")
        if entry > end - final_part * (end - begin):
            raise MeasureError(f"the output is still outside the band in the final-value window after the step at "
                               f"{step.start:g} s")
        results.append(Settling(step, initial, final, size, entry - step.start))
    return results


def mean_between(time, values, start, stop):
    """Time average of a record between two times."""
    return _mean(np.asarray(time, dtype=float), np.asarray(values, dtype=float), start, stop)


def chopped_mean(time, values, state, settled_part=0.25):
    """Mean of a record over the states on either side of a toggling state's last edge. Each state is taken
    over the last settled_part of the last period between edges, up to the edge that ends it; returns the mean
    of the pair and the two states' own means, in time order."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    steps = find_steps(time, state)
    if len(steps) < 2:
        raise MeasureError(f"the state toggles {len(steps)} times, fewer than the 2 that bound a whole period")
    before, last = steps[-2].start, steps[-1].start
    window = settled_part * (last - before)
    if before - window < time[0]:
        raise MeasureError(f"the record starts {before - time[0]:g} s before the state's edge, within its "
                           f"{window:g} s window")
    first = _mean(time, values, before - window, before)
    second = _mean(time, values, last - window, last)
    return (first + second) / 2, first, second


def time_into_band(time, values, start, band, final_part=0.1):
    """Time from start until the record stays within +/- band of its final value, the mean of its last part."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] < start < time[-1]:
        raise MeasureError(f"the start {start:g} s is not inside the record")
    if not band > 0:
        raise MeasureError("the band must be positive")
    final = _mean(time, values, time[-1] - final_part * (time[-1] - start), time[-1])
    after = time >= start
    t, y = time[after], values[after]
    entry = _band_entry(t, y, final, band)
    if entry is None:
        return 0.0
    if entry == math.inf:
        raise MeasureError(f"the record never stays within {band:g} of its final value")
    if entry > time[-1] - final_part * (time[-1] - start):
        raise MeasureError("the record is still outside the band in its final-value window")
    return entry - start


def worst_settling(results):
    """The slowest of several settlings."""
    if not results:
        raise MeasureError("no settling measured")
    return max(results, key=lambda result: result.time)


# Small steps

@dataclasses.dataclass
class SmallStep:
    """One small step of a closed loop against the size it should have: the time to stay within the band (None
    when the output is still outside it in the final-value window), the overshoot and the ringing left at the end
    of the hold, both in % of the size."""

    step: Step
    size: float
    initial: float
    final: float
    time: float | None
    overshoot_pct: float
    ringing_pct: float


def small_steps(time, values, steps, sizes, tolerance=0.01, final_part=0.1, tail_part=0.2):
    """Settling, overshoot and ringing of each step against its expected signed size. The final value is the mean
    of the interval's last final_part, the ringing the largest distance from it over the last tail_part."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(sizes) != len(steps):
        raise MeasureError(f"{len(steps)} steps and {len(sizes)} expected sizes")
    starts = [step.start for step in steps]
    if any(b <= a for a, b in zip(starts, starts[1:])) or starts[0] <= time[0] or starts[-1] >= time[-1]:
        raise MeasureError("the steps are not in order inside the record")
    bounds = [float(time[0]), *starts, float(time[-1])]
    levels = [_mean(time, values, end - final_part * (end - begin), end) for begin, end in zip(bounds, bounds[1:])]

    results = []
    for index, (step, size) in enumerate(zip(steps, sizes)):
        if not size:
            raise MeasureError(f"the expected size of the step at {step.start:g} s is zero")
        begin, end = bounds[index + 1], bounds[index + 2]
        initial, final = levels[index], levels[index + 1]
        inside = (time > begin) & (time < end)
        t, y = time[inside], values[inside]
        distance = np.abs(y - final)

        # Ringing over the hold's tail, overshoot beyond the final value
        tail = t >= end - tail_part * (end - begin)
        if tail.sum() < 2:
            raise MeasureError(f"fewer than two samples in the tail of the step at {step.start:g} s")
        ringing = 100 * distance[tail].max() / abs(size)
        overshoot = 100 * max(0.0, float(np.max((y - final) * np.sign(size)))) / abs(size)

        # A settled output must have made the step expected of it
        band = tolerance * abs(size)
        if ringing <= 100 * tolerance and not 0.9 <= (final - initial) / size <= 1.1:
            raise MeasureError(f"the output steps {1e3 * (final - initial):.4g} mV at {step.start:g} s where "
                               f"{1e3 * size:.4g} mV is expected")

        # Last entry into the band
        entry = _band_entry(t, y, final, band)
        if entry is None:
            raise MeasureError(f"the output never leaves the band after the step at {step.start:g} s")
        settled = None
        if entry <= end - final_part * (end - begin):
            settled = entry - step.start
        results.append(SmallStep(step, size, initial, final, settled, overshoot, ringing))
    return results


# Linear range

def linear_range(source, output, slope, tolerance, centre):
    """(low, high) output levels of the stretch of a DC transfer around centre whose incremental gain stays within
    tolerance of slope; each end is interpolated between the last step inside and the first outside."""
    source, output = np.asarray(source, dtype=float), np.asarray(output, dtype=float)
    if len(source) < 3 or len(output) != len(source):
        raise MeasureError("the transfer needs at least three points of input and output")
    if np.any(np.diff(source) <= 0):
        raise MeasureError("the input of the transfer does not increase")
    if slope == 0 or not math.isfinite(slope):
        raise MeasureError(f"ideal slope {slope!r} is not usable")

    # Incremental gain error of each step, at the step's middle output level
    error = np.abs(np.diff(output) / np.diff(source) / slope - 1)
    level = (output[1:] + output[:-1]) / 2
    middle = int(np.argmin(np.abs(level - centre)))
    if error[middle] > tolerance:
        raise MeasureError(f"the slope at {level[middle]:.4f} V is {100 * error[middle]:.3g}% off the ideal "
                           f"{slope:.6g}, more than {100 * tolerance:g}%")

    # Walk out both ways to the first step outside the tolerance
    ends = []
    for way in (-1, 1):
        inside = middle
        while 0 <= inside + way < len(error) and error[inside + way] <= tolerance:
            inside += way
        outside = inside + way
        if not 0 <= outside < len(error):
            raise MeasureError(f"the slope stays within {100 * tolerance:g}% up to {level[inside]:.4f} V, the end "
                               "of the sweep, so the end of the linear range is not in it")
        fraction = (tolerance - error[inside]) / (error[outside] - error[inside])
        ends.append(float(level[inside] + fraction * (level[outside] - level[inside])))
    return min(ends), max(ends)


# Loop margins

@dataclasses.dataclass
class Margins:
    """Unity-gain frequency (Hz), phase margin (deg), gain margin (dB), -180 deg frequency (Hz), |T| (dB) and phase
    (deg) at the lowest frequency."""

    unity_frequency: float
    phase_margin: float
    gain_margin: float
    phase_crossing_frequency: float
    low_frequency_db: float
    low_frequency_phase: float


def _log_interpolate(frequency, values, index, fraction):
    lower, upper = math.log10(frequency[index]), math.log10(frequency[index + 1])
    return values[index] + (values[index + 1] - values[index]) * fraction, 10 ** (lower + (upper - lower) * fraction)


def loop_margins(frequency, loop_gain, low_phase_deg=45.0):
    """Margins of a loop gain T(f) with closed loop 1/(1 + T); T at the lowest frequency must be positive real."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 3 or frequency[0] <= 0:
        raise MeasureError("the loop gain needs at least three positive frequencies")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > low_phase_deg:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz has phase {phase[0]:.2f} deg: it must be positive "
                           f"real within {low_phase_deg:g} deg (negative feedback, below the loop's first pole)")

    # Unity-gain crossings: the last sets the unity-gain frequency, the least margin counts
    crossings = []
    for index in np.nonzero(np.diff(np.sign(magnitude)) != 0)[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at, where = _log_interpolate(frequency, phase, index, fraction)
        crossings.append((where, 180.0 + at))
    if magnitude[0] <= 0:
        raise MeasureError(f"|T| is below 1 already at {frequency[0]:g} Hz")
    if not crossings:
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:g} Hz")
    unity = crossings[-1][0]
    margin = min(crossing[1] for crossing in crossings)

    # First crossing of -180 degrees
    below = np.nonzero(phase <= -180.0)[0]
    if not len(below):
        raise MeasureError(f"the phase never reaches -180 deg up to {frequency[-1]:g} Hz "
                           f"(least {phase.min():.2f} deg), so there is no gain margin to read")
    index = int(below[0]) - 1
    fraction = (phase[index] + 180.0) / (phase[index] - phase[index + 1])
    at, where = _log_interpolate(frequency, magnitude, index, fraction)
    return Margins(float(unity), float(margin), float(-at), float(where), float(magnitude[0]), float(phase[0]))


# Inner loop margins

@dataclasses.dataclass
class InnerMargins:
    """-180 deg crossings of a local loop's return ratio: the least |T| in dB among those above unity (the gain
    that may be lost) and the least 1/|T| in dB among those below (the gain that may be added), each with its
    frequency (Hz); None where there is no such crossing."""

    lower_db: float | None
    lower_frequency: float | None
    upper_db: float | None
    upper_frequency: float | None


def points_per_decade(frequency):
    """Density of a logarithmic sweep, from its widest step."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or frequency[0] <= 0:
        raise MeasureError("a sweep needs at least two positive frequencies")
    return float(1 / np.max(np.diff(np.log10(frequency))))


def inner_margins(frequency, loop_gain, rise_db=10.0):
    """Gain margins both ways of a return ratio through a capacitor, which must rise by rise_db over the sweep's
    first decade, because such a loop vanishes at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 3 or frequency[0] <= 0 or frequency[-1] < 10 * frequency[0]:
        raise MeasureError("the return ratio needs a sweep of positive frequencies over at least a decade")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    decade = int(np.searchsorted(frequency, 10 * frequency[0]))
    if magnitude[decade] - magnitude[0] < rise_db:
        raise MeasureError(f"|T| changes by {magnitude[decade] - magnitude[0]:.2f} dB over the first decade from "
                           f"{frequency[0]:g} Hz, not a rise of at least {rise_db:g} dB: a return ratio through a "
                           "capacitor vanishes at low frequency, so the probe is turned round or misplaced")

    # Every crossing of -180 deg modulo 360
    turns = np.floor((phase + 180.0) / 360.0)
    lower, upper = [], []
    for index in np.nonzero(np.diff(turns) != 0)[0]:
        level = 360.0 * max(turns[index], turns[index + 1]) - 180.0
        fraction = (level - phase[index]) / (phase[index + 1] - phase[index])
        at, where = _log_interpolate(frequency, magnitude, index, fraction)
        (lower if at > 0 else upper).append((float(at), float(where)))
    if not lower and not upper:
        raise MeasureError(f"the phase never reaches -180 deg from {frequency[0]:g} to {frequency[-1]:g} Hz")
    least_lower = min(lower) if lower else (None, None)
    least_upper = max(upper) if upper else (None, None)
    return InnerMargins(least_lower[0], least_lower[1],
                        None if least_upper[0] is None else -least_upper[0], least_upper[1])


# Stage gains

def stage_gain_db(output, drive, inverting, name, phase_tolerance_deg=10.0):
    """|output / input| in dB of one stage, whose ratio must be real within the tolerance and of the sign given."""
    output, drive = complex(output), complex(drive)
    if drive == 0 or not all(map(math.isfinite, (output.real, output.imag, drive.real, drive.imag))):
        raise MeasureError(f"{name}: the input {drive} or output {output} is not usable")
    ratio = output / drive
    if ratio == 0:
        raise MeasureError(f"{name}: the output is zero")
    phase = math.degrees(math.atan2(ratio.imag, ratio.real))
    expected = 180.0 if inverting else 0.0
    off = abs((phase - expected + 180.0) % 360.0 - 180.0)
    if off > phase_tolerance_deg:
        raise MeasureError(f"{name}: the ratio has phase {phase:.2f} deg, not within {phase_tolerance_deg:g} deg of "
                           f"{expected:g} ({'inverting' if inverting else 'non-inverting'})")
    return 20 * math.log10(abs(ratio))


# Post scripts

def data_path(name):
    """A file in the run folder that SIGNOFF_DIR names."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return os.path.join(folder, name)


def run(measure):
    """Run a post script's measure(), print its figures as 'name = number', or print why it failed and exit 1."""
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number ({value})")
    except MeasureError as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
