"""Block simulations behind the model's parameters, and the measurements that read them."""
from pathlib import Path

import numpy as np

from measure.data import printed, read_columns
from measure.signal import REFERENCE_PERIOD
from measure.spice import run
from model.spice import ROOT

CODES = range(32)
CENTRE_OFFSET_CODE = 16

# the architecture's nominal ladder step, 0.013 of Rk at ratio 1, is one string unit
NOMINAL_STEP = 0.013
STRING_UNITS = 97
LADDER_CURRENT = 15e-6

# TAP above VMID over which the multiplier's compression is fitted; 30 uA at the largest Rk is 0.32 V
TAP_RANGE = 0.35

# VOUT range over which R3 is fitted, inside the op-amp's swing
FIT_LOW, FIT_HIGH = 0.2, 1.45

FRONT_END_CURRENTS = (5e-6, 15e-6, 30e-6)
FRONT_END_RECORD = 31e-6
FRONT_END_PERIODS = 2

# TAP squares above VMID for the multiplier under M and MB; 30 uA at the centre code is 0.26 V
EDGE_AMPLITUDES = (0.1, 0.2, 0.3)
EDGE_RECORD = 43e-6
EDGE_PERIODS = 3
EDGE_STEP = 20e-9
# reltol 1e-3 to 1e-5 and steps of 20 or 50 ns moved tau_l by 0.03 ns at most
EDGE_OPTIONS = ".options reltol=1e-4"

# eta of the loads outside this range is a wrong record, not a slow load: an inverted M gives -1
LOAD_ETA_RANGE = (0.8, 1.01)


def ladder(taps, strings):
    """ladder_unit (Rk at ratio 1, one string unit over the nominal step), ladder_base and
    ladder_step from the tap and string resistance of each code."""
    if sorted(taps) != list(CODES) or sorted(strings) != list(CODES):
        raise ValueError("the ladder needs the tap and string resistance of all 32 codes")
    resistance = np.array([taps[code] for code in CODES])
    if not np.all(resistance > 0) or not np.all(np.diff(resistance) > 0):
        raise ValueError("the tap resistance must be positive and rise with the code")
    step, base = np.polyfit(np.array(CODES, dtype=float), resistance, 1)
    unit = np.mean([strings[code] for code in CODES]) / STRING_UNITS / NOMINAL_STEP
    return {"ladder_unit": unit, "ladder_base": base / unit, "ladder_step": step / unit}


def multiplier(tap, drawn_a, drawn_b):
    """reff (Gm = 2 / reff) and compression from the current drawn out of P in phase a against TAP
    above VMID, and the standing current drawn at TAP = VMID, the mean of both phases. The degenerated
    pair's transfer is odd, so the signal is fitted from zero with a linear and a cubic term; a
    quadratic with a free constant, which the model dropped, put the model above the sweep at low TAP."""
    tap, drawn_a, drawn_b = (np.asarray(values, dtype=float) for values in (tap, drawn_a, drawn_b))
    if tap.size < 5 or tap.shape != drawn_a.shape or tap.shape != drawn_b.shape:
        raise ValueError("the multiplier sweep needs five or more points in both phases")
    if abs(tap[0]) > 1e-9 or not np.all(np.diff(tap) > 0) or tap[-1] < TAP_RANGE - 1e-9:
        raise ValueError(f"the multiplier sweep must rise from VMID to {TAP_RANGE} V above it")
    inside = tap <= TAP_RANGE + 1e-9
    signal_a = drawn_a - drawn_a[0]
    signal_b = drawn_b - drawn_b[0]
    basis = np.column_stack([tap[inside], tap[inside] ** 3])
    (linear, cubic), *_ = np.linalg.lstsq(basis, signal_a[inside], rcond=None)
    if not linear > 0 or not np.all(signal_b[1:] < 0):
        raise ValueError("phase a must draw and phase b push current out of P as TAP rises")
    return {"reff": 2 / linear, "compression": -cubic / linear,
            "standing_current": 0.5 * (drawn_a[0] + drawn_b[0])}


def integrator(current, vout, zero_low, zero_high, vmid_low, vmid_high, frequency, real, imaginary, supply):
    """r3, intercept_ratio, the op-amp's own offset at VOUT, tau, and the output range, from the DC
    sweep of the current drawn out of P, VOUT at zero current at two VMID levels and the .ac response."""
    current, vout = np.asarray(current, dtype=float), np.asarray(vout, dtype=float)
    inside = (vout > FIT_LOW) & (vout < FIT_HIGH)
    if np.count_nonzero(inside) < 5:
        raise ValueError("the integrator sweep holds fewer than five points inside the output range")
    r3, _ = np.polyfit(current[inside], vout[inside], 1)
    if not r3 > 0:
        raise ValueError("VOUT must rise with the current drawn out of P")
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    taus = -np.asarray(imaginary, dtype=float) / (omega * np.asarray(real, dtype=float))
    if taus.size == 0 or not np.all(taus > 0) or np.ptp(taus) > 0.05 * np.mean(taus):
        raise ValueError(f"the .ac response does not give one time constant: {taus}")
    ratio = (zero_high - zero_low) / (vmid_high - vmid_low)
    return {"r3": r3, "intercept_ratio": ratio, "integrator_offset": zero_low - ratio * vmid_low,
            "tau": float(np.mean(taus)), "vout_floor": float(vout.min()),
            "vout_headroom": supply - float(vout.max())}


def offset_dac(into):
    """dac_step, the current into P per code, and the current into P at the centre code."""
    if sorted(into) != list(CODES):
        raise ValueError("the DAC needs the current of all 32 codes")
    current = np.array([into[code] for code in CODES])
    step, _ = np.polyfit(np.array(CODES, dtype=float), current, 1)
    if not step > 0:
        raise ValueError("the DAC's current into P must rise with the code")
    return {"dac_step": step, "dac_zero_current": into[CENTRE_OFFSET_CODE]}


def last_periods(time, phase, threshold, periods, period):
    """Sample times of the last whole periods and whether M is high at each."""
    time = np.asarray(time, dtype=float)
    start = time[-1] - periods * period
    if time.size < 100 or start < time[0] or not np.all(np.diff(time) > 0):
        raise ValueError(f"the record must hold {periods} periods of rising samples")
    grid = np.concatenate(([start], time[time > start]))
    high = np.interp(grid, time, np.asarray(phase, dtype=float)) > threshold
    if np.all(high) or not np.any(high):
        raise ValueError("M never switches in the record")
    return grid, high


def correlated(time, tap, vmid, phase, drawn, threshold, periods=FRONT_END_PERIODS, period=REFERENCE_PERIOD):
    """Means over the last whole periods of TAP - VMID weighted +1 while M is high (phase a) and -1
    while it is low, and of the current drawn out of P."""
    grid, high = last_periods(time, phase, threshold, periods, period)
    sign = np.where(high, 1.0, -1.0)
    signal = np.interp(grid, time, np.asarray(tap) - np.asarray(vmid))
    span = grid[-1] - grid[0]
    return (np.trapezoid(sign * signal, grid) / span,
            np.trapezoid(np.interp(grid, time, drawn), grid) / span)


def static_prediction(sweep, time, tap, vmid, phase, drawn, threshold, periods=EDGE_PERIODS,
                      period=REFERENCE_PERIOD):
    """Means over the last whole periods of the current drawn out of P and of the current that the
    static sweeps (tap above VMID, drawn in phase a, drawn in phase b) give for the recorded TAP and
    M; below VMID the static curves hold their values at VMID."""
    swept, drawn_a, drawn_b = (np.asarray(values, dtype=float) for values in sweep)
    if not all(np.all(np.isfinite(values)) for values in (time, tap, vmid, phase, drawn)):
        raise ValueError("the record holds a number that is not finite")
    grid, high = last_periods(time, phase, threshold, periods, period)
    above = np.interp(grid, time, np.asarray(tap) - np.asarray(vmid))
    if above.max() > swept[-1]:
        raise ValueError(f"TAP rises {above.max():.3f} V above VMID, beyond the static sweep")
    static = np.where(high, np.interp(above, swept, drawn_a), np.interp(above, swept, drawn_b))
    span = grid[-1] - grid[0]
    return (np.trapezoid(static, grid) / span,
            np.trapezoid(np.interp(grid, time, drawn), grid) / span)


def load_pole(predicted, drawn, period=REFERENCE_PERIOD):
    """tau_l from the current drawn out of P against the static prediction over the TAP amplitudes,
    the loads' eta being the slope (so a standing current or charge injection does not count). Between the
    choppers the signal is a square, so the loads lose tau_l at each edge as the TIA loses tau_f."""
    predicted, drawn = np.asarray(predicted, dtype=float), np.asarray(drawn, dtype=float)
    if predicted.size < 3 or predicted.shape != drawn.shape:
        raise ValueError("tau_l needs three or more TAP amplitudes")
    if not np.all(np.diff(predicted) > 0):
        raise ValueError("the static prediction must rise with the TAP amplitude")
    slope, offset = np.polyfit(predicted, drawn, 1)
    low, high = LOAD_ETA_RANGE
    if not low < slope < high:
        raise ValueError(f"eta of the loads {slope:.4f} is outside {low} to {high}")
    return {"tau_l": (1 - slope) * period / 4, "load_eta": slope, "load_offset": offset}


def edges(sweep, records, threshold, periods=EDGE_PERIODS):
    """tau_l from the multiplier's records (time, TAP, VMID, M, current drawn out of P), one a TAP
    amplitude, rising, against the static sweep."""
    predicted, drawn = [], []
    for record in records:
        time, tap, vmid, phase, current = read_columns(record, 5).T
        expected, mean = static_prediction(sweep, time, tap, vmid, phase, current, threshold, periods)
        predicted.append(expected)
        drawn.append(mean)
    return {**load_pole(predicted, drawn), "edge_predicted": predicted, "edge_drawn": drawn}


def transfer(tap, compression):
    """The multiplier's signal against TAP above VMID, over its slope at zero."""
    tap = np.asarray(tap, dtype=float)
    return tap * (1 - compression * tap ** 2)


def feedback_pole(amplitudes, correlations, drawn, compression=0.0, period=REFERENCE_PERIOD):
    """tau_f from the correlated TAP against its settled amplitude over the currents, eta / 2 being
    the slope (so an offset at TAP does not count); and the current drawn out of P at zero signal,
    from a line through the drawn current against the multiplier's transfer of the amplitude."""
    amplitudes, correlations, drawn = (np.asarray(values, dtype=float) for values in (amplitudes, correlations, drawn))
    if amplitudes.size < 3 or amplitudes.shape != correlations.shape or amplitudes.shape != drawn.shape:
        raise ValueError("tau_f needs three or more currents")
    if not np.all(amplitudes > 0):
        raise ValueError("TAP must rise above VMID in phase a")
    slope, offset = np.polyfit(amplitudes, correlations, 1)
    eta = 2 * slope
    if not 0.5 < eta <= 1:
        raise ValueError(f"eta {eta:.4f} is outside 0.5 to 1")
    _, zero_signal = np.polyfit(transfer(amplitudes, compression), drawn, 1)
    return {"tau_f": (1 - eta) * period / 4, "tap_offset": offset, "front_end_current": zero_signal,
            "tau_f_each": [(1 - 2 * c / a) * period / 4 for a, c in zip(amplitudes, correlations)]}


class Blocks:
    """Block decks on one header and one set of netlists, at a supply and temperature."""

    def __init__(self, folder, header, netlists, supply, temperature):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlists = [Path(netlist) for netlist in netlists]
        self.supply = supply
        self.temperature = temperature

    def deck(self, name, control=(), options=()):
        return ["* model block: " + name, f".include {self.header}",
                *(f".include {netlist}" for netlist in self.netlists),
                f".temp {self.temperature:g}", f".param vdd={self.supply:g}",
                f".include {ROOT}/benches/model_{name}.spice", *options, *control, ".end"]

    def run(self, name, analyses, control=(), options=()):
        return run(self.folder, f"model_{name}", self.deck(name, control, options),
                   self.temperature, analyses)

    def ladder(self):
        values = printed(self.run("ladder", len(CODES)))
        return ladder({code: values[f"tap_{code}"] for code in CODES},
                      {code: values[f"string_{code}"] for code in CODES})

    def multiplier_sweep(self):
        """TAP above VMID and the current drawn out of P with M held high and low."""
        self.run("multiplier", 2)
        phase_a = read_columns(self.folder / "multiplier_a.txt", 2)
        phase_b = read_columns(self.folder / "multiplier_b.txt", 2)
        if not np.array_equal(phase_a[:, 0], phase_b[:, 0]):
            raise ValueError("the multiplier's two sweeps differ in TAP")
        vmid = 0.9
        return phase_a[:, 0] - vmid, phase_a[:, 1], phase_b[:, 1]

    def multiplier(self):
        return multiplier(*self.multiplier_sweep())

    def multiplier_edges(self, sweep, amplitudes=EDGE_AMPLITUDES):
        """tau_l from transients of the multiplier under clock_gen's M and MB, against the sweep."""
        control = [EDGE_OPTIONS, ".control", "set wr_singlescale", "set numdgt=12"]
        for index, amplitude in enumerate(amplitudes):
            control += [f"alterparam amplitude={amplitude:g}", "reset",
                        "save v(TAP) v(VMID) v(M) i(vp)", f"tran {EDGE_STEP:g} {EDGE_RECORD:g}",
                        "let drawn = -i(vp)",
                        f"wrdata multiplier_edges_{index}.txt v(TAP) v(VMID) v(M) drawn"]
        control += [".endc"]
        self.run("multiplier_edges", len(amplitudes), control)
        return edges(sweep, [self.folder / f"multiplier_edges_{index}.txt" for index, _ in enumerate(amplitudes)],
                     self.supply / 2)

    def integrator(self):
        values = printed(self.run("integrator", 4))
        sweep = read_columns(self.folder / "integrator_dc.txt", 2)
        response = read_columns(self.folder / "integrator_ac.txt", 3)
        return integrator(sweep[:, 0], sweep[:, 1], values["zero_low"], values["zero_high"], 0.9, 1.0,
                          response[:, 0], response[:, 1], response[:, 2], self.supply)

    def offset_dac(self):
        values = printed(self.run("offset_dac", len(CODES)))
        return offset_dac({code: values[f"into_{code}"] for code in CODES})

    def front_end(self, gain_code, sweep, currents=FRONT_END_CURRENTS):
        """tau_f from TAP alone; and tau_l once more, from the same records against the sweep, as a
        check of the multiplier's own deck at the TIA's TAP."""
        control = [".options klu", ".control", "set wr_singlescale", "set numdgt=12",
                   f"alterparam code={gain_code}"]
        for index, current in enumerate(currents):
            control += [f"alterparam isig={current:g}",
                        f"alterparam ref_level={self.supply:g}", "reset", "op",
                        f"let high_{index} = v(TAP) - v(VMID)", f"print high_{index}",
                        "alterparam ref_level=0", "reset", "op",
                        f"let low_{index} = v(TAP) - v(VMID)", f"print low_{index}",
                        "reset", "save v(TAP) v(VMID) v(M) i(vp)",
                        f"tran 10n {FRONT_END_RECORD:g}",
                        "let drawn = -i(vp)",
                        f"wrdata front_end_{index}.txt v(TAP) v(VMID) v(M) drawn"]
        control += [".endc"]
        values = printed(self.run("front_end", 3 * len(currents), control))
        amplitudes, correlations, drawn = [], [], []
        for index, _ in enumerate(currents):
            record = read_columns(self.folder / f"front_end_{index}.txt", 5)
            time, tap, vmid, phase, current = record.T
            correlation, mean = correlated(time, tap, vmid, phase, current, self.supply / 2)
            amplitudes.append(values[f"high_{index}"] - values[f"low_{index}"])
            correlations.append(correlation)
            drawn.append(mean)
        check = edges(sweep, [self.folder / f"front_end_{index}.txt" for index, _ in enumerate(currents)],
                      self.supply / 2, FRONT_END_PERIODS)
        compression = multiplier(*sweep)["compression"]
        return {**feedback_pole(amplitudes, correlations, drawn, compression), "tau_l_check": check["tau_l"]}
