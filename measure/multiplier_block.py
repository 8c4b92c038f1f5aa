import os
import subprocess
from pathlib import Path

from measure.channel import SPICEINIT
from measure.data import printed

ROOT = Path(__file__).resolve().parent.parent

# the locked corners: process, supply, temperature, resistor and capacitor sheets
CORNERS = {
    "typical": ("tt", 1.8, 27, "nom", "nom"),
    "slow_cold": ("ss", 1.62, -10, "high", "high"),
    "fast_hot": ("ff", 1.98, 70, "low", "low"),
}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")


def header(corner, seed=None):
    """Kit models at a corner, with mismatch drawn from seed when one is given."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    process, supply, temperature, resistor, capacitor = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    lines = [f"* {corner}, seed {seed}", f".param MC_MM_SWITCH={0 if seed is None else 1}",
             ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {kit}/parameters_fet_{process}.spice",
             f".include {kit}/parameters_res_{resistor}.spice",
             f".include {kit}/parameters_cap_{capacitor}.spice"]
    lines += [f".include {kit}/{name}.spice" for name in MODEL_FILES]
    lines += [f".option seed={seed if seed is not None else 1}", f".temp {temperature}",
              f".param vdd={supply}"]
    return "\n".join(lines) + "\n"


def run_bench(folder, bench, corner, seed=None, timeout=900):
    """Runs benches/BENCH.spice behind the corner's header in folder; returns its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if not (folder / "netlist").exists():
        (folder / "netlist").symlink_to(ROOT / "netlist")
    name = f"{bench}_{corner}" + ("" if seed is None else f"_{seed}")
    deck = folder / f"{name}.spice"
    deck.write_text(header(corner, seed) + f".include {ROOT}/benches/{bench}.spice\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode or "\nError" in result.stdout + result.stderr:
        raise RuntimeError(f"{name}: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return printed(result.stdout)
