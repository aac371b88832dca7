import numpy as np
import pytest

from colpim_meas import figures
from colpim_meas.figures import MeasureError

GRID = np.arange(-0.2, 0.2001, 0.025)
X, Y = (axis.ravel() for axis in np.meshgrid(GRID, GRID))


def test_ideal_product_has_zero_nonlinearity():
    z = 0.01 + 7.5 * X * Y
    coefficients, _ = figures.bilinear_fit(X, Y, z)
    assert coefficients[3] == pytest.approx(7.5)
    assert figures.nonlinearity_pct(X, Y, z) < 1e-9


def test_offsets_and_feedthrough_terms_are_not_nonlinearity():
    z = 0.02 + 0.3 * X - 0.1 * Y + 7.5 * X * Y
    assert figures.nonlinearity_pct(X, Y, z) < 1e-9


def test_injected_cubic_gives_its_computed_value():
    cubic = 2.0
    z = 7.5 * X * Y + cubic * X ** 3
    # x^3 projects onto x with weight sum(x^4)/sum(x^2) over the symmetric grid
    weight = np.sum(GRID ** 4) / np.sum(GRID ** 2)
    expected = 100 * np.max(np.abs(cubic * (GRID ** 3 - weight * GRID))) / (7.5 * 0.04)
    assert figures.nonlinearity_pct(X, Y, z) == pytest.approx(expected, rel=1e-9)
    assert expected > 0.1
    doubled = figures.nonlinearity_pct(X, Y, 7.5 * X * Y + 2 * cubic * X ** 3)
    assert doubled == pytest.approx(2 * expected, rel=1e-9)


def test_nonlinearity_is_relative_to_the_gain():
    z = 7.5 * X * Y + X ** 3
    assert figures.nonlinearity_pct(X, Y, 2 * z) == pytest.approx(figures.nonlinearity_pct(X, Y, z))


def test_surface_without_product_fails():
    with pytest.raises(MeasureError):
        figures.nonlinearity_pct(X, Y, 0.3 * X)


def test_surface_on_one_port_value_fails():
    with pytest.raises(MeasureError):
        figures.bilinear_fit(X, np.zeros_like(X), X)


def corners(gain, offset=0.01, feed_v=0.05, feed_i=-0.02):
    def out(x, y):
        return offset + feed_v * x + feed_i * y + gain * x * y
    return out(0.2, 0.2), out(0.2, -0.2), out(-0.2, 0.2), out(-0.2, -0.2)


def test_product_gain_recovers_the_scale_factor():
    assert figures.product_gain(*corners(7.5)) == pytest.approx(7.5)


def test_sign_swapped_port_is_caught():
    plus_plus, plus_minus, minus_plus, minus_minus = corners(7.5)
    # the current port wired the other way round exchanges its plus and minus states
    swapped = figures.product_gain(plus_minus, plus_plus, minus_minus, minus_plus)
    assert swapped == pytest.approx(-7.5)
    assert figures.product_gain(*corners(-7.5)) < 0


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert figures.window_mean(time, 3 * time, 0.2, 0.4) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        figures.window_mean(time, time, 0.5, 1.5)


@pytest.mark.parametrize("amplitude", [0.37, 0.74])
def test_tone_amplitude_over_whole_periods(amplitude):
    time = np.linspace(0, 40e-6, 8001)
    wave = 0.1 + amplitude * np.sin(2 * np.pi * 100e3 * time + 0.3) + 0.05 * np.sin(2 * np.pi * 300e3 * time)
    assert figures.tone_amplitude(time, wave, 100e3, 10e-6, 2) == pytest.approx(amplitude, rel=1e-4)


def test_tone_amplitude_refuses_partial_periods_and_short_runs():
    time = np.linspace(0, 20e-6, 1001)
    wave = np.sin(2 * np.pi * 100e3 * time)
    with pytest.raises(MeasureError):
        figures.tone_amplitude(time, wave, 100e3, 0, 1.5)
    with pytest.raises(MeasureError):
        figures.tone_amplitude(time, wave, 100e3, 5e-6, 2)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 200001)
    tau = 1e-6
    wave = np.where(time < 2e-6, 0.0, 0.3 * (1 - np.exp(-(time - 2e-6) / tau)))
    settle = figures.settle_time(time, wave, 0.3, 0.003, 2e-6)
    assert settle == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settle_time_fails_when_not_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        figures.settle_time(time, time, 0.0, 0.01, 0.0)


def single_pole(frequency, pole):
    return 2.0 / (1 + 1j * frequency / pole)


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(3, 9, 121)
    assert figures.bandwidth_3db(frequency, single_pole(frequency, 5e6)) == pytest.approx(5e6, rel=0.01)
    assert figures.bandwidth_3db(frequency, single_pole(frequency, 10e6)) == pytest.approx(10e6, rel=0.01)


def test_bandwidth_needs_the_drop_inside_the_sweep():
    frequency = np.logspace(3, 5, 21)
    with pytest.raises(MeasureError):
        figures.bandwidth_3db(frequency, single_pole(frequency, 5e6))


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain, first, second):
    frequencies = np.logspace(0, 12, 200001)
    magnitude = np.abs(two_pole_loop(frequencies, gain, first, second))
    crossing = frequencies[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


@pytest.mark.parametrize("second", [20e6, 60e6])
def test_phase_margin_of_a_two_pole_loop(second):
    frequency = np.logspace(2, 10, 801)
    margin, crossover = figures.phase_margin(frequency, two_pole_loop(frequency, 1000, 10e3, second))
    assert margin == pytest.approx(analytic_margin(1000, 10e3, second), abs=0.2)
    assert 1e6 < crossover < 1e8


def test_phase_margin_of_a_band_pass_loop_uses_the_upper_crossing():
    frequency = np.logspace(2, 10, 801)
    s = 1j * frequency
    loop = 30 * (s / 1e5) / (1 + s / 1e5) / (1 + s / 3e7) / (1 + s / 3e8)
    margin, crossover = figures.phase_margin(frequency, loop)
    assert crossover > 1e8
    assert 0 < margin < 120


def test_phase_margin_of_a_loop_whose_dominant_pole_lies_below_the_sweep():
    # about -95 degrees at the first point, where the gain peaks
    frequency = np.logspace(2, 10, 1601)

    def loop(f):
        s = 1j * f
        return 1e6 * (1 + s / 2e4) / ((1 + s / 1.0) * (1 + s / 1e3) * (1 + s / 3e7))
    margin, crossover = figures.phase_margin(frequency, loop(frequency))
    dense = np.logspace(4, 8, 400001)
    exact = loop(dense)
    at = np.argmin(np.abs(np.abs(exact) - 1))
    assert np.degrees(np.angle(loop(frequency[0]))) < -90
    assert crossover == pytest.approx(dense[at], rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[at])), abs=0.3)


def test_positive_feedback_is_refused():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, -two_pole_loop(frequency, 1000, 10e3, 20e6))


@pytest.mark.parametrize("zero", [2e6, 8e6])
def test_phase_margin_of_a_loop_opened_across_an_inner_positive_loop(zero):
    # T(0) = -8: the opened loop has a right-half-plane pole and closes stable through one
    # counter-clockwise encirclement, so the margin is the distance from -180 degrees at crossover
    frequency = np.logspace(2, 10, 1601)
    s = 1j * frequency
    loop = 8 * (s / zero - 1) / ((1 + s / 1e6) * (1 + s / 5e7))
    margin, crossover = figures.phase_margin(frequency, loop, inner_positive=True)
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, loop)
    dense = np.logspace(5, 9, 400001)
    sd = 1j * dense
    exact = 8 * (sd / zero - 1) / ((1 + sd / 1e6) * (1 + sd / 5e7))
    at = np.argmin(np.abs(np.abs(exact) - 1))
    assert crossover == pytest.approx(dense[at], rel=0.01)
    assert margin == pytest.approx(180 - abs(np.degrees(np.angle(exact[at]))), abs=0.3)


def test_loop_below_one_is_refused():
    frequency = np.logspace(2, 10, 81)
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, two_pole_loop(frequency, 0.5, 10e3, 20e6))


@pytest.mark.parametrize("ratio", [0.01, 1.0, 30.0])
def test_tian_gives_the_loaded_loop_gain(ratio):
    # an amplifier of gain a with output resistance r driving a load z: the loop gain is a z / (z + r)
    a = 50.0
    z = 1e4
    r = ratio * z
    voltage_ratio = a + r / z
    current_ratio = (1 + a) * z / r
    assert figures.tian_loop_gain(voltage_ratio, current_ratio) == pytest.approx(a * z / (z + r))


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_picks_the_larger_for_a_maximum(values):
    assert figures.worst(values, "max") == 3.0


@pytest.mark.parametrize("values", [[2.0, 5.0], [5.0, 2.0]])
def test_worst_picks_the_smaller_for_a_minimum(values):
    assert figures.worst(values, "min") == 2.0


def test_worst_refuses_empty_and_unknown():
    with pytest.raises(MeasureError):
        figures.worst([], "max")
    with pytest.raises(MeasureError):
        figures.worst([1.0], "median")
