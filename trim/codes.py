from dataclasses import dataclass, field

from measure.signal import endpoint_line

TARGET_GAIN = 40e3
TARGET_INTERCEPT = 0.1
LOW_CURRENT = 5e-6
HIGH_CURRENT = 30e-6
CENTRE_GAIN_CODE = 12
CENTRE_OFFSET_CODE = 16
LAST_CODE = 31

# the DAC steps 8 nA into P across R3 = 500 kohm, and current into P lowers VOUT
OFFSET_STEP = 8e-9 * 500e3

# a code whose ideal value lies this far from the picked one is checked against its neighbour
UNCERTAIN = 0.3


def ladder_ratio(code):
    return 0.84 + 0.013 * code


def clamp(code):
    return min(max(int(round(code)), 0), LAST_CODE)


def line(points):
    """End-point slope and intercept from two (current, period-mean VOUT) captures, in any order."""
    if len(points) != 2:
        raise ValueError(f"the trim line needs two captures, got {len(points)}")
    low, high = sorted(points)
    if low[0] != LOW_CURRENT or high[0] != HIGH_CURRENT:
        raise ValueError(f"trim captures must be at 5 and 30 uA, got {low[0]:g} and {high[0]:g} A")
    return endpoint_line(low, high)


def ideal_gain_code(slope, code):
    return (TARGET_GAIN / slope * ladder_ratio(code) - 0.84) / 0.013


def ideal_offset_code(intercept, code, step):
    return code + (intercept - TARGET_INTERCEPT) / step


def offset_current(slope, intercept):
    """Input-referred offset in A: the current at which the end-point line meets the ideal intercept."""
    return (intercept - TARGET_INTERCEPT) / slope


@dataclass
class Trim:
    gain_code: int
    offset_code: int
    lines: dict = field(default_factory=dict)

    @property
    def slope(self):
        return self.lines[(self.gain_code, self.offset_code)][0]

    @property
    def intercept(self):
        return self.lines[(self.gain_code, self.offset_code)][1]

    @property
    def untrimmed(self):
        return self.lines[(CENTRE_GAIN_CODE, CENTRE_OFFSET_CODE)]

    def flags(self):
        return [f"{name} code {code} is at the end of its range"
                for name, code in (("gain", self.gain_code), ("offset", self.offset_code))
                if code in (0, LAST_CODE)]


def pick_codes(measure):
    """Pick GAIN and OFFS from captures at 5 and 30 uA.

    measure(gain_code, offset_code) returns the two (current, VOUT) captures at those codes.
    The first capture is at the default codes; the ladder's and the DAC's nominal steps predict
    both codes, a capture there checks them, and a neighbour is captured where the ideal code
    lies near the middle between two steps.
    """
    trim = Trim(CENTRE_GAIN_CODE, CENTRE_OFFSET_CODE)

    def capture(gain_code, offset_code):
        key = (gain_code, offset_code)
        if key not in trim.lines:
            trim.lines[key] = line(measure(gain_code, offset_code))
        return trim.lines[key]

    slope, intercept = capture(CENTRE_GAIN_CODE, CENTRE_OFFSET_CODE)
    if not slope > 0:
        raise ValueError(f"the gain at the default codes is {slope:g} V/A, and the trim needs it positive")
    gain_code = clamp(ideal_gain_code(slope, CENTRE_GAIN_CODE))
    offset_code = clamp(ideal_offset_code(intercept, CENTRE_OFFSET_CODE, OFFSET_STEP))
    slope, intercept = capture(gain_code, offset_code)

    ideal = ideal_gain_code(slope, gain_code)
    if abs(ideal - gain_code) > UNCERTAIN:
        neighbour = clamp(gain_code + (1 if ideal > gain_code else -1))
        if neighbour != gain_code:
            other, _ = capture(neighbour, offset_code)
            if abs(other - TARGET_GAIN) < abs(slope - TARGET_GAIN):
                gain_code = neighbour
    slope, intercept = capture(gain_code, offset_code)

    ideal = ideal_offset_code(intercept, offset_code, OFFSET_STEP)
    if abs(ideal - offset_code) > UNCERTAIN:
        neighbour = clamp(offset_code + (1 if ideal > offset_code else -1))
        if neighbour != offset_code:
            other_slope, other = capture(gain_code, neighbour)
            if abs(offset_current(other_slope, other)) < abs(offset_current(slope, intercept)):
                offset_code = neighbour

    trim.gain_code, trim.offset_code = gain_code, offset_code
    return trim
