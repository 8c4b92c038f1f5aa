import numpy as np
import pytest

from measure.signal import (endpoint_line, first_crossing, least_squares_deviation, period_mean,
                            running_period_mean, settling_residual, settling_time)

PERIOD = 10e-6


def square(duty, high=0.5, base=1.0, periods=3, points=2000):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time % PERIOD) / PERIOD
    return time, base + high * (phase < duty)


def test_period_mean_of_a_square_wave():
    time, value = square(0.3)
    assert period_mean(time, value) == pytest.approx(1.15, abs=1e-3)


def test_period_mean_takes_the_last_period():
    time, value = square(0.5)
    value = value + np.where(time < 2 * PERIOD, 5.0, 0.0)
    assert period_mean(time, value) == pytest.approx(1.25, abs=1e-3)


def test_period_mean_outside_the_record_fails():
    time, value = square(0.5, periods=1)
    with pytest.raises(ValueError):
        period_mean(time[:-10], value[:-10])


def test_endpoint_line_in_either_order():
    low, high = (5e-6, 0.3), (30e-6, 1.3)
    for pair in ((low, high), (high, low)):
        slope, intercept = endpoint_line(*pair)
        assert slope == pytest.approx(40e3)
        assert intercept == pytest.approx(0.1)


def test_least_squares_deviation_of_a_bowed_line():
    inputs = np.arange(6.0)
    bow = np.array([1, 0, -1, -1, 0, 1]) * 0.05
    assert least_squares_deviation(inputs, inputs + bow) == pytest.approx(0.01)
    assert least_squares_deviation(inputs, -inputs - bow) == pytest.approx(0.01)


def test_settling_of_a_rising_and_a_falling_exponential():
    time = np.linspace(0, 2e-3, 20001)
    tau = 100e-6
    expected = tau * np.log(200)
    rising = 1.3 * (1 - np.exp(-time / tau))
    falling = 1.3 * (1 + np.exp(-time / tau))
    assert settling_time(time, rising, 1.3, 0.005) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, falling, 1.3, 0.005) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_the_start():
    time = np.linspace(0, 2e-3, 20001)
    value = np.where(time < 20e-6, 0.0, 1.3 * (1 - np.exp(-(time - 20e-6) / 100e-6)))
    assert settling_time(time, value, 1.3, 0.005, start=20e-6) == pytest.approx(
        100e-6 * np.log(200), rel=1e-3)


def test_settling_outside_the_band_at_the_end_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError):
        settling_time(time, time, 1.3, 0.005)


def test_running_period_mean_follows_a_step():
    time, value = square(0.5, periods=4)
    ends, means = running_period_mean(time, value)
    assert ends[0] == pytest.approx(PERIOD)
    assert np.allclose(means, 1.25, atol=1e-3)


def approach(start, final, tau, length=200e-6, ripple=0.05):
    """An exponential approach with a ripple of one reference period on top."""
    time = np.linspace(0, length, 40001)
    return time, final + (start - final) * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * time / PERIOD)


@pytest.mark.parametrize("start, final", [(1.2, 1.3), (1.4, 1.3), (0.25, 0.3)])
def test_settling_residual_of_an_exponential_approach(start, final):
    tau = 60e-6
    time, value = approach(start, final, tau)
    expected = final - period_mean(time, value)
    residual = settling_residual(time, value, tau, 40e-6)
    assert residual == pytest.approx(expected, rel=0.02)
    assert abs(residual) > 1e-3


def test_settling_residual_of_a_settled_output_is_zero():
    time, value = approach(1.3, 1.3, 60e-6)
    assert abs(settling_residual(time, value, 60e-6, 40e-6)) < 1e-6


def test_settling_residual_with_an_unsuitable_lag_fails():
    time, value = approach(1.2, 1.3, 60e-6)
    with pytest.raises(ValueError):
        settling_residual(time, value, 60e-6, 0.0)
    with pytest.raises(ValueError):
        settling_residual(time, value, 60e-6, 250e-6)


def test_first_crossing_interpolates_each_direction():
    time = np.linspace(0, 10e-6, 11)
    ramp = np.concatenate((np.linspace(0, 1.8, 6), np.linspace(1.44, 0, 5)))
    assert first_crossing(time, ramp, 0.9) == pytest.approx(2.5e-6)
    assert first_crossing(time, ramp, 0.9, rising=False) == pytest.approx(7.5e-6)
    with pytest.raises(ValueError):
        first_crossing(time, ramp, 0.9, start=3e-6)
    with pytest.raises(ValueError):
        first_crossing(time, ramp, 2.0)
