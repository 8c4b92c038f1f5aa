import fcntl
import hashlib
import json
import sys

import numpy as np

from measure.channel import ROOT, Channel, Point
from measure.data import read_columns, run_folder
from measure.signal import first_crossing, period_mean, running_period_mean, settling_time
from trim.codes import HIGH_CURRENT, TARGET_GAIN, TARGET_INTERCEPT, Trim
from trim.transfer import corner, trim_channel

TOLERANCE = 0.005

# EN rises from a discharged VDDL, then drops for a short time, so that it rises again from a
# partly discharged VDDL with the cell partly relaxed
FIRST_RISE = 20e-6
AWAKE = 1.0e-3
ASLEEP = 10e-6
SECOND_RISE = FIRST_RISE + AWAKE + ASLEEP

# the first wake-up counts as one from a discharged VDDL only if VDDL is below this as EN rises
DISCHARGED = 0.1

# each wake-up is read against the period mean at its own end, 1 ms after EN, when VOUT has been
# within the tolerance for some 300 us; a clipped or wrong final level must fail, because a flat
# clipped output settles early
FINAL_WINDOW = 0.05
EXPECTED_FINAL = TARGET_INTERCEPT + TARGET_GAIN * HIGH_CURRENT

# the record's step, which caps the time step; REF's edges and the breakpoints of the macro bench
# resolve the switching. The swing after the hold is read from these samples and can miss an
# edge's peak by a few mV; the function bench's tia_swing resolves it.
STEP = 500e-9

# The trim is a production test with the specification's default cell, so the runs at both ends
# of rs at one corner trim alike; the first to start runs it and the other reads its codes. Its
# name is a hash of what the trim's decks read, the procedure's code among them.
TRIM_CELL = (1000.0, 20e-9)
TRIM_STORE = ROOT / "build/trim"
TRIM_INPUTS = ["netlist/readout.spice", "benches/sensor.spice", "benches/pins.spice", "benches/settled.spice",
               "trim/transfer.py", "trim/codes.py", "measure/channel.py", "measure/signal.py"]

PROBES = ["v(xchip.HOLD)", "v(READY)", "v(xchip.xreadout.OUT)", "v(VMID)", "v(xchip.VDDL)",
          "v(xchip.RESET_B)"]


def just_before(time, value, at):
    """value at the last sample before at."""
    earlier = np.asarray(time) < at
    if not np.any(earlier):
        raise RuntimeError(f"the record holds no sample before {at * 1e6:g} us")
    return float(np.asarray(value)[earlier][-1])


def wake(time, vout, hold, ready, swing, supply, rise, end):
    """Figures of one wake-up from EN rising at rise until end."""
    inside = (time >= rise) & (time <= end)
    time, vout, hold, ready, swing = time[inside], vout[inside], hold[inside], ready[inside], swing[inside]
    ends, means = running_period_mean(time, vout)
    final = means[-1]
    if abs(final - EXPECTED_FINAL) > FINAL_WINDOW:
        raise RuntimeError(f"final VOUT {final:.4f} V after EN at {rise * 1e6:g} us is not within "
                           f"{FINAL_WINDOW:g} V of {EXPECTED_FINAL:g} V")
    released = first_crossing(time, hold, supply / 2, start=rise, rising=False)
    ready_at = first_crossing(time, ready, supply / 2, start=rise)
    after = time >= released
    return {
        "wake_us": settling_time(ends, means, final, TOLERANCE, start=rise) * 1e6,
        "hold_us": (released - rise) * 1e6,
        "ready_us": (ready_at - rise) * 1e6,
        "ready_error_pct": abs(period_mean(time, vout, end=ready_at) - final) / final * 100,
        "tia_swing_after_hold_v": float(np.max(swing[after])),
        "final_v": final,
    }


def trim_name(channel):
    """The header without its comments and the run's rs, which the decks set again, the netlist,
    the cell and the trim's inputs."""
    digest = hashlib.sha256()
    header = [line for line in open(channel.header).read().splitlines()
              if not line.startswith("*") and not line.startswith(".param rs=")]
    digest.update("\n".join(header).encode())
    digest.update(open(channel.netlist, "rb").read())
    for name in TRIM_INPUTS:
        digest.update((ROOT / name).read_bytes())
    digest.update(f"{channel.rs:g} {channel.cdl:g}".encode())
    return digest.hexdigest()[:24]


def shared_trim(channel):
    """The trim's codes and lines, run here or read from the run that ran it first."""
    TRIM_STORE.mkdir(parents=True, exist_ok=True)
    name = trim_name(channel)
    stored = TRIM_STORE / f"{name}.json"
    with open(TRIM_STORE / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            record = json.loads(stored.read_text())
            print(f"trim codes read from the trim run by {record['folder']}")
            lines = {tuple(int(code) for code in key.split()): tuple(value) for key, value in record["lines"].items()}
            return Trim(record["gain_code"], record["offset_code"], lines)
        trim, _ = trim_channel(channel)
        lines = {f"{gain} {offset}": list(value) for (gain, offset), value in trim.lines.items()}
        stored.write_text(json.dumps({"folder": str(channel.folder), "gain_code": trim.gain_code,
                                      "offset_code": trim.offset_code, "lines": lines}))
        return trim


def main():
    folder = run_folder()
    (folder / "trim").mkdir(exist_ok=True)
    rs, cdl = TRIM_CELL
    trim = shared_trim(Channel(folder / "trim", rs=rs, cdl=cdl))
    channel = Channel(cdl=40e-9)
    supply, temperature = corner()

    # EN is low through the operating point, so VDDL is discharged and the floated cell relaxed
    fall = FIRST_RISE + AWAKE
    # nine digits: at six, 1.02 ms and 1.02 ms + 2 ns print alike, a PWL that ngspice warns of
    enable = (f"ven en_source 0 pwl(0 0 {FIRST_RISE:.9g} 0 {FIRST_RISE + 2e-9:.9g} {{vdd}} "
              f"{fall:.9g} {{vdd}} {fall + 2e-9:.9g} 0 {SECOND_RISE:.9g} 0 {SECOND_RISE + 2e-9:.9g} {{vdd}})")
    record = SECOND_RISE + AWAKE
    point = Point("wakeup", HIGH_CURRENT, trim.gain_code, trim.offset_code, record, EXPECTED_FINAL)
    path, = channel.run([point], supply, temperature, enable=enable, probes=PROBES, macro=True, step=STEP)
    time, vout, _, hold, ready, out, vmid, vddl, reset = read_columns(path, 3 + len(PROBES)).T

    asleep = (time > fall + 1e-6) & (time < SECOND_RISE)
    if not np.any(asleep):
        raise RuntimeError("the record holds no sample while EN is low")
    print(f"codes {trim.gain_code} and {trim.offset_code}; VDDL falls to {vddl[asleep].min():.3f} V "
          f"while EN is low for {ASLEEP * 1e6:g} us")
    first_vddl = just_before(time, vddl, FIRST_RISE)
    print(f"vddl_first_rise_v = {first_vddl:.4g}")
    print(f"vddl_second_rise_v = {just_before(time, vddl, SECOND_RISE):.4g}")
    if not first_vddl < DISCHARGED:
        print(f"error: VDDL is {first_vddl:.4g} V as EN first rises, not discharged (below {DISCHARGED:g} V)",
              file=sys.stderr)
        sys.exit(1)
    wakes = [wake(time, vout, hold, ready, np.abs(out - vmid), supply, rise, end)
             for rise, end in ((FIRST_RISE, fall), (SECOND_RISE, record))]
    for name, figures in zip(("discharged", "partly discharged"), wakes):
        print(f"from a {name} VDDL: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))

    # the worst of the two wake-ups is the figure
    for key in ("wake_us", "ready_us", "ready_error_pct", "tia_swing_after_hold_v"):
        print(f"{key} = {max(figures[key] for figures in wakes):.4g}")
    print(f"hold_us = {min(figures['hold_us'] for figures in wakes):.4g}")
    if any(figures["ready_error_pct"] > TOLERANCE * 100 for figures in wakes):
        print(f"error: READY rose before VOUT was within {TOLERANCE * 100:g} % of final", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
