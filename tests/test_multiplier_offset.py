import pytest

from measure.multiplier_offset import current, summary


def test_current_is_signed_in_amperes():
    assert current({"p_current_na": -1.5, "p_offset_na": 1.5}) == pytest.approx(-1.5e-9)


def test_magnitude_off_by_two_fails():
    with pytest.raises(ValueError):
        current({"p_current_na": -1.5, "p_offset_na": 3.0})


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        current({"p_offset_na": 1.5})


def test_known_sigma_in_either_order():
    for currents in ([1e-9, -1e-9, 3e-9, -3e-9], [-3e-9, 3e-9, -1e-9, 1e-9]):
        figures = summary(currents)
        assert figures["sigma"] == pytest.approx(5 ** 0.5 * 1e-9)
        assert figures["mean"] == pytest.approx(0.0, abs=1e-18)
        assert figures["worst"] == pytest.approx(3e-9)


def test_one_seed_fails():
    with pytest.raises(ValueError):
        summary([1e-9])


def test_chopped_amplitude_in_amperes():
    from measure.multiplier_offset import chopped
    assert chopped({"p_chopped_na": 48.0}) == pytest.approx(48e-9)
    with pytest.raises(ValueError):
        chopped({"p_current_na": 1.0})


def test_unknown_corner_fails():
    from measure.multiplier_block import header
    with pytest.raises(ValueError):
        header("nominal")


def test_printed_digits_may_differ():
    assert current({"p_current_na": -1.69186, "p_offset_na": 1.691858}) == pytest.approx(-1.69186e-9)
