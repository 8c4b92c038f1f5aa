import numpy as np

REFERENCE_PERIOD = 10e-6


def period_mean(time, value, end=None, period=REFERENCE_PERIOD):
    """Mean of value over the one period that ends at end (default: the last sample)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or not np.all(np.diff(time) >= 0):
        raise ValueError("time must hold two or more rising samples")
    if end is None:
        end = time[-1]
    start = end - period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise ValueError(f"the period {start:g} to {end:g} s is not inside the record")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / period


def running_period_mean(time, value, step=REFERENCE_PERIOD / 4, period=REFERENCE_PERIOD):
    """Period means whose windows end at every step from one period after the start."""
    time = np.asarray(time, dtype=float)
    ends = np.arange(time[0] + period, time[-1] + 1e-15, step)
    if ends.size == 0:
        raise ValueError("the record is shorter than one period")
    return ends, np.array([period_mean(time, value, end, period) for end in ends])


def endpoint_line(low, high):
    """Slope and intercept of the line through two (input, output) points."""
    (x_low, y_low), (x_high, y_high) = low, high
    if x_low == x_high:
        raise ValueError("the two trim points have the same input")
    slope = (y_high - y_low) / (x_high - x_low)
    return slope, y_low - slope * x_low


def least_squares_deviation(inputs, outputs):
    """Largest deviation from the least-squares line, as a share of the fitted span."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.size != outputs.size:
        raise ValueError("linearity needs three or more matched points")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    span = slope * (inputs.max() - inputs.min())
    if span == 0:
        raise ValueError("the fitted line has no span")
    return np.max(np.abs(outputs - (slope * inputs + intercept))) / abs(span)


def settling_residual(time, value, tau, lag, period=REFERENCE_PERIOD):
    """Signed distance from the last period mean to the final value of an exponential approach with
    time constant tau, from the period mean that ends lag earlier: in lag the distance shrinks by q."""
    if not 0 < lag < tau * 20:
        raise ValueError(f"lag {lag:g} s does not suit tau {tau:g} s")
    time = np.asarray(time, dtype=float)
    last = period_mean(time, value, period=period)
    earlier = period_mean(time, value, end=time[-1] - lag, period=period)
    q = np.exp(-lag / tau)
    return (last - earlier) * q / (1 - q)


def settling_time(time, value, final, tolerance, start=0.0):
    """First time after start from which value stays within tolerance (a share) of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final == 0:
        raise ValueError("settling needs a non-zero final value")
    outside = np.abs(value - final) > tolerance * abs(final)
    after = time >= start
    if not np.any(after):
        raise ValueError("no samples after the start")
    if outside[after][-1]:
        raise ValueError("the record ends outside the settling band")
    last_outside = np.nonzero(outside & after)[0]
    if last_outside.size == 0:
        return time[after][0] - start
    return time[last_outside[-1] + 1] - start


def first_crossing(time, value, level, start=0.0, rising=True):
    """First time at or after start at which value crosses level in the given direction,
    interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) > 0
    for index in np.nonzero(~above[:-1] & above[1:] & (time[1:] >= start))[0]:
        share = (level - value[index]) / (value[index + 1] - value[index])
        crossing = time[index] + share * (time[index + 1] - time[index])
        if crossing >= start:
            return crossing
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")
