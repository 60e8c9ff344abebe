"""Model parameter fits"""

import dataclasses
import math

import numpy as np
from scipy import optimize

from measure import MeasureError, find_steps


# Open-loop gain

@dataclasses.dataclass
class OpenLoop:
    """a0 / ((1 + s/w1) (1 + s/(qn wn) + s^2/wn^2) (1 + s/w3)), frequencies in Hz."""

    a0: float
    f1: float
    fn: float
    qn: float
    f3: float

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        w1, wn, w3 = (2 * np.pi * f for f in (self.f1, self.fn, self.f3))
        return self.a0 / ((1 + s / w1) * (1 + s / (self.qn * wn) + (s / wn) ** 2) * (1 + s / w3))

    def unity_frequency(self):
        """Frequency where |A| falls through 1."""
        return crossing_frequency(self, 1.0)


def crossing_frequency(model, level):
    """Lowest frequency where the model's |A| falls through level, between 1 mHz and 100 GHz."""
    frequency = np.logspace(-3, 11, 2801)
    magnitude = np.abs(model.response(frequency))
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        raise MeasureError(f"|A| does not fall through {level:g}")
    index = below[0]
    lower, upper = np.log(magnitude[index - 1] / level), np.log(magnitude[index] / level)
    fraction = lower / (lower - upper)
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction)


def _checked(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 10:
        raise MeasureError("the gain needs at least ten frequencies, each with one complex value")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise MeasureError("the gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be positive and increasing")
    return frequency, gain


def one_pole(frequency, gain, below=1e-3):
    """DC gain and dominant pole (Hz) from 1/A = (1 + jf/f1)/a0, over the points below `below` times the
    unity-gain frequency, where the poles above add no phase."""
    frequency, gain = _checked(frequency, gain)
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError(f"the gain at {frequency[0]:g} Hz is {gain[0]:.4g}: it must be positive real, "
                           "below the dominant pole")
    unity = np.nonzero(np.abs(gain) < 1)[0]
    if not len(unity):
        raise MeasureError("|A| never falls below 1, so the unity-gain frequency is not in the data")
    limit = below * frequency[unity[0]]
    used = frequency <= limit
    if used.sum() < 5:
        raise MeasureError(f"{used.sum()} points below {limit:g} Hz, fewer than the 5 needed for the dominant pole")

    # 1/A is linear in f: imaginary part f/(f1 a0), real part 1/a0 less terms in f^2/(f1 fn) from the poles
    # above, so the real part is read only well below the geometric mean of the dominant pole and unity gain.
    inverse = 1 / gain[used]
    slope = float(np.sum(frequency[used] * inverse.imag) / np.sum(frequency[used] ** 2))
    guess = 1 / (slope * abs(gain[0]))
    flat = frequency <= np.sqrt(1e-6 * guess * frequency[unity[0]])
    if flat.sum() < 3:
        raise MeasureError(f"{flat.sum()} points below the dominant pole, fewer than the 3 needed for the DC gain")
    real_part = float(np.mean((1 / gain[flat]).real))
    if real_part <= 0 or slope <= 0:
        raise MeasureError("the low-frequency gain does not fit one left-half-plane pole")
    a0 = 1 / real_part
    return a0, float(1 / (slope * a0))


def open_loop(frequency, gain, top=0.3, bottom=300.0):
    """Fit of OpenLoop: a0 and f1 from one_pole, then the poles above over the band where |A| runs from
    `bottom` down to `top`, in complex log error (magnitude and phase alike)."""
    frequency, gain = _checked(frequency, gain)
    a0, f1 = one_pole(frequency, gain)
    magnitude = np.abs(gain)
    band = (magnitude <= bottom) & (magnitude >= top) & (frequency > 10 * f1)
    if band.sum() < 8:
        raise MeasureError(f"{band.sum()} points where |A| runs from {bottom:g} to {top:g}, fewer than the 8 needed")
    f, target = frequency[band], gain[band]
    unity = f[np.argmin(np.abs(np.log(np.abs(target))))]

    # Parameters in logs, so that each stays positive
    def residual(logs):
        ratio = OpenLoop(a0, f1, *np.exp(logs)).response(f) / target
        return np.concatenate((np.log(np.abs(ratio)), np.angle(ratio)))

    best = None
    for start_fn, start_q, start_f3 in ((2, 0.7, 10), (4, 0.5, 5), (1.5, 1.0, 30)):
        start = np.log([start_fn * unity, start_q, start_f3 * unity])
        result = optimize.least_squares(residual, start, method="lm", max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise MeasureError(f"the pole fit did not converge: {best.message}")
    fitted = OpenLoop(a0, f1, *(float(value) for value in np.exp(best.x)))
    rms = float(np.sqrt(np.mean(residual(best.x) ** 2)))
    return fitted, rms


# Output stage polynomial

def output_polynomial(driver, output, middle, span=0.55):
    """Slope, k2 (1/V) and k3 (1/V^2) of output - middle = u + k2 u^2 + k3 u^3, where u = slope x is the output
    stage's linear part and x the driver's deviation, from a DC transfer output(driver) over middle -/+ span."""
    driver, output = np.asarray(driver, dtype=float), np.asarray(output, dtype=float)
    if driver.shape != output.shape or len(driver) < 10:
        raise MeasureError("the transfer needs at least ten points of driver and output")
    if not (np.all(np.isfinite(driver)) and np.all(np.isfinite(output))):
        raise MeasureError("the transfer holds a value that is not finite")
    if output.min() > middle - span or output.max() < middle + span:
        raise MeasureError(f"the output spans {output.min():.4f} to {output.max():.4f} V, not {middle:g} -/+ {span:g} V")
    slope = np.diff(output) / np.diff(driver)
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise MeasureError("the output is not monotonic in its driver")

    # Cubic about the driver level that gives the middle output
    order = np.argsort(output)
    centre = float(np.interp(middle, output[order], driver[order]))
    used = np.abs(output - middle) <= span
    c3, c2, c1, c0 = np.polyfit(driver[used] - centre, output[used] - middle, 3)
    return float(c1), float(c2 / c1 ** 2), float(c3 / c1 ** 3)


# Slew

def slew_rates(time, source, output, low=0.2, high=0.8):
    """Output slew in V/s between `low` and `high` of each output step, rising and falling, from a record whose
    source steps up and down once each."""
    time, source, output = (np.asarray(values, dtype=float) for values in (time, source, output))
    steps = find_steps(time, source)
    if len(steps) != 2 or steps[0].direction == steps[1].direction:
        raise MeasureError(f"the source makes {len(steps)} steps, not one up and one down")
    bounds = [time[0], steps[0].start, steps[1].start, time[-1]]
    levels = []
    for begin, end in zip(bounds, bounds[1:]):
        inside = (time >= end - 0.1 * (end - begin)) & (time <= end)
        levels.append(float(np.mean(output[inside])))

    rates = {}
    for index in range(2):
        begin, end = bounds[index + 1], bounds[index + 2]
        initial, final = levels[index], levels[index + 1]
        inside = (time >= begin) & (time <= end)
        t, y = time[inside], output[inside]
        progress = (y - initial) / (final - initial)
        times = []
        for level in (low, high):
            above = np.nonzero(progress >= level)[0]
            if not len(above) or above[0] == 0:
                raise MeasureError(f"the output step after {begin:g} s never reaches {level:.0%} of its size")
            i = above[0]
            times.append(t[i - 1] + (level - progress[i - 1]) * (t[i] - t[i - 1]) / (progress[i] - progress[i - 1]))
        rate = (high - low) * abs(final - initial) / (times[1] - times[0])
        rates["rise" if final > initial else "fall"] = rate
    if set(rates) != {"rise", "fall"}:
        raise MeasureError("the output does not step both ways")
    return rates["rise"], rates["fall"]


def settle_error_pct(model_times, transistor_times):
    """Largest error in % of the model's settling times against the transistors', edge by edge."""
    if set(model_times) != set(transistor_times) or not model_times:
        raise MeasureError("the model and the transistors settle on different edges")
    errors = []
    for edge, reference in transistor_times.items():
        if not reference > 0 or not math.isfinite(model_times[edge]):
            raise MeasureError(f"the {edge} settling time {reference!r} is not usable")
        errors.append(100 * abs(model_times[edge] - reference) / reference)
    return max(errors)


def record_distance(reference, other):
    """RMS distance in V between two records' outputs, the second interpolated onto the first's times."""
    time, _, output = reference
    other_time, _, other_output = other
    if other_time[0] > time[0] or other_time[-1] < time[-1]:
        raise MeasureError("the records cover different times")
    difference = output - np.interp(time, other_time, other_output)
    weight = np.gradient(time)
    return float(np.sqrt(np.sum(weight * difference ** 2) / np.sum(weight)))
