import math
import os
import sys

import numpy as np

from measure.channel import (SETTLING_LAG, SETTLING_TOLERANCE, Channel, Point, integrator_tau,
                             is_mismatch_sample)
from measure.signal import REFERENCE_PERIOD, least_squares_deviation
from trim.codes import (HIGH_CURRENT, LOW_CURRENT, OFFSET_STEP, TARGET_GAIN, TARGET_INTERCEPT, line,
                        ladder_ratio, offset_current, pick_codes)

TRIM_SUPPLY = 1.8
TRIM_TEMPERATURE = 27.0
START_NEAR_OUTPUT = ".ic v(VOUT)={start} v(xchip.P)={summing}"
LINEARITY_CURRENTS = np.linspace(LOW_CURRENT, HIGH_CURRENT, 6)

# mismatch samples are also held at the supply and temperature of the extreme corners
DRIFT_CONDITIONS = ((1.62, -10.0), (1.98, 70.0))

# default-code gain against 40 mV/uA by sheet resistance, from the untrimmed line at slow_cold
# and the function bench at fast_hot
DEFAULT_GAIN = {"high": 1.115, "low": 0.854}

# start errors, as a share of the signal part of the output plus a fixed part
FIRST_START_ERROR = (0.02, 0.01)
CORNER_START_ERROR = (0.015, 0.005)
TRIMMED_START_ERROR = (0.0, 0.004)

# the settling check reads the period mean SETTLING_LAG before the last one
SHORTEST_HOLD = SETTLING_LAG + 6 * REFERENCE_PERIOD


def corner():
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def initial_output(mean):
    """VOUT at the start of a record whose period mean settles at mean. The record starts 1 us
    before REF rises, near the ripple's low point, 2.14 % of the signal below the mean at typical
    (from a settled 30 uA capture), and the ripple scales with T/tau."""
    return mean - 0.128 * REFERENCE_PERIOD / integrator_tau() * (mean - TARGET_INTERCEPT)


def hold_for(start, error):
    """Hold that takes a start error down to the settling tolerance: the output approaches its
    final value with the integrator's tau."""
    share, fixed = error
    bound = share * abs(start - TARGET_INTERCEPT) + fixed
    return max(SHORTEST_HOLD, integrator_tau() * math.log(max(bound, SETTLING_TOLERANCE) / SETTLING_TOLERANCE))


def settled(channel, points, supply, temperature):
    """(current, period-mean VOUT) of each point once it is within the settling tolerance of its
    final value. A point that is not is run once more from its extrapolated final value; a point
    still outside after that fails the bench."""
    tau = integrator_tau()
    captures = channel.captures(points, supply, temperature, tau, extra=[START_NEAR_OUTPUT])
    again = [index for index, capture in enumerate(captures) if abs(capture.residual) > SETTLING_TOLERANCE]
    if again:
        retries = [Point(f"{points[index].name}_again", points[index].current, points[index].gain_code,
                         points[index].offset_code,
                         hold_for(captures[index].mean, (0.0, 2 * abs(captures[index].residual) + 0.004)),
                         captures[index].boundary + captures[index].residual)
                   for index in again]
        redone = channel.captures(retries, supply, temperature, tau, extra=[START_NEAR_OUTPUT])
        for index, capture in zip(again, redone):
            point, first = points[index], captures[index]
            print(f"{point.name}: {first.residual * 1e3:.3f} mV from final after {point.hold * 1e6:.0f} us, "
                  f"run again: {capture.residual * 1e3:.3f} mV")
            if abs(capture.residual) > SETTLING_TOLERANCE:
                raise RuntimeError(f"{point.name} is {capture.residual * 1e3:.3f} mV from its final value "
                                   f"after a second run, past {SETTLING_TOLERANCE * 1e3:g} mV")
            captures[index] = capture
    worst = max(abs(capture.residual) for capture in captures)
    print(f"settling check of {len(points)} points: worst {worst * 1e3:.3f} mV from final "
          f"(tolerance {SETTLING_TOLERANCE * 1e3:g} mV)")
    return [(capture.current, capture.mean) for capture in captures]


class Trimmer:
    """The trim's captures at 5 and 30 uA, 1.8 V and 27 C, each started at the output that the
    last line and the code steps predict."""

    def __init__(self, channel):
        self.channel = channel
        self.captures = {}
        self.last = None

    def predicted(self, gain_code, offset_code, current):
        if self.last is None:
            slope = TARGET_GAIN * DEFAULT_GAIN.get(os.environ.get("SIGNOFF_RES"), 1.0)
            return TARGET_INTERCEPT + slope * current, FIRST_START_ERROR
        (last_gain, last_offset), (slope, intercept) = self.last
        slope *= ladder_ratio(gain_code) / ladder_ratio(last_gain)
        intercept -= OFFSET_STEP * (offset_code - last_offset)
        moved = abs(gain_code - last_gain) + abs(offset_code - last_offset)
        return intercept + slope * current, (0.003 * moved, 0.002 + 0.001 * moved)

    def __call__(self, gain_code, offset_code):
        points = []
        for current in (LOW_CURRENT, HIGH_CURRENT):
            start, error = self.predicted(gain_code, offset_code, current)
            points.append(Point(f"trim_{gain_code}_{offset_code}_{round(current * 1e6)}u", current,
                                gain_code, offset_code, hold_for(start, error), initial_output(start)))
        captures = settled(self.channel, points, TRIM_SUPPLY, TRIM_TEMPERATURE)
        self.captures[(gain_code, offset_code)] = captures
        self.last = ((gain_code, offset_code), line(captures))
        return captures


def trim_channel(channel):
    """Codes picked from captures at 5 and 30 uA at 1.8 V and 27 C, with the captures."""
    trimmer = Trimmer(channel)
    trim = pick_codes(trimmer)
    return trim, trimmer.captures[(trim.gain_code, trim.offset_code)]


def held(channel, trim, currents, supply, temperature, label, error):
    points = []
    for current in currents:
        start = trim.intercept + trim.slope * current
        points.append(Point(f"{label}_{round(current * 1e6)}u", current, trim.gain_code,
                            trim.offset_code, hold_for(start, error), initial_output(start)))
    return settled(channel, points, supply, temperature)


def end_points(captures):
    return [capture for capture in captures if capture[0] in (LOW_CURRENT, HIGH_CURRENT)]


def errors(slope, intercept):
    return abs(slope / TARGET_GAIN - 1) * 100, abs(offset_current(slope, intercept)) * 1e9


def main():
    channel = Channel()
    trim, trimmed = trim_channel(channel)
    for flag in trim.flags():
        print(f"note: {flag}", file=sys.stderr)
    supply, temperature = corner()
    at_trim = (supply, temperature) == (TRIM_SUPPLY, TRIM_TEMPERATURE)

    # the gain row is stated at 1.8 V and 27 C, where the trim measured; offset holds at every corner
    gain_error, offset = errors(trim.slope, trim.intercept)
    figures = {"gain_err_pct": gain_error}

    if is_mismatch_sample(channel.header):
        # mismatch rows are gain and offset, so a sample needs the trim and the drift points only
        for drift_supply, drift_temperature in DRIFT_CONDITIONS:
            drift = held(channel, trim, (LOW_CURRENT, HIGH_CURRENT), drift_supply, drift_temperature,
                         f"drift_{round(drift_temperature)}", CORNER_START_ERROR)
            drift_slope, drift_intercept = line(drift)
            _, drift_offset = errors(drift_slope, drift_intercept)
            print(f"held codes at {drift_supply:g} V, {drift_temperature:g} C: gain drift "
                  f"{(drift_slope / trim.slope - 1) * 100:.3f} %, offset {drift_offset:.1f} nA")
            offset = max(offset, drift_offset)
        figures["offset_na"] = offset
    else:
        # at 1.8 V and 27 C the trim's own end points belong to the six-current line
        if at_trim:
            inner = held(channel, trim, LINEARITY_CURRENTS[1:-1], supply, temperature, "corner",
                         TRIMMED_START_ERROR)
            captures = sorted(trimmed + inner)
        else:
            captures = held(channel, trim, LINEARITY_CURRENTS, supply, temperature, "corner",
                            CORNER_START_ERROR)
        slope, intercept = line(end_points(captures))
        currents, outputs = np.array(captures).T
        figures["linearity_pct_span"] = least_squares_deviation(currents, outputs) * 100
        figures["offset_na"] = errors(slope, intercept)[1]
        figures["gain_drift_pct"] = (slope / trim.slope - 1) * 100

    untrimmed_gain_error, untrimmed_offset = errors(*trim.untrimmed)
    figures.update({
        "gain_err_untrimmed_pct": untrimmed_gain_error,
        "offset_untrimmed_na": untrimmed_offset,
        "gain_code": trim.gain_code,
        "offset_code": trim.offset_code,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
