import numpy as np

from measure.data import read_columns, run_folder
from measure.signal import REFERENCE_PERIOD, endpoint_line, period_mean

CURRENTS = {"5u": 5e-6, "20u": 20e-6, "30u": 30e-6}


def capture(path):
    """Period means of one function run: VOUT, supply, and VDD power less the sensor's share;
    and over the last period the output ripple and the TIA's largest swing from mid-rail."""
    columns = read_columns(path, 8)
    time, vout, vdd, supply, sensor, vmid, tia_out, vmid_pin = columns.T
    last = time >= time[-1] - REFERENCE_PERIOD
    supply_current = -period_mean(time, supply)
    # the sensor current comes from VDD through the TIA in phase A and from VMID in phase B
    sensor_from_vdd = period_mean(time, sensor) + period_mean(time, vmid)
    mean_vdd = period_mean(time, vdd)
    return {
        "vout": period_mean(time, vout),
        "power": mean_vdd * (supply_current - sensor_from_vdd),
        "ripple": np.ptp(vout[last]),
        "swing": np.max(np.abs(tia_out[last] - vmid_pin[last])),
    }


def figures(captures):
    """Gain from 5 and 20 uA, intercept at zero current, active power at 20 uA."""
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
    }


def main():
    folder = run_folder()
    captures = {name: capture(folder / f"function_{name}.txt") for name in CURRENTS}
    for name, value in figures(captures).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
