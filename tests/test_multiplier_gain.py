import pytest

from measure.multiplier_gain import figures, load_time_constant

PERIOD = 10e-6


def bench(tau, static=4000.0, zero=0.8):
    """Figures of a multiplier whose switched mean loses 4 tau / T of half the static step."""
    switched = 0.5 * static * (1 - 4 * tau / PERIOD)
    return {"switched_signal_na": zero - switched, "switched_zero_na": zero,
            "static_a_na": static, "static_b_na": -static}


def test_known_time_constant():
    values = bench(5e-9)
    tau, eta = load_time_constant(values["switched_signal_na"], values["switched_zero_na"],
                                  values["static_a_na"], values["static_b_na"])
    assert tau == pytest.approx(5e-9, rel=1e-6)
    assert eta == pytest.approx(0.998)


def test_figures_give_gm_and_reff():
    result = figures(bench(2e-9, static=3922.0))
    assert result["tau_l_ns"] == pytest.approx(2.0, rel=1e-6)
    assert result["static_gm_us"] == pytest.approx(19.61)
    assert result["reff_kohm"] == pytest.approx(102.0, rel=1e-3)


def test_full_static_step_taken_for_half_fails():
    values = bench(5e-9)
    values["switched_signal_na"] = values["switched_zero_na"] - 2 * (values["switched_zero_na"] - values["switched_signal_na"])
    with pytest.raises(ValueError):
        figures(values)


def test_swapped_sign_fails():
    values = bench(5e-9)
    values["static_a_na"], values["static_b_na"] = values["static_b_na"], values["static_a_na"]
    with pytest.raises(ValueError):
        figures(values)


def test_switched_sign_swapped_fails():
    values = bench(5e-9)
    values["switched_signal_na"] = 2 * values["switched_zero_na"] - values["switched_signal_na"]
    with pytest.raises(ValueError):
        figures(values)


def test_missing_figure_fails():
    values = bench(5e-9)
    del values["switched_zero_na"]
    with pytest.raises(ValueError):
        figures(values)
