"""Operating points of the compiled model: many cases in one ngspice run, one instance each."""
from dataclasses import dataclass

from measure.data import printed
from measure.spice import run
from model.spice import OSDI
from trim.codes import HIGH_CURRENT, LOW_CURRENT, pick_codes

# parameters of the model, in the order the bench prints them
PARAMETERS = ("ladder_unit", "ladder_base", "ladder_step", "tau_f", "tau_l", "reff", "compression",
              "r3", "intercept_ratio", "offset", "tau", "dac_step", "vout_floor", "vout_headroom")

VMID = 0.9
VWE = 0.65


@dataclass(frozen=True)
class Case:
    parameters: int
    gain_code: int
    offset_code: int
    current: float


def bits(code):
    if not 0 <= code <= 31 or code != int(code):
        raise ValueError(f"code {code} is not 0 to 31")
    return ["high" if int(code) >> bit & 1 else "low" for bit in range(5)]


def deck(parameter_sets, cases, supply):
    lines = ["* concorr model operating points", f"vdd VDD 0 {supply:g}", "vhigh high 0 {:g}".format(supply),
             "vlow low 0 0", f"vmid VMID 0 {VMID:g}", f"vwe VWE 0 {VWE:g}"]
    for index, parameters in enumerate(parameter_sets):
        missing = [name for name in PARAMETERS if name not in parameters]
        if missing:
            raise ValueError(f"parameter set {index} lacks {', '.join(missing)}")
        values = " ".join(f"{name}={parameters[name]:.10g}" for name in PARAMETERS)
        lines.append(f".model channel_{index} concorr_model {values}")
    for index, case in enumerate(cases):
        if not 0 <= case.parameters < len(parameter_sets):
            raise ValueError(f"case {index} names parameter set {case.parameters}")
        pins = " ".join(bits(case.gain_code) + bits(case.offset_code))
        lines += [f"n{index} VDD 0 VMID VWE high low {pins} we_{index} vout_{index} channel_{case.parameters}",
                  f"isensor_{index} we_{index} 0 {case.current:g}"]
    lines += [".control", f"pre_osdi {OSDI}", "set numdgt=12", "op"]
    names = [f"v(vout_{index})" for index in range(len(cases))]
    for start in range(0, len(names), 20):
        lines.append("print " + " ".join(names[start:start + 20]))
    lines += [".endc", ".end"]
    return lines


def outputs(folder, parameter_sets, cases, supply, name="model"):
    """VOUT of each case, the period mean that the model predicts."""
    if not OSDI.is_file():
        raise FileNotFoundError(f"no compiled model {OSDI}; run make model")
    if not cases:
        return []
    values = printed(run(folder, name, deck(parameter_sets, cases, supply)))
    return [values[f"v(vout_{index})"] for index in range(len(cases))]


class Missing(Exception):
    pass


def trims(folder, parameter_sets, supply, name="model_trim"):
    """pick_codes on the model for each parameter set. Each round replays every trim from the
    captures known so far and evaluates, in one ngspice run, the captures that the trims ask for next."""
    known = {}
    results = [None] * len(parameter_sets)
    for round_number in range(10):
        wanted = set()
        for index, _ in enumerate(parameter_sets):
            if results[index] is not None:
                continue

            def measure(gain_code, offset_code, index=index):
                key = (index, gain_code, offset_code)
                if key not in known:
                    wanted.add(key)
                    raise Missing
                return known[key]
            try:
                results[index] = pick_codes(measure)
            except Missing:
                pass
        if not wanted:
            return results
        keys = sorted(wanted)
        cases = [Case(index, gain, offset, current) for index, gain, offset in keys
                 for current in (LOW_CURRENT, HIGH_CURRENT)]
        values = outputs(folder, parameter_sets, cases, supply, f"{name}_{round_number}")
        for number, key in enumerate(keys):
            known[key] = [(LOW_CURRENT, values[2 * number]), (HIGH_CURRENT, values[2 * number + 1])]
    raise RuntimeError("the trims on the model did not finish in 10 rounds")
