"""Unchopped mirror offset of the multiplier at P over mismatch seeds, typical, 1.8 V, 27 C."""
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.channel import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 41)
BUDGET = 25e-9


def current(folder, seed, phase_m):
    deck = Path(folder) / f"seed_{seed}_{phase_m}.spice"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck.write_text(f"* seed {seed}\n.lib {kit} tt_mm\n.option seed={seed}\n.temp 27\n"
                    f".param phase_m={phase_m}\n.include {ROOT}/benches/multiplier_offset.spice\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"^-i\(vp\)\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode or not found:
        raise RuntimeError(f"seed {seed}, M at {phase_m} V: no operating point\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(found.group(1))


def main():
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        (Path(folder) / "netlist").symlink_to(ROOT / "netlist")
        jobs = [(seed, phase) for seed in SEEDS for phase in (1.8, 0.0)]
        with ThreadPoolExecutor(os.cpu_count()) as pool:
            values = list(pool.map(lambda job: current(folder, *job), jobs))
    offsets = [(values[2 * k] + values[2 * k + 1]) / 2 for k in range(len(SEEDS))]
    sigma = statistics.pstdev(offsets)
    print(f"multiplier mirror offset at P over {len(SEEDS)} seeds: sigma {sigma * 1e9:.1f} nA, "
          f"mean {statistics.mean(offsets) * 1e9:.1f} nA, budget {BUDGET * 1e9:.0f} nA")
    return 0 if sigma <= BUDGET else 1


if __name__ == "__main__":
    sys.exit(main())
