import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.stats import binomtest

from measure.data import run_folder
from model.bench import derive, parameters
from model.blocks import Blocks
from model.evaluate import trims
from trim.codes import TARGET_GAIN
from trim.transfer import TRIM_SUPPLY, corner

# The sigmas come from the ladder, multiplier, integrator and offset DAC decks of the model bench
# (benches/model_*.spice), run here on the corner's own netlist with the kit's mismatch switched on,
# one ngspice session for each block and seed. tau_f, tau_l, tau and the output range are held at
# their nominal values: the transients are too long to repeat over seeds.
BLOCK_SEEDS = range(1, 21)
MISMATCHED = ("ladder_unit", "ladder_base", "ladder_step", "reff", "compression", "r3",
              "intercept_ratio", "offset", "dac_step")

DRAWS = 200
DRAW_SEED = 1
WITHIN = 0.5
WORKERS = 2


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch on and its own seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.M)
    text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise ValueError("the header must hold one MC_MM_SWITCH=0 line and one seed option")
    return text


def block_sample(folder, header, netlist, supply, temperature, seed):
    """The model's parameters from the block decks of one mismatch seed, before tau_f."""
    sample = folder / f"mismatch_{seed}"
    sample.mkdir(exist_ok=True)
    (sample / "header.spice").write_text(mismatch_header(header, seed))
    blocks = Blocks(sample, sample / "header.spice", [netlist], supply, temperature)
    return parameters(blocks.ladder(), blocks.multiplier(), blocks.integrator(), blocks.offset_dac())


def sigmas(samples):
    return {name: float(np.std([sample[name] for sample in samples], ddof=1)) for name in MISMATCHED}


def draws(nominal, spread, count=DRAWS, seed=DRAW_SEED):
    """Parameter sets around the nominal one, each mismatched parameter drawn on its own."""
    normal = np.random.default_rng(seed).standard_normal((count, len(MISMATCHED)))
    return [{**nominal, **{name: nominal[name] + spread[name] * z for name, z in zip(MISMATCHED, row)}}
            for row in normal]


def within_pct(gain_errors, limit=WITHIN):
    gain_errors = np.abs(np.asarray(gain_errors, dtype=float))
    if gain_errors.size == 0 or not np.all(np.isfinite(gain_errors)):
        raise ValueError("the yield needs a finite gain error for every draw")
    return float(np.mean(gain_errors <= limit) * 100)


def interval_pct(gain_errors, limit=WITHIN, confidence=0.95):
    """Clopper-Pearson interval of the share within the limit over the draws, in percent."""
    gain_errors = np.abs(np.asarray(gain_errors, dtype=float))
    within = int(np.sum(gain_errors <= limit))
    result = binomtest(within, gain_errors.size).proportion_ci(confidence, method="exact")
    return result.low * 100, result.high * 100


def main():
    supply, temperature = corner()
    folder = run_folder()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    nominal, _, _ = derive(Blocks(folder, header, [netlist], supply, temperature), folder, TRIM_SUPPLY)

    with open(header) as file:
        text = file.read()
    with ThreadPoolExecutor(WORKERS) as pool:
        samples = list(pool.map(lambda seed: block_sample(folder, text, netlist, supply, temperature, seed),
                                BLOCK_SEEDS))
    spread = sigmas(samples)

    picked = trims(folder, draws(nominal, spread), TRIM_SUPPLY, "yield_trim")
    gain_errors = [(trim.slope / TARGET_GAIN - 1) * 100 for trim in picked]
    codes = [trim.gain_code for trim in picked]
    print(f"{DRAWS} draws: gain codes {min(codes)} to {max(codes)}, "
          f"{sum(trim.flags() != [] for trim in picked)} at the end of a range")

    low, high = interval_pct(gain_errors)
    figures = {"within_pct": within_pct(gain_errors), "within_low_pct": low, "within_high_pct": high,
               "gain_err_worst_pct": max(map(abs, gain_errors)),
               "gain_err_sigma_pct": float(np.std(gain_errors))}
    figures.update({f"sigma_{name}": spread[name] for name in MISMATCHED})
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
