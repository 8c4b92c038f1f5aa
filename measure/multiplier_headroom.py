import sys

import numpy as np

from measure.data import read_columns
from measure.multiplier_block import CORNERS, ROOT, run_bench

DEVICES = ("pair_tap", "pair_vmid", "quad1", "quad2", "quad3", "quad4")
# quad devices on in each phase; phase 1 is REF high, phase a
QUAD_ON = {1: ("quad1", "quad2"), 0: ("quad3", "quad4")}
# chopper 1's closed switches in each phase: (quad output, load) columns
CHOPPER_ON = {1: (("quad_a", "load_tap"), ("quad_b", "load_vmid")),
              0: (("quad_a", "load_vmid"), ("quad_b", "load_tap"))}
NODES = ("quad_a", "quad_b", "load_tap", "load_vmid", "m", "mb", "sink_foot", "source_foot",
         "mirror_in_foot", "mirror_out_foot")
# each swap moves C (V1 - V2) between the two nodes a switched node meets, 4 f C (V1 - V2) on average;
# C of the copy's drain and of a mirror half's drain with their switches, from an .ac at typical;
# chopper 2's was measured before the copy cascodes and overstates their smaller drain
SWAPPED = {"chopper 2": ("sink_foot", "source_foot", 79e-15),
           "mirror swap": ("mirror_in_foot", "mirror_out_foot", 35.5e-15)}
FREQUENCY = 100e3
MARGIN_LIMIT = 0.05
TAP_TOP = 1.26


def phase_figures(columns, phase, supply):
    """Smallest vds - vdsat of each pair and quad device over the TAP sweep, the on quad devices'
    largest drop and chopper 1's largest drop, for REF held at phase (1 high, 0 low)."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] != 1 + 2 * len(DEVICES) + len(NODES):
        raise ValueError("the headroom sweep has the wrong number of columns")
    tap = columns[:, 0]
    if tap[0] > 0.9 + 1e-6 or tap[-1] < TAP_TOP - 1e-6:
        raise ValueError(f"the sweep must reach from VMID to {TAP_TOP} V")
    node = {name: columns[:, 1 + 2 * len(DEVICES) + k] for k, name in enumerate(NODES)}
    high, low = (node["m"], node["mb"]) if phase == 1 else (node["mb"], node["m"])
    if np.min(high) < 0.9 * supply or np.max(low) > 0.1 * supply:
        raise ValueError(f"M and MB are not in phase {phase}")
    margins, drops = {}, {}
    for k, device in enumerate(DEVICES):
        vds, vdsat = np.abs(columns[:, 1 + 2 * k]), np.abs(columns[:, 2 + 2 * k])
        margins[device] = float(np.min(vds - vdsat))
        if device in QUAD_ON[phase]:
            drops[device] = float(np.max(vds))
    chopper = max(float(np.max(np.abs(node[a] - node[b]))) for a, b in CHOPPER_ON[phase])
    pumped = {name: 4 * FREQUENCY * capacitance * float(node[first][0] - node[second][0])
              for name, (first, second, capacitance) in SWAPPED.items()}
    return {"margins": margins, "quad_drop": max(drops.values()), "chopper_drop": chopper, "pumped": pumped}


def main(corners):
    failed = False
    for corner in corners:
        folder = ROOT / "build/multiplier_headroom" / corner
        run_bench(folder, "multiplier_headroom", corner)
        supply = CORNERS[corner][1]
        for phase in (1, 0):
            columns = read_columns(folder / f"multiplier_headroom_{phase}.txt", 1 + 2 * len(DEVICES) + len(NODES))
            result = phase_figures(columns, phase, supply)
            name = "a" if phase else "b"
            print(f"{corner}, phase {name}: " + ", ".join(
                f"{device} {margin * 1e3:.1f} mV" for device, margin in result["margins"].items()))
            print(f"{corner}, phase {name}: on quad drop {result['quad_drop'] * 1e3:.1f} mV, "
                  f"chopper 1 drop {result['chopper_drop'] * 1e3:.1f} mV")
            print(f"{corner}, phase {name}, TAP at VMID: " + ", ".join(
                f"{swap} pumps {value * 1e12:.2f} pA" for swap, value in result["pumped"].items()))
            pair = min(result["margins"]["pair_tap"], result["margins"]["pair_vmid"])
            failed |= pair < MARGIN_LIMIT or result["chopper_drop"] > 0.03
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["slow_cold"]))
