import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

from measure.multiplier_block import ROOT, run_bench

SEEDS = range(1, 41)
# sigma at P, 25 nA at the input through R3 / G = 12.5
BUDGET = 2e-9
# a square of amplitude I at P ramps VOUT by I x (T / 2) / C2 peak to peak, C2 = 120.7 pF
RIPPLE_OHMS = 5e-6 / 120.7e-12
# at most two ngspice runs side by side on the shared machine
WORKERS = 2


def current(values):
    """Signed mean current at P in amperes from one run's figures; the magnitude must agree."""
    if "p_current_na" not in values or "p_offset_na" not in values:
        raise ValueError("the offset bench printed no p_current_na or p_offset_na")
    signed, magnitude = values["p_current_na"], values["p_offset_na"]
    if abs(abs(signed) - magnitude) > 1e-4 * max(1.0, magnitude):
        raise ValueError(f"p_offset_na {magnitude} is not the magnitude of p_current_na {signed}")
    return signed * 1e-9


def chopped(values):
    """Amplitude in amperes of the square that the chopped offset leaves at P."""
    if "p_chopped_na" not in values:
        raise ValueError("the offset bench printed no p_chopped_na")
    return values["p_chopped_na"] * 1e-9


def summary(currents):
    """Sigma, mean and largest magnitude of the currents at P over seeds."""
    if len(currents) < 2:
        raise ValueError("a sigma needs two or more seeds")
    return {"sigma": statistics.pstdev(currents), "mean": statistics.mean(currents),
            "worst": max(abs(value) for value in currents)}


def run(corner, seed=None):
    folder = ROOT / "build/multiplier_offset" / (corner if seed is None else f"seed_{seed}")
    values = run_bench(folder, "multiplier_offset", corner, seed)
    return current(values), chopped(values)


def main(arguments):
    if arguments == ["--corners"]:
        for corner in ("typical", "slow_cold", "fast_hot"):
            mean, square = run(corner)
            print(f"{corner}, no mismatch: p_offset_na {abs(mean) * 1e9:.3f}, chopped {square * 1e9:.3f} nA")
        return 0
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda seed: run("typical", seed), SEEDS))
    for seed, (mean, square) in zip(SEEDS, runs):
        print(f"seed {seed}: mean {mean * 1e9:.3f} nA, chopped {square * 1e9:.1f} nA")
    figures = summary([mean for mean, _ in runs])
    squares = summary([square for _, square in runs])
    print(f"chopped offset at P: sigma {squares['sigma'] * 1e9:.1f} nA, ripple at VOUT "
          f"{squares['sigma'] * RIPPLE_OHMS * 1e3:.2f} mV peak to peak a sigma")
    print(f"multiplier offset at P over {len(SEEDS)} seeds, typical: sigma {figures['sigma'] * 1e9:.2f} nA, "
          f"mean {figures['mean'] * 1e9:.2f} nA, largest {figures['worst'] * 1e9:.2f} nA, "
          f"budget {BUDGET * 1e9:.0f} nA sigma")
    return 0 if figures["sigma"] <= BUDGET else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
