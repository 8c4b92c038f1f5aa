from pathlib import Path

import numpy as np
import pytest

from trim import codes
from measure.channel import read_capture
from trim.wakeup import just_before

CASES = Path(__file__).parent / "cases"


def channel(gain_at_centre, offset_volts, dac_step=codes.OFFSET_STEP, swapped=False):
    """A straight-line channel: the ladder scales the gain, the DAC moves the intercept."""
    calls = []

    def measure(gain_code, offset_code):
        calls.append((gain_code, offset_code))
        gain = gain_at_centre * codes.ladder_ratio(gain_code) / codes.ladder_ratio(12)
        intercept = 0.1 + offset_volts - dac_step * (offset_code - 16)
        points = [(current, intercept + gain * current) for current in (5e-6, 30e-6)]
        return points[::-1] if swapped else points
    return measure, calls


def gain_for_code(code):
    return codes.TARGET_GAIN * codes.ladder_ratio(12) / codes.ladder_ratio(code)


@pytest.mark.parametrize("gain_code, offset_code", [(9, 21), (12, 16), (29, 3), (2, 30)])
def test_known_line_gives_its_codes(gain_code, offset_code):
    measure, _ = channel(gain_for_code(gain_code), (offset_code - 16) * codes.OFFSET_STEP)
    trim = codes.pick_codes(measure)
    assert (trim.gain_code, trim.offset_code) == (gain_code, offset_code)
    assert trim.slope == pytest.approx(codes.TARGET_GAIN)
    assert trim.intercept == pytest.approx(0.1)


def test_swapped_trim_points_give_the_same_codes():
    gain = gain_for_code(20) * 1.004
    measure, _ = channel(gain, 0.013)
    swapped, _ = channel(gain, 0.013, swapped=True)
    first, second = codes.pick_codes(measure), codes.pick_codes(swapped)
    assert (first.gain_code, first.offset_code) == (second.gain_code, second.offset_code)


def test_uncertain_step_checks_the_neighbour():
    # the ideal code lies 0.45 of a step above 10, and the DAC is 20% weaker than nominal
    gain = codes.TARGET_GAIN * codes.ladder_ratio(12) / codes.ladder_ratio(10.45)
    measure, calls = channel(gain, 0.0106, dac_step=0.8 * codes.OFFSET_STEP)
    trim = codes.pick_codes(measure)
    assert trim.gain_code == 10
    assert (10, trim.offset_code) in calls and len(calls) >= 3
    residual = abs(codes.offset_current(trim.slope, trim.intercept))
    assert residual <= 0.5 * 0.8 * codes.OFFSET_STEP / trim.slope + 1e-12


def test_code_at_the_end_of_the_ladder_is_flagged():
    measure, _ = channel(codes.TARGET_GAIN * 0.7, 0.0)
    trim = codes.pick_codes(measure)
    assert trim.gain_code == 31
    assert trim.flags() == ["gain code 31 is at the end of its range"]


def test_channel_without_gain_fails():
    measure, _ = channel(-codes.TARGET_GAIN, 0.0)
    with pytest.raises(ValueError, match="positive"):
        codes.pick_codes(measure)


def test_captures_at_the_wrong_currents_fail():
    with pytest.raises(ValueError, match="5 and 30 uA"):
        codes.line([(5e-6, 0.3), (20e-6, 0.9)])
    with pytest.raises(ValueError, match="two captures"):
        codes.line([(5e-6, 0.3)])


def test_garbled_or_missing_capture_fails():
    with pytest.raises(ValueError, match="unreadable number"):
        read_capture(CASES / "capture_garbled.txt", 5e-6, 60e-6)
    with pytest.raises(ValueError, match="fields, expected 3"):
        read_capture(CASES / "capture_one_column.txt", 5e-6, 60e-6)
    with pytest.raises(FileNotFoundError):
        read_capture(CASES / "no_such_capture.txt", 5e-6, 60e-6)


def test_capture_gives_the_values_at_the_last_whole_period(tmp_path):
    time = np.linspace(0, 95e-6, 9501)
    vout = 1.3 + 0.05 * np.sin(2 * np.pi * time / 10e-6 + 1.0)
    summing = 0.5 + 1e-3 * time / 95e-6
    path = tmp_path / "capture.txt"
    np.savetxt(path, np.column_stack([time, vout, summing]))
    capture = read_capture(path, 30e-6, 60e-6)
    assert capture.mean == pytest.approx(1.3, abs=1e-6)
    assert abs(capture.residual) < 1e-6
    assert capture.boundary == pytest.approx(1.3 + 0.05 * np.sin(1.0), abs=1e-6)
    assert capture.summing == pytest.approx(0.5 + 1e-3 * 90 / 95, abs=1e-8)


def test_hold_takes_the_start_error_down_to_the_tolerance(monkeypatch):
    from measure.channel import SETTLING_TOLERANCE
    from trim import transfer
    monkeypatch.setenv("SIGNOFF_RES", "typical")
    error = SETTLING_TOLERANCE * np.exp(4)
    assert transfer.hold_for(0.1, (0.0, error)) == pytest.approx(4 * 63e-6)
    monkeypatch.setenv("SIGNOFF_RES", "high")
    assert transfer.hold_for(0.1, (0.0, error)) == pytest.approx(4 * 80e-6)
    assert transfer.hold_for(0.1, (0.0, SETTLING_TOLERANCE)) == transfer.SHORTEST_HOLD


def test_summing_start_follows_the_latest_captures(tmp_path, monkeypatch):
    from measure.channel import REFERENCE_SUMMING, Channel
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    channel = Channel(folder=tmp_path)
    assert channel.summing(5e-6) == REFERENCE_SUMMING
    channel.settled_summing.update({30e-6: 0.499, 5e-6: 0.502})
    assert channel.summing(5e-6) == pytest.approx(0.502)
    assert channel.summing(30e-6) == pytest.approx(0.499)
    assert channel.summing(17.5e-6) == pytest.approx(0.5005)


class FakeChannel:
    """Hands back captures with the residuals given, one list for each call."""

    def __init__(self, *residuals):
        self.residuals = list(residuals)
        self.calls = []

    def captures(self, points, supply, temperature, tau, **options):
        from measure.channel import Capture
        self.calls.append(points)
        residuals = self.residuals.pop(0)
        return [Capture(point.current, 0.1 + 40e3 * point.current, residual, 0.09, 0.5)
                for point, residual in zip(points, residuals)]


def points():
    from measure.channel import Point
    return [Point(f"p{index}", current, 12, 16, 100e-6, 0.3) for index, current in enumerate((5e-6, 30e-6))]


def test_unsettled_point_runs_again_from_its_extrapolated_value(monkeypatch):
    from trim import transfer
    monkeypatch.setenv("SIGNOFF_RES", "typical")
    channel = FakeChannel([0.1e-3, -0.8e-3], [0.2e-3])
    result = transfer.settled(channel, points(), 1.8, 27.0)
    assert [len(call) for call in channel.calls] == [2, 1]
    again, = channel.calls[1]
    assert again.current == 30e-6
    assert again.start == pytest.approx(0.09 - 0.8e-3)
    assert result == [(5e-6, pytest.approx(0.3)), (30e-6, pytest.approx(1.3))]


def test_point_still_unsettled_after_a_second_run_fails(monkeypatch):
    from trim import transfer
    monkeypatch.setenv("SIGNOFF_RES", "typical")
    with pytest.raises(RuntimeError, match="after a second run"):
        transfer.settled(FakeChannel([0.6e-3, 0.1e-3], [-0.6e-3]), points(), 1.8, 27.0)


def test_value_just_before_a_rise_is_the_last_earlier_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-6
    vddl = np.array([0.0, 0.05, 1.8, 1.6])
    assert just_before(time, vddl, 2e-6) == 0.05
    assert just_before(time, vddl, 3.5e-6) == 1.6
    with pytest.raises(RuntimeError, match="no sample before"):
        just_before(time, vddl, 0.0)
