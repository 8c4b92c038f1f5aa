from pathlib import Path

import numpy as np
import pytest

from measure import loop

CASES = Path(__file__).parent / "cases"


def two_pole(frequency):
    return 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


def test_tian_probe_gives_the_analytic_margin():
    frequency = np.logspace(1, 9, 200001)
    gain = two_pole(frequency)
    analytic = 180 + np.degrees(np.angle(gain[np.argmin(np.abs(np.abs(gain) - 1))]))
    assert loop.margin_of_file(CASES / "loop_two_pole.txt") == pytest.approx(analytic, abs=0.2)
    assert analytic == pytest.approx(51.9, abs=0.05)


def test_phase_margin_of_one_pole_is_ninety():
    frequency = np.logspace(0, 8, 801)
    assert loop.phase_margin(frequency, 1e4 / (1 + 1j * frequency / 10)) == pytest.approx(90, abs=0.1)


def crossing_loop(first, second):
    """A loop gain that falls through 1, rises and falls again, with margins first and second."""
    frequency = np.logspace(0, 6, 601)
    magnitude = np.interp(np.log10(frequency), [0, 2, 3, 4, 6], [100, 0.5, 2, 0.5, 0.01])
    phase = np.interp(np.log10(frequency), [0, 1.5, 2.0, 3.2, 3.8, 6],
                      [0, first - 180, first - 180, second - 180, second - 180, -200])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(40, 70), (70, 40)])
def test_worst_crossing_in_either_order(first, second):
    assert loop.phase_margin(*crossing_loop(first, second)) == pytest.approx(40, abs=0.5)


def test_positive_feedback_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, -1e3 / (1 + 1j * frequency))


def test_lowest_file_in_either_order(tmp_path, capsys):
    rows = np.loadtxt(CASES / "loop_two_pole.txt")
    scaled = rows.copy()
    # a loop whose voltage probe sees the force node at a tenth of the gain has more margin
    scaled[:, 1:3] /= 10
    for first, second in (("loop_a.txt", "loop_b.txt"), ("loop_b.txt", "loop_a.txt")):
        np.savetxt(tmp_path / first, rows)
        np.savetxt(tmp_path / second, scaled)
        loop.main([str(tmp_path / first), str(tmp_path / second)])
        printed = capsys.readouterr().out.splitlines()[-1]
        assert printed == f"pm_deg = {loop.margin_of_file(CASES / 'loop_two_pole.txt'):.2f}"


def test_missing_and_garbled_loop_data_fail():
    with pytest.raises(FileNotFoundError):
        loop.margin_of_file(CASES / "no_such_loop.txt")
    with pytest.raises(ValueError):
        loop.margin_of_file(CASES / "capture_garbled.txt")


def rising_loop(margin):
    """A loop gain below 1 at low frequency that rises above 1 and falls again with the margin given."""
    frequency = np.logspace(0, 8, 801)
    magnitude = np.interp(np.log10(frequency), [0, 2, 4, 6, 8], [0.2, 0.2, 5, 0.5, 0.001])
    phase = np.interp(np.log10(frequency), [0, 2, 4, 5, 6.5, 8], [0, 60, 0, margin - 180, margin - 180, -250])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margin", [40, 70])
def test_last_crossing_of_a_loop_that_starts_below_one(margin):
    frequency, gain = rising_loop(margin)
    assert loop.last_crossing_margin(frequency, gain) == pytest.approx(margin, abs=0.5)
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, gain)


def test_last_crossing_is_taken_over_an_earlier_one():
    frequency, gain = crossing_loop(70, 40)
    assert loop.last_crossing_margin(frequency, gain) == pytest.approx(40, abs=0.5)
    frequency, gain = crossing_loop(40, 70)
    assert loop.last_crossing_margin(frequency, gain) == pytest.approx(70, abs=0.5)


def test_last_crossing_needs_a_fall_and_negative_feedback():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(ValueError):
        loop.last_crossing_margin(frequency, np.full(frequency.size, 0.5 + 0j))
    with pytest.raises(ValueError):
        loop.last_crossing_margin(frequency, -1e3 / (1 + 1j * frequency))
    with pytest.raises(ValueError):
        loop.last_crossing_margin(frequency, 1e9 / (1 + 1j * frequency))


def test_last_crossing_after_the_phase_turns_forward_through_180():
    # the buffer's loop in the channel: +90 degrees below the crossing, turning forward to +234
    frequency = np.logspace(5, 9, 401)
    magnitude = np.interp(np.log10(frequency), [5, 7, 7.3, 7.6, 9], [0.01, 1, 4.7, 1, 0.001])
    phase = np.interp(np.log10(frequency), [5, 7, 7.3, 7.6, 9], [90, 97, 180, 234, 280])
    gain = magnitude * np.exp(1j * np.radians(phase))
    assert loop.last_crossing_margin(frequency, gain) == pytest.approx(54, abs=0.5)
