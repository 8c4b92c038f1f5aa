from model import trim_yield


def test_the_interval_holds_the_share_and_narrows_with_draws():
    errors = [0.1] * 145 + [0.6] * 55
    low, high = trim_yield.interval_pct(errors)
    assert low < 72.5 < high
    assert 65 < low and high < 79
    wide_low, wide_high = trim_yield.interval_pct(errors[::10])
    assert wide_high - wide_low > high - low
