import numpy as np
import pytest

from measure.multiplier_headroom import DEVICES, NODES, phase_figures

SUPPLY = 1.62


def sweep(phase, pair_tap_margin=0.09, chopper_drop=0.012, foot_step=0.001):
    """A TAP sweep whose TAP-side pair margin falls linearly to pair_tap_margin at 1.26 V."""
    tap = np.linspace(0.9, 1.26, 37)
    rows = [tap]
    for device in DEVICES:
        vdsat = np.full_like(tap, 0.06)
        if device == "pair_tap":
            vds = vdsat + np.linspace(0.5, pair_tap_margin, tap.size)
        elif device in (("quad1", "quad2") if phase else ("quad3", "quad4")):
            vds = np.full_like(tap, 0.004)
        else:
            vds = -(vdsat + 0.3)
        rows += [vds, vdsat]
    load = np.full_like(tap, 0.8)
    high, low = np.full_like(tap, SUPPLY), np.zeros_like(tap)
    rows += [load - chopper_drop, load - chopper_drop / 2, load, load]
    rows += [high, low] if phase else [low, high]
    rows += [np.full_like(tap, 1.4), np.full_like(tap, 1.4 - foot_step), np.full_like(tap, 0.31),
             np.full_like(tap, 0.31)]
    return np.column_stack(rows)


def test_known_margins_and_drops():
    result = phase_figures(sweep(1), 1, SUPPLY)
    assert result["margins"]["pair_tap"] == pytest.approx(0.09)
    assert result["margins"]["pair_vmid"] == pytest.approx(0.3)
    assert result["margins"]["quad1"] == pytest.approx(0.004 - 0.06)
    assert result["quad_drop"] == pytest.approx(0.004)
    assert result["chopper_drop"] == pytest.approx(0.012)


def test_phase_b_reads_its_own_switches():
    result = phase_figures(sweep(0, chopper_drop=0.02), 0, SUPPLY)
    assert result["chopper_drop"] == pytest.approx(0.02)
    assert result["quad_drop"] == pytest.approx(0.004)


def test_swapped_phase_fails():
    with pytest.raises(ValueError):
        phase_figures(sweep(1), 0, SUPPLY)


def test_short_sweep_fails():
    with pytest.raises(ValueError):
        phase_figures(sweep(1)[:20], 1, SUPPLY)


def test_missing_column_fails():
    with pytest.raises(ValueError):
        phase_figures(sweep(1)[:, :-1], 1, SUPPLY)


def test_pumped_current_from_the_feet():
    result = phase_figures(sweep(1, foot_step=0.001), 1, SUPPLY)
    assert result["pumped"]["chopper 2"] == pytest.approx(4 * 100e3 * 79e-15 * 0.001)
    assert result["pumped"]["mirror swap"] == pytest.approx(0.0, abs=1e-18)
