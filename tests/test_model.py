import numpy as np
import pytest

from measure import data
from model import blocks, evaluate, linearity, trim_yield

CODES = range(32)


def ladder_resistances(unit=8.5e3, base=0.84, step=0.013):
    taps = {code: unit * (base + step * code) for code in CODES}
    strings = {code: unit * blocks.NOMINAL_STEP * blocks.STRING_UNITS for code in CODES}
    return taps, strings


def test_ladder_gives_its_line():
    values = blocks.ladder(*ladder_resistances(unit=9e3, base=0.85, step=0.012))
    assert values["ladder_unit"] == pytest.approx(9e3)
    assert values["ladder_base"] == pytest.approx(0.85)
    assert values["ladder_step"] == pytest.approx(0.012)


def test_ladder_with_a_missing_or_falling_code_fails():
    taps, strings = ladder_resistances()
    with pytest.raises(ValueError):
        blocks.ladder({code: taps[code] for code in range(31)}, strings)
    taps[5], taps[6] = taps[6], taps[5]
    with pytest.raises(ValueError):
        blocks.ladder(taps, strings)


def multiplier_sweep(reff=102e3, compression=0.1, standing=2e-9):
    tap = np.arange(0, 0.41, 0.01)
    signal = 2 / reff * tap * (1 - compression * tap ** 2)
    return tap, standing + signal, standing - signal


def test_multiplier_gives_reff_and_compression():
    values = blocks.multiplier(*multiplier_sweep(reff=80e3, compression=0.1, standing=2e-9))
    assert values["reff"] == pytest.approx(80e3, rel=1e-6)
    assert values["compression"] == pytest.approx(0.1, rel=1e-6)
    assert values["standing_current"] == pytest.approx(2e-9)


def test_multiplier_keeps_the_odd_transfer_at_low_tap():
    # a degenerated pair's odd transfer, known at 44 mV: the fit holds it within 0.01 %
    tap, drawn_a, drawn_b = multiplier_sweep(reff=93e3, compression=0.11)
    values = blocks.multiplier(tap, drawn_a, drawn_b)
    expected = 2 / 93e3 * 0.044 * (1 - 0.11 * 0.044 ** 2)
    fitted = 2 / values["reff"] * blocks.transfer(0.044, values["compression"])
    assert fitted == pytest.approx(expected, rel=1e-4)
    assert blocks.transfer(0.3, 0.11) == pytest.approx(0.3 * (1 - 0.11 * 0.09))


def test_multiplier_with_swapped_phases_fails():
    tap, drawn_a, drawn_b = multiplier_sweep()
    with pytest.raises(ValueError):
        blocks.multiplier(tap, drawn_b, drawn_a)
    with pytest.raises(ValueError):
        blocks.multiplier(tap[:3], drawn_a[:3], drawn_b[:3])


def test_integrator_gives_r3_intercept_and_tau():
    current = np.arange(-1e-6, 5e-6, 0.02e-6)
    vout = np.clip(0.1 + 0.004 + 500e3 * current, 0.02, 1.75)
    frequency = np.array([1e3, 2e3, 3e3])
    tau = 60e-6
    response = -500e3 / (1 + 1j * 2 * np.pi * frequency * tau)
    values = blocks.integrator(current, vout, 0.104, 0.115111, 0.9, 1.0, frequency, response.real,
                               response.imag, 1.8)
    assert values["r3"] == pytest.approx(500e3, rel=1e-6)
    assert values["intercept_ratio"] == pytest.approx(0.11111, rel=1e-4)
    assert values["integrator_offset"] == pytest.approx(0.004, abs=1e-5)
    assert values["tau"] == pytest.approx(tau)
    assert values["vout_floor"] == pytest.approx(0.02)
    assert values["vout_headroom"] == pytest.approx(0.05)


def test_integrator_with_two_time_constants_fails():
    current = np.arange(-1e-6, 5e-6, 0.02e-6)
    vout = 0.1 + 500e3 * current
    with pytest.raises(ValueError):
        blocks.integrator(current, vout, 0.1, 0.111, 0.9, 1.0, [1e3, 3e3], [-1.0, -1.0], [-0.3, -0.3], 1.8)


def test_offset_dac_gives_its_step_and_centre():
    values = blocks.offset_dac({code: 8e-9 * (code - 16) + 1e-9 for code in CODES})
    assert values["dac_step"] == pytest.approx(8e-9)
    assert values["dac_zero_current"] == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        blocks.offset_dac({code: -8e-9 * code for code in CODES})


def first_order_record(tau_f, amplitude, offset=0.0, periods=4, period=10e-6):
    """TAP of a first-order TIA, high in phase a, with M high in phase a."""
    time = np.linspace(0, periods * period, periods * 10000 + 1)
    phase = (time % period) < period / 2
    tap = np.zeros_like(time)
    for index in range(1, time.size):
        target = amplitude if phase[index - 1] else 0.0
        step = time[index] - time[index - 1]
        tap[index] = target + (tap[index - 1] - target) * np.exp(-step / tau_f)
    return time, 0.9 + tap + offset, np.full_like(time, 0.9), np.where(phase, 1.8, 0.0), np.full_like(time, 1e-9)


def test_feedback_pole_from_correlated_records():
    amplitudes, correlations, drawn = [], [], []
    for amplitude in (0.05, 0.15, 0.3):
        time, tap, vmid, phase, current = first_order_record(120e-9, amplitude, offset=1e-4)
        correlation, mean = blocks.correlated(time, tap, vmid, phase, current, 0.9)
        amplitudes.append(amplitude)
        correlations.append(correlation)
        drawn.append(mean)
    values = blocks.feedback_pole(amplitudes, correlations, drawn)
    assert values["tau_f"] == pytest.approx(120e-9, rel=0.02)
    assert values["front_end_current"] == pytest.approx(1e-9)
    assert abs(values["tap_offset"]) < 1e-6


def test_correlation_with_m_inverted_fails():
    amplitudes, correlations = [], []
    for amplitude in (0.05, 0.15, 0.3):
        time, tap, vmid, phase, current = first_order_record(120e-9, amplitude)
        correlation, _ = blocks.correlated(time, tap, vmid, 1.8 - phase, current, 0.9)
        amplitudes.append(amplitude)
        correlations.append(correlation)
    with pytest.raises(ValueError):
        blocks.feedback_pole(amplitudes, correlations, [0, 0, 0])


def test_printed_reads_values_and_fails_on_garbage():
    assert data.printed("tap_3 = 9.1e3\nnoise\n  string_3 = 1e4\n") == {"tap_3": 9.1e3, "string_3": 1e4}
    with pytest.raises(ValueError):
        data.printed("tap_3 = 9.1e3\ntap_3 = 9.2e3\n")
    with pytest.raises(ValueError):
        data.printed("tap_3 = nine\n")


def test_code_bits_are_least_significant_first():
    assert evaluate.bits(6) == ["low", "high", "high", "low", "low"]
    with pytest.raises(ValueError):
        evaluate.bits(32)


def test_model_deck_needs_every_parameter():
    values = {name: 1.0 for name in evaluate.PARAMETERS}
    deck = evaluate.deck([values], [evaluate.Case(0, 12, 16, 5e-6)], 1.8)
    assert any(line.startswith(".model channel_0 concorr_model") for line in deck)
    del values["reff"]
    with pytest.raises(ValueError):
        evaluate.deck([values], [evaluate.Case(0, 12, 16, 5e-6)], 1.8)


def test_mismatch_header_switches_the_kit_and_seeds_it():
    header = "* typical\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = trim_yield.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert ".param MC_PR_SWITCH=0" in text
    with pytest.raises(ValueError):
        trim_yield.mismatch_header(text, 8)


def test_draws_repeat_with_their_seed_and_keep_unmatched_parameters():
    nominal = {name: 1.0 for name in evaluate.PARAMETERS}
    spread = {name: 0.01 for name in trim_yield.MISMATCHED}
    first, second = trim_yield.draws(nominal, spread, 50), trim_yield.draws(nominal, spread, 50)
    assert first == second
    assert all(draw["tau_f"] == 1.0 for draw in first)
    assert np.std([draw["reff"] for draw in first]) == pytest.approx(0.01, rel=0.3)


def test_within_counts_both_signs_and_fails_on_nan():
    assert trim_yield.within_pct([0.1, -0.6, 0.49, -0.2]) == pytest.approx(75)
    with pytest.raises(ValueError):
        trim_yield.within_pct([0.1, float("nan")])
    with pytest.raises(ValueError):
        trim_yield.within_pct([])


def linearity_log(currents=range(5, 31), deviation="0.0944"):
    points = [f"point {current} uA = {0.1 + 0.04 * current:.6f} V" for current in currents]
    return "\n".join([*points, f"linearity_pct_span = {deviation}", "gain_code = 13"]) + "\n"


def test_linearity_log_is_complete_only_with_every_point(tmp_path):
    (tmp_path / "whole.log").write_text(linearity_log())
    (tmp_path / "short.log").write_text(linearity_log(range(5, 30)))
    points, figures, complete = linearity.read_log(tmp_path / "whole.log")
    assert complete and points[30] == pytest.approx(1.3) and figures["linearity_pct_span"] == 0.0944
    assert not linearity.read_log(tmp_path / "short.log")[2]
    assert not linearity.read_log(tmp_path / "missing.log")[2]


def test_garbled_linearity_log_fails(tmp_path):
    (tmp_path / "garbled.log").write_text(linearity_log(deviation="0.09x4"))
    with pytest.raises(ValueError):
        linearity.read_log(tmp_path / "garbled.log")


def lag(signal, time, tau):
    """A first-order lag of the signal, each step's target held from the sample before."""
    out = np.zeros_like(signal)
    out[0] = signal[0]
    decay = np.exp(-np.diff(time) / tau)
    for index in range(1, time.size):
        out[index] = signal[index - 1] + (out[index - 1] - signal[index - 1]) * decay[index - 1]
    return out


GM, COMPRESSION = 2 / 102e3, 0.03


def static_sweep(standing_a=2e-9, standing_b=-1e-9):
    above = np.arange(0, 0.41, 0.01)
    signal = GM * above * (1 - COMPRESSION * above)
    return above, standing_a + signal, standing_b - signal


def multiplier_record(amplitude, tau_l, tau_tap=30e-9, periods=4, period=10e-6, step=1e-9):
    """TAP a lagged square above VMID, high while M is high; the loads lag the quad's output
    between the choppers, where it is the signal itself, and chopper 2 turns it back by M."""
    time = np.arange(0, periods * period + step / 2, step)
    high = (time % period) < period / 2
    sign = np.where(high, 1.0, -1.0)
    above = lag(np.where(high, amplitude, 0.0), time, tau_tap)
    signal = GM * above * (1 - COMPRESSION * above)
    between = lag(signal, time, tau_l) if tau_l > 0 else signal
    drawn = np.where(high, 2e-9, -1e-9) + sign * between
    return np.column_stack([time, 0.9 + above, np.full_like(time, 0.9), np.where(high, 1.8, 0.0), drawn])


def write_records(folder, tau_l, change=lambda record: record):
    paths = []
    for index, amplitude in enumerate((0.1, 0.2, 0.3)):
        path = folder / f"multiplier_edges_{index}.txt"
        np.savetxt(path, change(multiplier_record(amplitude, tau_l)))
        paths.append(path)
    return paths


def test_load_pole_from_a_lag_of_known_tau(tmp_path):
    values = blocks.edges(static_sweep(), write_records(tmp_path, 40e-9), 0.9)
    # the discrete lag, its target held from the sample before, adds one 1 ns step
    assert values["tau_l"] == pytest.approx(41e-9, rel=0.01)
    assert values["load_eta"] == pytest.approx(1 - 4 * values["tau_l"] / 10e-6)
    unlagged = blocks.edges(static_sweep(), write_records(tmp_path, 0.0), 0.9)
    assert abs(unlagged["tau_l"]) < 1e-9


def test_load_pole_with_m_inverted_or_current_doubled_fails(tmp_path):
    def inverted(record):
        record[:, 3] = 1.8 - record[:, 3]
        return record

    def doubled(record):
        record[:, 4] *= 2
        return record
    with pytest.raises(ValueError):
        blocks.edges(static_sweep(), write_records(tmp_path, 40e-9, inverted), 0.9)
    with pytest.raises(ValueError):
        blocks.edges(static_sweep(), write_records(tmp_path, 40e-9, doubled), 0.9)
    above, drawn_a, drawn_b = static_sweep()
    with pytest.raises(ValueError):
        blocks.edges((above, drawn_b, drawn_a), write_records(tmp_path, 40e-9), 0.9)


def test_missing_short_or_garbled_multiplier_record_fails(tmp_path):
    paths = write_records(tmp_path, 40e-9)
    with pytest.raises(FileNotFoundError):
        blocks.edges(static_sweep(), [*paths[:2], tmp_path / "absent.txt"], 0.9)
    with pytest.raises(ValueError):
        blocks.edges(static_sweep(), paths[:2], 0.9)
    lines = paths[1].read_text().splitlines()
    paths[1].write_text("\n".join(lines[:100] + [lines[100] + " 0.9"] + lines[101:]) + "\n")
    with pytest.raises(ValueError):
        blocks.edges(static_sweep(), paths, 0.9)
    np.savetxt(paths[1], multiplier_record(0.2, 40e-9, periods=2))
    with pytest.raises(ValueError):
        blocks.edges(static_sweep(), paths, 0.9)
    record = multiplier_record(0.2, 40e-9)
    record[5000, 4] = np.nan
    np.savetxt(paths[1], record)
    with pytest.raises(ValueError):
        blocks.edges(static_sweep(), paths, 0.9)


def test_eta_counts_both_losses():
    from model import bench
    values = {"tau_f": 100e-9, "tau_l": 5e-9}
    assert bench.eta(values) == pytest.approx(1 - 4 * 105e-9 / 10e-6)
    assert "tau_l" in evaluate.PARAMETERS
