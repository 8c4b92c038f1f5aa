import numpy as np
import pytest

from measure import function

PERIOD = 10e-6


TAU = 60e-6


def write_capture(path, swing_high, swing_low, ripple=0.1, distance=0.0):
    """Six periods of a function capture: VOUT with a triangle ripple, approaching 1 V with TAU and
    distance from it at the end, 1.8 V, 300 uA from VDD, no sensor current, and a TIA output that
    swings swing_high above and swing_low below mid-rail."""
    time = np.linspace(0, 6 * PERIOD, 12001)
    phase = (time % PERIOD) / PERIOD
    approach = distance * np.exp((time[-1] - time) / TAU)
    vout = 1.0 - approach + ripple * (np.abs(2 * phase - 1) - 0.5)
    vdd = np.full_like(time, 1.8)
    supply = np.full_like(time, -300e-6)
    zero = np.zeros_like(time)
    vmid = np.full_like(time, 0.9)
    tia_out = vmid + np.where(phase < 0.5, swing_high, -swing_low)
    np.savetxt(path, np.column_stack([time, vout, vdd, supply, zero, zero, tia_out, vmid]))
    return path


@pytest.mark.parametrize("high, low", [(0.3, 0.1), (0.1, 0.3)])
def test_capture_gives_ripple_swing_and_power(tmp_path, high, low):
    capture = function.capture(write_capture(tmp_path / "capture.txt", high, low), TAU)
    assert capture["vout"] == pytest.approx(1.0, abs=1e-4)
    assert capture["residual"] == pytest.approx(0.0, abs=1e-6)
    assert capture["ripple"] == pytest.approx(0.1, rel=1e-3)
    assert capture["swing"] == pytest.approx(0.3, rel=1e-6)
    assert capture["power"] == pytest.approx(1.8 * 300e-6, rel=1e-6)


def test_figures_take_gain_from_5_and_20_ua_and_swing_at_30_ua():
    def point(vout, swing):
        return {"vout": vout, "power": 0.6e-3, "ripple": 0.1, "swing": swing, "residual": 0.2e-3}
    captures = {"5u": point(0.3, 0.05), "20u": point(0.9, 0.2), "30u": point(1.3, 0.35)}
    figures = function.figures(captures)
    assert figures["gain_mv_per_ua"] == pytest.approx(40.0)
    assert figures["intercept_v"] == pytest.approx(0.1)
    assert figures["tia_swing_v"] == pytest.approx(0.35)
    assert figures["ripple_mv"] == pytest.approx(100.0)
    assert figures["settle_mv"] == pytest.approx(0.2)


def test_residual_reads_the_distance_left(tmp_path):
    capture = function.capture(write_capture(tmp_path / "capture.txt", 0.3, 0.1, distance=2e-3), TAU)
    # the last period's mean of the approach, which sits further out than its end
    left = 2e-3 * TAU / PERIOD * (np.exp(PERIOD / TAU) - 1)
    assert capture["residual"] == pytest.approx(left, rel=1e-3)


def test_unsettled_capture_fails():
    def point(vout, residual):
        return {"vout": vout, "power": 0.6e-3, "ripple": 0.1, "swing": 0.2, "residual": residual}
    captures = {"5u": point(0.3, 0.1e-3), "20u": point(0.9, -0.8e-3), "30u": point(1.3, 0.1e-3)}
    with pytest.raises(ValueError, match="20u"):
        function.figures(captures)


def test_garbled_or_missing_capture_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 2 3 4 5 6\n")
    with pytest.raises(ValueError):
        function.capture(path, TAU)
    with pytest.raises(FileNotFoundError):
        function.capture(tmp_path / "none.txt", TAU)
