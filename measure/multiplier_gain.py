import sys
from pathlib import Path

from measure.multiplier_block import ROOT, run_bench
from measure.signal import REFERENCE_PERIOD

# the bench's TAP step in phase a, and the span of its static sweeps
STEP = 0.2
TAU_LIMIT = 5e-9


def load_time_constant(switched_signal, switched_zero, static_a, static_b, period=REFERENCE_PERIOD):
    """tau and eta from the period mean drawn out of P under M and MB, with and without the TAP step,
    against the static sweeps with REF held: the switched mean should be half of phase a's step,
    and eta = 1 - 4 tau / T. Currents are signed as i(vp), so a drawn current is negative."""
    values = (switched_signal, switched_zero, static_a, static_b)
    if any(value is None or value != value for value in values):
        raise ValueError("a figure of the gain bench is missing")
    if not static_a > 0 or not static_b < 0:
        raise ValueError("phase a must draw and phase b push current out of P as TAP rises")
    if abs(static_a + static_b) > 0.05 * static_a:
        raise ValueError(f"the two phases' static steps differ: {static_a:g} and {static_b:g}")
    switched = switched_zero - switched_signal
    eta = switched / (0.5 * static_a)
    if not 0.8 < eta < 1.01:
        raise ValueError(f"the switched mean is {eta:.4f} of the static one")
    return (1 - eta) * period / 4, eta


def figures(values):
    tau, eta = load_time_constant(values.get("switched_signal_na"), values.get("switched_zero_na"),
                                  values.get("static_a_na"), values.get("static_b_na"))
    gm = values["static_a_na"] * 1e-9 / STEP
    return {"tau_l_ns": tau * 1e9, "eta": eta, "static_gm_us": gm * 1e6, "reff_kohm": 2 / gm * 1e-3}


def main(corners):
    worst = 0.0
    for corner in corners:
        result = figures(run_bench(ROOT / "build/multiplier_gain", "multiplier_gain", corner))
        print(f"{corner}: " + ", ".join(f"{name} {value:.5g}" for name, value in result.items()))
        worst = max(worst, result["tau_l_ns"])
    print(f"largest tau_l {worst:.3g} ns, limit {TAU_LIMIT * 1e9:.0f} ns")
    return 0 if worst <= TAU_LIMIT * 1e9 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["typical", "fast_hot"]))
