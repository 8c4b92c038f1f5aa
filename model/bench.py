import os
import sys

from measure.channel import Channel, Point
from measure.data import run_folder
from measure.signal import REFERENCE_PERIOD
from model.blocks import EDGE_AMPLITUDES, Blocks, multiplier
from model.evaluate import PARAMETERS, Case, outputs, trims
from trim.transfer import corner, hold_for, initial_output, settled

AGREEMENT_CURRENTS = (5e-6, 15e-6, 30e-6)
SPAN = 1.0

# tau_f before the front end has run at the predicted code, the architecture's typical figure
FIRST_TAU_F = 119e-9
# tau_l of a parameter set made without the multiplier's transient, the unchopped multiplier's
FIRST_TAU_L = 0.0

# the transistors start from the model's prediction, which is taken to be within 10 mV
START_ERROR = (0.0, 0.01)


def eta(values, period=REFERENCE_PERIOD):
    """The share of the settled TAP that the correlator keeps, as the model computes it."""
    return 1 - 4 * (values["tau_f"] + values["tau_l"]) / period


def parameters(ladder, multiplier, integrator, dac, front_end=None, edges=None):
    """The model's parameters from the block measurements. The offset at VOUT gathers the op-amp's
    own offset, the current drawn out of P at zero signal and the DAC's current at the centre code.
    tau_f comes from TAP alone and tau_l from the current drawn against the recorded TAP, so neither
    loss counts twice."""
    drawn = front_end["front_end_current"] if front_end else multiplier["standing_current"]
    values = {**ladder, "reff": multiplier["reff"], "compression": multiplier["compression"],
              "tau_f": front_end["tau_f"] if front_end else FIRST_TAU_F,
              "tau_l": edges["tau_l"] if edges else FIRST_TAU_L,
              "offset": integrator["integrator_offset"] + integrator["r3"] * (drawn - dac["dac_zero_current"]),
              "dac_step": dac["dac_step"]}
    values.update({name: integrator[name] for name in
                   ("r3", "intercept_ratio", "tau", "vout_floor", "vout_headroom")})
    return values


def derive(blocks, folder, supply, log=print):
    """Block parameters with tau_l from the multiplier under M and MB, then tau_f from the front end
    at the gain code that the model predicts; the front end runs once more if tau_f moves the
    predicted code."""
    ladder, sweep = blocks.ladder(), blocks.multiplier_sweep()
    static, edges = multiplier(*sweep), blocks.multiplier_edges(sweep)
    log(f"multiplier under M and MB, TAP squares of {', '.join(f'{a:g}' for a in EDGE_AMPLITUDES)} V: drawn "
        + ", ".join(f"{current * 1e9:.2f}" for current in edges["edge_drawn"]) + " nA against "
        + ", ".join(f"{current * 1e9:.2f}" for current in edges["edge_predicted"])
        + f" nA from the static sweep; tau_l {edges['tau_l'] * 1e9:.2f} ns from the slope")
    integrator, dac = blocks.integrator(), blocks.offset_dac()
    values = parameters(ladder, static, integrator, dac, edges=edges)
    trim, = trims(folder, [values], supply, "model_trim_first")
    front_end = None
    for attempt in range(2):
        front_end = blocks.front_end(trim.gain_code, sweep)
        values = parameters(ladder, static, integrator, dac, front_end, edges)
        previous = trim.gain_code
        trim, = trims(folder, [values], supply, f"model_trim_{attempt}")
        log(f"front end at gain code {previous}: tau_f "
            + ", ".join(f"{tau * 1e9:.1f}" for tau in front_end["tau_f_each"])
            + f" ns at 5, 15 and 30 uA; {values['tau_f'] * 1e9:.2f} ns from the slope;"
            + f" tau_l {front_end['tau_l_check'] * 1e9:.2f} ns from its current drawn, a check")
        if trim.gain_code == previous:
            break
    else:
        log(f"note: the predicted gain code moved from {previous} to {trim.gain_code} after two front-end runs")
    log(f"the model's eta, 1 - 4 (tau_f + tau_l) / T, with tau_f {values['tau_f'] * 1e9:.2f} ns,"
        f" tau_l {values['tau_l'] * 1e9:.2f} ns and T {REFERENCE_PERIOD * 1e6:g} us: {eta(values):.5f}")
    details = {"eta": eta(values), "load_eta": edges["load_eta"],
               "tau_l_front_end_ns": front_end["tau_l_check"] * 1e9,
               "standing_current_na": static["standing_current"] * 1e9,
               "front_end_current_na": front_end["front_end_current"] * 1e9,
               "tap_offset_uv": front_end["tap_offset"] * 1e6,
               "integrator_offset_mv": integrator["integrator_offset"] * 1e3,
               "dac_zero_current_na": dac["dac_zero_current"] * 1e9}
    return values, trim, details


def main():
    supply, temperature = corner()
    folder = run_folder()
    blocks = Blocks(folder, os.environ["SIGNOFF_HEADER"], [os.environ["SIGNOFF_NETLIST"]], supply, temperature)
    values, trim, details = derive(blocks, folder, supply)
    gain_code, offset_code = trim.gain_code, trim.offset_code
    for flag in trim.flags():
        print(f"note: {flag}", file=sys.stderr)

    cases = [Case(0, gain_code, offset_code, current) for current in AGREEMENT_CURRENTS]
    model = outputs(folder, [values], cases, supply, "model_agreement")

    channel = Channel(folder)
    points = [Point(f"agreement_{round(current * 1e6)}u", current, gain_code, offset_code,
                    hold_for(start, START_ERROR), initial_output(start))
              for current, start in zip(AGREEMENT_CURRENTS, model)]
    transistors = [mean for _, mean in settled(channel, points, supply, temperature)]

    differences = [abs(a - b) for a, b in zip(model, transistors)]
    for current, a, b in zip(AGREEMENT_CURRENTS, model, transistors):
        print(f"{current * 1e6:g} uA: model {a:.5f} V, transistors {b:.5f} V, difference {(a - b) * 1e3:+.2f} mV")
    figures = {"agreement_pct_span": max(differences) / SPAN * 100, "gain_code": gain_code,
               "offset_code": offset_code}
    figures.update({name: values[name] for name in PARAMETERS})
    figures.update(details)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
