"""Figures of the channel benches, computed from simulated waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def _check(*arrays):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise MeasureError("vectors of unequal length")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError("non-finite sample")


# Bilinear surface

def bilinear_fit(x, y, z):
    """Least-squares z = a0 + a1 x + a2 y + k x y; returns (a0, a1, a2, k) and the residual."""
    x, y, z = (np.asarray(v, dtype=float) for v in (x, y, z))
    _check(x, y, z)
    if len(np.unique(x)) < 2 or len(np.unique(y)) < 2:
        raise MeasureError("the surface needs at least two values on each port")
    basis = np.column_stack([np.ones_like(x), x, y, x * y])
    coefficients, *_ = np.linalg.lstsq(basis, z, rcond=None)
    return coefficients, z - basis @ coefficients


def nonlinearity_pct(x, y, z, full_scale_input=0.2):
    """Largest residual after the bilinear fit, in percent of abs(k) times full scale squared."""
    coefficients, residual = bilinear_fit(x, y, z)
    span = abs(coefficients[3]) * full_scale_input ** 2
    if span <= 1e-6 * np.ptp(np.asarray(z, dtype=float)):
        raise MeasureError("the surface has no product term")
    return 100.0 * np.max(np.abs(residual)) / span


def product_gain(plus_plus, plus_minus, minus_plus, minus_minus, full_scale_input=0.2):
    """Signed four-quadrant scale factor from the outputs at the four corners of the input square."""
    return (plus_plus - plus_minus - minus_plus + minus_minus) / (4.0 * full_scale_input ** 2)


# Time windows and tones

def window_mean(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    _check(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("window %g to %g s lies outside the run (%g to %g s)" % (start, stop, time[0], time[-1]))
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def tone_amplitude(time, value, frequency, start, periods):
    """Amplitude of one tone over a whole number of periods, by least squares with a DC term."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    _check(time, value)
    if periods < 1 or int(periods) != periods:
        raise MeasureError("a tone is measured over a whole number of periods")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("tone window %g to %g s lies outside the run (%g to %g s)" % (start, stop, time[0], time[-1]))
    points = int(periods) * 400
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


def settle_time(time, value, final, tolerance, start):
    """Time from start until value stays within final +- tolerance; raises if it never settles."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    _check(time, value)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.abs(value - final) > tolerance
    if outside[-1]:
        raise MeasureError("the waveform has not settled by the end of the run")
    late = np.nonzero(outside & (time >= start))[0]
    if len(late) == 0:
        return 0.0
    return float(time[late[-1] + 1] - start)


# Frequency response

def bandwidth_3db(frequency, response):
    """First frequency at which the magnitude falls 3 dB below its lowest-frequency value."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    _check(frequency, magnitude)
    if magnitude[0] == 0:
        raise MeasureError("no response at the lowest frequency")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("the response does not fall 3 dB within the sweep")
    index = below[0]
    low, high = index - 1, index
    weight = (np.log(magnitude[low]) - np.log(level)) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    return float(np.exp(np.log(frequency[low]) + weight * (np.log(frequency[high]) - np.log(frequency[low]))))


def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections: Tv = -v(driver)/v(load) with a series voltage source,
    Ti = i(into driver)/i(into load) with a shunt current source."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, loop_gain, inner_positive=False):
    """Phase margin at the last unity crossing, with the crossover frequency.

    The phase is unwrapped from the band of largest gain, where a negative-feedback loop sits within
    120 degrees of 0 (a loop whose dominant pole lies below the sweep starts near -90 degrees). With inner_positive, the break is known to open the loop across an inner positive
    loop, so the opened circuit has a right-half-plane pole and the return ratio starts above one at
    180 degrees; such a loop is judged by its distance from -1 at crossover. Return ratios alone
    cannot tell that case from plain positive feedback, so the caller must state it."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    _check(frequency, np.abs(loop_gain))
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1.0
    if not np.any(above):
        raise MeasureError("the loop gain never reaches one")
    if above[-1]:
        raise MeasureError("the loop gain is still above one at the end of the sweep")
    crossing = np.nonzero(above[:-1] & ~above[1:])[0][-1]
    low, high = crossing, crossing + 1
    weight = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossover = float(frequency[low] * (frequency[high] / frequency[low]) ** weight)
    peak = int(np.argmax(magnitude))
    phase = np.unwrap(np.angle(loop_gain))
    if np.cos(np.angle(loop_gain[peak])) > -0.5:
        phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
        at_crossing = phase[low] + weight * (phase[high] - phase[low])
        return float(180.0 + np.degrees(at_crossing)), crossover
    if inner_positive and above[0] and np.real(loop_gain[0]) < 0 and abs(np.imag(loop_gain[0])) < 0.1 * magnitude[0]:
        at_crossing = phase[low] + weight * (phase[high] - phase[low])
        wrapped = np.angle(np.exp(1j * at_crossing))
        return float(180.0 - abs(np.degrees(wrapped))), crossover
    raise MeasureError("the loop is not negative feedback where its gain peaks")


# Worst case

def worst(values, sense):
    """The worst of several figures: the largest for a maximum bound, the smallest for a minimum."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no values to choose from")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError("sense must be 'max' or 'min'")
