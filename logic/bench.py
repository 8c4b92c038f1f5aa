"""Self-checking bench of the sequencer in Icarus (d_cosim) with the channel's Verilog-A model:
several wake-ups, each judged by the REF edges at which HOLD falls and READY rises and by VOUT at
READY. Prints failures, the number of checks that failed."""
from dataclasses import dataclass, field

import numpy as np

from logic.icarus import compiled, counts
from measure.data import read_columns, run_folder
from model.evaluate import VMID, VWE, bits
from measure.spice import run
from model.spice import OSDI

SUPPLY = 1.8
PERIOD = 10e-6
EDGE = 2e-9
CURRENT = 30e-6
GAIN_CODE = 12
OFFSET_CODE = 16
TOLERANCE = 0.005
# EN moves a third of a period after a REF edge, far from any flip-flop's window
PHASE = PERIOD / 3


@dataclass
class Stimulus:
    """REF's rising edges and EN's stretches high as (rise, fall)."""
    edges: list = field(default_factory=list)
    enabled: list = field(default_factory=list)
    time: float = 0.0

    def run(self, cycles):
        self.edges += [self.time + PERIOD * (index + 1) for index in range(cycles)]
        self.time += PERIOD * cycles

    def stop(self, cycles):
        self.time += PERIOD * cycles

    def enable(self, cycles):
        self.enabled.append((self.time + PHASE, None))
        self.run(cycles)

    def disable(self, cycles):
        rise, _ = self.enabled[-1]
        self.enabled[-1] = (rise, self.time + PHASE)
        self.run(cycles)


def wake_ups(hold, ready):
    stimulus = Stimulus()

    # from power-down, long enough for VOUT's final value
    stimulus.run(3)
    stimulus.enable(ready + 40)
    stimulus.disable(5)

    # EN drops during the hold
    stimulus.enable(hold // 2)
    stimulus.disable(3)
    stimulus.enable(ready + 10)
    stimulus.disable(5)

    # EN drops during the wait
    stimulus.enable((hold + ready) // 2)
    stimulus.disable(3)
    stimulus.enable(ready + 10)
    stimulus.disable(5)

    # REF stops during the hold, during the wait and after READY
    stimulus.enable(hold // 2)
    stimulus.stop(10)
    stimulus.run((ready - hold) // 2 + hold - hold // 2)
    stimulus.stop(10)
    stimulus.run(ready - (ready - hold) // 2 - hold + 5)
    stimulus.stop(10)
    stimulus.run(5)
    stimulus.disable(3)
    return stimulus


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def ref_points(stimulus):
    """REF high for the first half of each period after a rising edge; low through each stop."""
    points = [(0.0, 0.0)]
    for edge in stimulus.edges:
        points += [(edge, 0.0), (edge + EDGE, SUPPLY),
                   (edge + PERIOD / 2, SUPPLY), (edge + PERIOD / 2 + EDGE, 0.0)]
    return points


def en_points(stimulus):
    points = [(0.0, 0.0)]
    for rise, fall in stimulus.enabled:
        points += [(rise, 0.0), (rise + EDGE, SUPPLY)]
        if fall is not None:
            points += [(fall, SUPPLY), (fall + EDGE, 0.0)]
    return points


def deck(program, stimulus):
    codes = " ".join(bits(GAIN_CODE) + bits(OFFSET_CODE))
    return [
        "* logic_bench: the sequencer in Icarus with the channel's model",
        f"vdd VDD 0 {SUPPLY:g}", f"vhigh high 0 {SUPPLY:g}", "vlow low 0 0",
        f"vmid VMID 0 {VMID:g}", f"vwe VWE 0 {VWE:g}",
        f"ven EN 0 {pwl(en_points(stimulus))}",
        f"vref REF 0 {pwl(ref_points(stimulus))}",
        # the electrode as a resistor, so WE rests at VSS in power-down
        f"rsensor WE 0 {VWE / CURRENT:g}",
        "nchannel VDD 0 VMID VWE EN HOLD " + codes + " WE VOUT channel",
        ".model channel concorr_model",
        # reset_b follows EN here; in the macro wake_reset holds it low while EN is low and VDDL is not valid
        "areceive [REF EN] [ref_event en_event] receiver",
        f".model receiver adc_bridge in_low={SUPPLY / 2:g} in_high={SUPPLY / 2:g}",
        "asequencer [ref_event en_event] [hold_event ready_event] sequencer",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{program}"]',
        "adrive [hold_event ready_event] [HOLD READY] driver",
        f".model driver dac_bridge out_low=0 out_high={SUPPLY:g} t_rise=1n t_fall=1n",
        "chold HOLD 0 20f", "cready READY 0 20f",
        ".control", f"pre_osdi {OSDI}",
        f"tran 0.1u {stimulus.time:.9g} 0 0.5u",
        "wrdata logic_bench.txt v(EN) v(HOLD) v(READY) v(VOUT)",
        ".endc", ".end"]


def crossings(time, value, level):
    """Times at which value crosses level, and whether each one rises."""
    above = value > level
    indices = np.nonzero(above[:-1] != above[1:])[0]
    share = (level - value[indices]) / (value[indices + 1] - value[indices])
    return time[indices] + share * (time[indices + 1] - time[indices]), above[indices + 1]


def checks(stimulus, hold, ready, time, signals):
    """Each check as (description, passed)."""
    results = []
    edges = np.array(stimulus.edges)
    level = SUPPLY / 2
    moves = {name: crossings(time, signals[name], level) for name in ("HOLD", "READY")}
    ends = [fall if fall is not None else stimulus.time for _, fall in stimulus.enabled]

    final = np.interp(ends[0], time, signals["VOUT"])
    for (rise, _), end in zip(stimulus.enabled, ends):
        counted = edges[(edges > rise) & (edges < end)]
        for name, cycle, direction in (("HOLD", hold, False), ("READY", ready, True)):
            times, rising = moves[name]
            inside = (times > rise) & (times < end)
            seen = [(int(np.sum(counted < moment)), bool(up)) for moment, up in zip(times[inside], rising[inside])]
            expected = [(cycle, direction)] if len(counted) >= cycle else []
            results.append((f"{name} in the wake-up at {rise * 1e6:.1f} us: edge and direction "
                            f"{expected}, seen {seen}", seen == expected))
            if name == "READY" and expected and seen == expected:
                moment = times[inside][0]
                error = abs(np.interp(moment, time, signals["VOUT"]) - final) / final
                results.append((f"VOUT at READY {moment * 1e6:.1f} us is {100 * error:.3f}% from final",
                                error <= TOLERANCE))

    # d_cosim passes the outputs of the reset at time 0 on with the first input event, REF's first edge
    starts = [stimulus.edges[0] + 0.1e-6] + [end + 0.1e-6 for end in ends]
    rises = [rise for rise, _ in stimulus.enabled] + [stimulus.time]
    for start, stop in zip(starts, rises):
        window = (time > start) & (time < stop)
        settled = bool(np.all(signals["HOLD"][window] > level) and np.all(signals["READY"][window] < level))
        results.append((f"HOLD high and READY low from {start * 1e6:.1f} to {stop * 1e6:.1f} us", settled))
    return results


def main():
    folder = run_folder()
    hold, ready = counts()
    stimulus = wake_ups(hold, ready)
    program = compiled(folder, "sequencer")
    # ngspice folds the case of a .model line, path and all, so the program is named from the run folder
    log = run(folder, "logic_bench", deck(program.name, stimulus))
    if "Unable to open input file" in log:
        raise RuntimeError("the co-simulator could not open the sequencer's program")
    data = read_columns(folder / "logic_bench.txt", 8)
    time = data[:, 0]
    signals = dict(zip(("EN", "HOLD", "READY", "VOUT"), data[:, 1::2].T))
    results = checks(stimulus, hold, ready, time, signals)
    for description, passed in results:
        print(("pass: " if passed else "FAIL: ") + description)
    print(f"{len(results)} checks, HOLD_CYCLES {hold}, READY_CYCLES {ready}")
    print(f"failures = {sum(not passed for _, passed in results)}")


if __name__ == "__main__":
    main()
