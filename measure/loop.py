import sys
from pathlib import Path

import numpy as np

from measure.data import read_columns, run_folder


def tian_loop_gain(v_force, v_sense, i_probe):
    """Loop gain from the two runs of Tian's probe.

    v_force, v_sense: node voltages of the voltage-injection run (force side, sense side).
    i_probe: current of the probe source in the current-injection run.
    The probe is 'vloop sense force ac 1' and 'iloop 0 force ac 0', swapped for the second run.
    """
    voltage_gain = -v_force / v_sense
    current_gain = -(1 + i_probe) / i_probe
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def checked(frequency, gain):
    """Frequencies and loop gain as arrays, refused unless the frequencies rise and the gain is finite."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise ValueError("loop data needs three or more rising frequencies")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain has a non-finite point")
    return frequency, gain


def phase_margin(frequency, gain):
    """Worst phase margin in degrees over every unity crossing of a negative-feedback loop gain."""
    frequency, gain = checked(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above 1")
    if gain[0].real <= 0:
        raise ValueError("loop gain is not negative feedback at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    log_magnitude = np.log10(magnitude)
    crossings = np.nonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never falls to 1 in the swept range")
    margins = []
    for index in crossings:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180 + np.degrees(crossing_phase))
    return min(margins)


def last_crossing_margin(frequency, gain):
    """Phase margin in degrees at the last downward unity crossing of a negative-feedback loop gain.

    For a loop whose gain is below 1 at low frequency because an outer loop around it is closed,
    as the TIA's buffer at FB: its gain is small and positive there, rises above 1 once the outer
    loop's gain has fallen, and the last fall through 1 is the crossing that can ring. The outer
    loop can turn the phase forward through 180 degrees before that crossing, so the margin is
    the phase's distance from -180 degrees at the crossing, taken either way round.
    """
    frequency, gain = checked(frequency, gain)
    if gain[0].real <= 0:
        raise ValueError("loop gain is not negative feedback at the lowest frequency")
    log_magnitude = np.log10(np.abs(gain))
    crossings = np.nonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never falls through 1 in the swept range")
    if log_magnitude[-1] >= 0:
        raise ValueError(f"loop gain at {frequency[-1]:g} Hz is still 1 or more")
    index = crossings[-1]
    share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
    before, after = np.unwrap(np.angle(gain[index:index + 2]))
    crossing_phase = np.angle(np.exp(1j * (before + share * (after - before))))
    return 180 - abs(np.degrees(crossing_phase))


def margin_of_file(path, last=False):
    columns = read_columns(path, 9)
    frequency = columns[:, 0]
    v_force = columns[:, 1] + 1j * columns[:, 2]
    v_sense = columns[:, 4] + 1j * columns[:, 5]
    i_probe = columns[:, 7] + 1j * columns[:, 8]
    gain = tian_loop_gain(v_force, v_sense, i_probe)
    return last_crossing_margin(frequency, gain) if last else phase_margin(frequency, gain)


def main(arguments):
    """Prints the lowest margin of every loop*.txt in the run folder, or of the files named.

    With --last, each file's margin is read at its last downward unity crossing.
    """
    last = "--last" in arguments
    arguments = [argument for argument in arguments if argument != "--last"]
    paths = [Path(argument) for argument in arguments] or sorted(run_folder().glob("loop*.txt"))
    if not paths:
        raise FileNotFoundError("no loop data in the run folder")
    margins = {path.name: margin_of_file(path, last) for path in paths}
    for name, margin in margins.items():
        print(f"{name}: {margin:.2f} deg")
    print(f"pm_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
