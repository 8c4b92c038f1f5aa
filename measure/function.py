import numpy as np

from measure.channel import SETTLING_LAG, SETTLING_TOLERANCE, integrator_tau
from measure.data import read_columns, run_folder
from measure.signal import REFERENCE_PERIOD, endpoint_line, period_mean, settling_residual

CURRENTS = {"5u": 5e-6, "20u": 20e-6, "30u": 30e-6}


def capture(path, tau):
    """Period means of one function run: VOUT, supply, and VDD power less the sensor's share; how
    far an approach with the integrator's tau still has to go from VOUT's mean, read from two
    period means SETTLING_LAG apart; and over the last period the output ripple and the TIA's
    largest swing from mid-rail."""
    columns = read_columns(path, 8)
    time, vout, vdd, supply, sensor, vmid, tia_out, vmid_pin = columns.T
    last = time >= time[-1] - REFERENCE_PERIOD
    supply_current = -period_mean(time, supply)
    # the sensor current comes from VDD through the TIA in phase A and from VMID in phase B
    sensor_from_vdd = period_mean(time, sensor) + period_mean(time, vmid)
    mean_vdd = period_mean(time, vdd)
    return {
        "vout": period_mean(time, vout),
        "residual": settling_residual(time, vout, tau, SETTLING_LAG),
        "power": mean_vdd * (supply_current - sensor_from_vdd),
        "ripple": np.ptp(vout[last]),
        "swing": np.max(np.abs(tia_out[last] - vmid_pin[last])),
    }


def figures(captures):
    """Gain from 5 and 20 uA, intercept at zero current, active power at 20 uA. A capture still
    further from its final value than the settling tolerance fails the bench."""
    unsettled = [f"{name} {capture['residual'] * 1e3:.3f} mV" for name, capture in captures.items()
                 if abs(capture["residual"]) > SETTLING_TOLERANCE]
    if unsettled:
        raise ValueError(f"captures not settled within {SETTLING_TOLERANCE * 1e3:g} mV: {', '.join(unsettled)}")
    slope, intercept = endpoint_line(
        (CURRENTS["5u"], captures["5u"]["vout"]), (CURRENTS["20u"], captures["20u"]["vout"]))
    return {
        "gain_mv_per_ua": slope * 1e-3,
        "intercept_v": intercept,
        "vout_5u_v": captures["5u"]["vout"],
        "vout_20u_v": captures["20u"]["vout"],
        "vout_30u_v": captures["30u"]["vout"],
        "active_mw": captures["20u"]["power"] * 1e3,
        "tia_swing_v": captures["30u"]["swing"],
        "ripple_mv": captures["30u"]["ripple"] * 1e3,
        "settle_mv": max(abs(capture["residual"]) for capture in captures.values()) * 1e3,
    }


def main():
    folder = run_folder()
    captures = {name: capture(folder / f"function_{name}.txt", integrator_tau()) for name in CURRENTS}
    for name, value in figures(captures).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
