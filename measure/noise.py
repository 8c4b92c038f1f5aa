import fnmatch
import re
from pathlib import Path

import numpy as np

from measure.data import read_columns, run_folder

REFERENCE = 100e3
# the integrator's noise bandwidth, 1/(4 R3 C2) at typical
BANDWIDTH = 1 / (4 * 63e-6)
CURRENT = 20e-6
GAIN = 40e3
HARMONICS = (1, 3, 5, 7, 9)

# instances whose noise the choppers move to the odd harmonics of REF before P
# the quad chops the pair, its tails and Rdeg; chopper 1, chopper 2 and the mirror swap chop the loads,
# their copies and the mirror's halves
CHOPPED = [
    "xchip.xmultiplier.xpair_*",
    "xchip.xmultiplier.xtail_*",
    "xchip.xmultiplier.xrdeg*",
    "xchip.xmultiplier.xquad*",
    "xchip.xmultiplier.xbias_n",
    "xchip.xmultiplier.xchop_*",
    "xchip.xmultiplier.xload_*",
    "xchip.xmultiplier.xrload_*",
    "xchip.xmultiplier.xcopy_*",
    "xchip.xmultiplier.xrcopy_*",
    "xchip.xmultiplier.xswap_*",
    "xchip.xmultiplier.xmirror_swap_*",
    "xchip.xmultiplier.xmirror_first_half",
    "xchip.xmultiplier.xmirror_second_half",
    "xchip.xmultiplier.xrmirror_*",
]

# where each instance's noise goes, first match wins
PLACES = [
    ("xcell.*", "cell"),
    ("xchip.xbuffer.*", "front"),
    ("xchip.xcontrol.*", "front"),
    ("xchip.xcommutator.*", "front"),
    ("xchip.xtia.*", "tia"),
    ("xchip.xladder.*", "tia"),
    ("chopped", "chopped"),
    ("xchip.xmultiplier.*", "baseband"),
    ("xchip.xintegrator.*", "baseband"),
    ("xchip.xdac.*", "baseband"),
    ("xchip.xclock.*", "baseband"),
    ("xchip.xbias.*", "every"),
    ("*", "bench"),
]

WHERE = {
    "front": "baseband and odd harmonics",
    "cell": "baseband and odd harmonics",
    "tia": "odd harmonics",
    "chopped": "chopped to odd harmonics",
    "baseband": "baseband",
    "every": "every path",
    "bench": "every path",
}

PARTS = {
    "front": ("front end at baseband", "front end folded"),
    "cell": ("cell at baseband", "cell folded"),
    "tia": ("tia folded",),
    "chopped": ("correlator chopped",),
    "baseband": ("correlator and integrator at baseband",),
    "every": ("bias and bench pins",),
    "bench": ("bias and bench pins",),
}

# noise sources of a BSIM4 device other than its total and flicker
COMPONENTS = {"id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}

SHARE_LISTED = 0.01

# the datasheet's budget, by contributor; first match wins
GROUPS = [
    ("potentiostat control amplifier", ["xchip.xcontrol.*"]),
    ("WE cascode", ["xchip.xbuffer.xcascode"]),
    ("WE buffer amplifier", ["xchip.xbuffer.*"]),
    ("cell resistors", ["xcell.*"]),
    ("commutator", ["xchip.xcommutator.*"]),
    ("TIA amplifier", ["xchip.xtia.*"]),
    ("gain ladder", ["xchip.xladder.*"]),
    ("multiplier pair and degeneration", ["xchip.xmultiplier.xpair_*", "xchip.xmultiplier.xrdeg*",
                                          "xchip.xmultiplier.xquad*"]),
    ("multiplier tails", ["xchip.xmultiplier.xtail_*", "xchip.xmultiplier.xbias_n"]),
    ("multiplier loads and copies", ["xchip.xmultiplier.xchop_*", "xchip.xmultiplier.xload_*",
                                     "xchip.xmultiplier.xrload_*", "xchip.xmultiplier.xcopy_*",
                                     "xchip.xmultiplier.xrcopy_*"]),
    ("multiplier mirror", ["xchip.xmultiplier.xmirror_*", "xchip.xmultiplier.xrmirror_*"]),
    # a drawn block's resistor units keep the extraction's names, since the nodes of a chain carry
    # none to match to the schematic
    ("multiplier resistor units, unmatched", ["xchip.xmultiplier.x[0-9]*"]),
    ("multiplier chopper 2 and cascodes", ["xchip.xmultiplier.*"]),
    ("integrator R3", ["xchip.xintegrator.xr3_*"]),
    ("integrator Ra", ["xchip.xintegrator.xra_*"]),
    ("integrator resistor units, unmatched", ["xchip.xintegrator.x[0-9]*"]),
    ("integrator amplifier", ["xchip.xintegrator.*"]),
    ("offset DAC", ["xchip.xdac.*"]),
    ("clock generator", ["xchip.xclock.*"]),
    ("bias", ["xchip.xbias.*"]),
    ("bench pins", ["*"]),
]


def read_raw(path):
    """Vectors of an ngspice binary rawfile of real data, by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no rawfile {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path} has no variable count, point count or variable list") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path} holds complex data")
    names = [line.split("\t")[2] if len(line.split("\t")) > 2 else "" for line in header[start:start + count]]
    if len(names) != count or not all(names):
        raise ValueError(f"{path} lists {len(names)} variables, expected {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path} holds {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path} holds a non-finite value")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def contributor(path):
    """The instance that a noise source belongs to: the first instance inside a block of the chip,
    the element itself outside it."""
    parts = path.split(".")
    depth = 3 if parts[0] == "xchip" else 2 if parts[0].startswith("x") else 1
    return ".".join(parts[:depth])


def spectra(vectors):
    """Output noise power of each contributor and its flicker part, V^2/Hz, from one .noise plot
    with per-device spectra."""
    total = {}
    flicker = {}

    def add(table, name, density):
        key = contributor(name)
        table[key] = table.get(key, 0) + density ** 2

    for name, density in vectors.items():
        if name.startswith("onoise."):
            path = name.split(".", 2)[2]
            leaf = path.rsplit(".", 1)[-1]
            if leaf == "1overf":
                add(flicker, path, density)
            elif leaf not in COMPONENTS:
                add(total, path, density)
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            path = name[len("onoise_"):]
            if re.match(r"^[a-z]\.", path):
                path = path[2:]
            if path.endswith("_1overf"):
                add(flicker, path[:-len("_1overf")], density)
            elif not path.endswith("_thermal"):
                add(total, path, density)
    if not total:
        raise ValueError("the plot holds no per-device spectra")
    if "onoise_spectrum" in vectors:
        expected = vectors["onoise_spectrum"] ** 2
        summed = sum(total.values())
        if not np.allclose(summed, expected, rtol=1e-3, atol=1e-3 * expected.max()):
            raise ValueError("the per-device spectra do not add up to the total")
    return {name: (power, flicker.get(name, np.zeros_like(power))) for name, power in total.items()}


def place(name, chopped=None):
    chopped = CHOPPED if chopped is None else chopped
    for pattern, where in PLACES:
        if pattern == "chopped":
            if any(fnmatch.fnmatchcase(name, item) for item in chopped):
                return where
        elif fnmatch.fnmatchcase(name, pattern):
            return where
    raise ValueError(f"no place for {name}")


def band(frequency, density, low, high):
    """Integral of a density from low to high, with the ends interpolated on a log axis."""
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([at(frequency, density, low)], density[inside], [at(frequency, density, high)]))
    return np.trapezoid(values, points)


def at(frequency, density, target):
    if target < frequency[0] * (1 - 1e-9) or target > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{target:g} Hz is outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.interp(np.log(target), np.log(frequency), density)


def folded(frequency, density, weight):
    """Baseband power over the noise bandwidth of a density folded from the odd harmonics of REF."""
    return sum(weight / (n * np.pi) ** 2 * at(frequency, density, n * REFERENCE) for n in HARMONICS) * BANDWIDTH


def paths(where, frequency, rk, tap_a, tap_b, output_b, transfer):
    """Input-referred power of one power spectrum along each path its place takes, by part.

    Front end: the phase A excess at TAP over phase B, referred by Rk; the half-wave commutator
    and the square multiplier pass it at baseband with weight 1 and fold it from each odd harmonic
    n with weight 8/(n pi)^2. TIA: TAP in phase B, folded by the square wave alone, 32/(n pi)^2.
    Back end at baseband: VOUT in phase B over the channel gain, shaped by the integrator.
    Chopped: VOUT in phase B divided by the integrator's |Z(f)/Z(0)|^2 is the density before the
    low-pass, folded from the odd harmonics with 8/(n pi)^2 over the noise bandwidth.
    """
    front = np.clip(tap_a - tap_b, 0, None) / rk ** 2
    if where in ("front", "cell"):
        return [band(frequency, front, frequency[0], BANDWIDTH), folded(frequency, front, 8)]
    tia = folded(frequency, tap_b / rk ** 2, 32)
    if where == "tia":
        return [tia]
    if where == "chopped":
        return [folded(frequency, output_b / transfer ** 2, 8) / GAIN ** 2]
    back = band(frequency, output_b, frequency[0], frequency[-1]) / GAIN ** 2
    if where == "baseband":
        return [back]
    front_total = band(frequency, front, frequency[0], BANDWIDTH) + folded(frequency, front, 8)
    return [front_total + tia + back]


def budget(tap_step, frequency, phase_a, phase_b, output_b, transfer, chopped=None):
    """Rows of (name, where, white power, flicker power) in A^2 and the parts' powers.

    phase_a, phase_b, output_b: {contributor: (power, flicker power)} on frequency, V^2/Hz;
    transfer: |Z(f)| from P to VOUT on the same frequencies, its first point taken as Z(0).
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise ValueError("the spectra need three or more rising frequencies")
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != frequency.shape or not np.all(transfer > 0):
        raise ValueError("the transfer from P is missing, short or not positive")
    relative = transfer / transfer[0]
    rk = tap_step / CURRENT
    if not 1e3 < rk < 1e5:
        raise ValueError(f"Rk of {rk:g} ohm from the TAP step is not a gain ladder tap")
    names = set(phase_a) | set(phase_b) | set(output_b)
    zero = (np.zeros_like(frequency), np.zeros_like(frequency))
    front_a = sum(phase_a.get(name, zero)[0].sum() for name in names if place(name, chopped) == "front")
    front_b = sum(phase_b.get(name, zero)[0].sum() for name in names if place(name, chopped) == "front")
    if front_b > front_a:
        raise ValueError("the front end is louder at TAP in phase B than in phase A: phases swapped")
    rows = []
    parts = {}
    for name in sorted(names):
        where = place(name, chopped)
        a, b, out = (table.get(name, zero) for table in (phase_a, phase_b, output_b))
        total = paths(where, frequency, rk, a[0], b[0], out[0], relative)
        flicker = paths(where, frequency, rk, a[1], b[1], out[1], relative)
        for part, power in zip(PARTS[where], total):
            parts[part] = parts.get(part, 0) + power
        power = sum(total)
        flicker_power = min(max(sum(flicker), 0.0), power)
        rows.append((name, where, power - flicker_power, flicker_power))
    rows.sort(key=lambda row: row[2] + row[3], reverse=True)
    return rows, parts


def netlist_instances(text):
    """{subcircuit: {instance: (nets, model)}} of kit devices in a netlist's text."""
    blocks = {}
    current = None
    for line in text.replace("\n+", " ").splitlines():
        tokens = line.split(";")[0].split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = blocks.setdefault(tokens[1].lower(), {})
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            models = [index for index, token in enumerate(tokens) if token.lower().startswith("sky130_fd_pr__")]
            if models:
                current[head] = ([net.lower() for net in tokens[1:models[0]]], tokens[models[0]].lower())
    return blocks


def device_key(nets, model):
    model = re.sub(r"_\d+p\d+$", "", model)
    if len(nets) == 4:
        return model, frozenset((nets[0], nets[2])), nets[1], nets[3]
    return (model, frozenset(nets[:2])) + tuple(nets[2:])


def schematic_names(cells_text, schematic_folder, top_text):
    """Names of drawn devices by their schematic instance, from the extracted cells' terminals.

    Maps xchip.BLOCK.xN to xchip.BLOCK.xname; fingers map to one name, dummies to 'dummy'."""
    instances = {}
    for line in top_text.replace("\n+", " ").splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            instances[tokens[-1].lower()] = tokens[0].lower()
    names = {}
    for block, devices in netlist_instances(cells_text).items():
        path = Path(schematic_folder) / f"{block}.spice"
        if block not in instances or not path.is_file():
            continue
        schematic = netlist_instances(path.read_text()).get(block, {})
        if set(devices) <= set(schematic):
            continue
        keys = {}
        for name, (nets, model) in sorted(schematic.items()):
            keys.setdefault(device_key(nets, model), name)
        for name, (nets, model) in devices.items():
            found = keys.get(device_key(nets, model))
            if found is None and len(set(nets)) == 1:
                found = "dummy"
            if found is not None:
                names[f"xchip.{instances[block]}.{name}"] = f"xchip.{instances[block]}.{found}"
    return names


def renamed(table, names):
    merged = {}
    for name, (power, flicker) in table.items():
        key = names.get(name, name)
        old = merged.get(key, (0, 0))
        merged[key] = (old[0] + power, old[1] + flicker)
    return merged


def group(name):
    for label, patterns in GROUPS:
        if any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns):
            return label
    raise ValueError(f"no group for {name}")


def budget_lines(rows, total):
    """One line a contributor: white and flicker nA rms, where the choppers put it, share."""
    sums = {}
    for name, where, white, flicker in rows:
        entry = sums.setdefault(group(name), [0.0, 0.0, []])
        entry[0] += white
        entry[1] += flicker
        if WHERE[where] not in entry[2]:
            entry[2].append(WHERE[where])
    lines = ["budget table: contributor, white nA rms, flicker nA rms, where, share of the power %"]
    for label, _ in GROUPS:
        if label in sums:
            white, flicker, wheres = sums[label]
            lines.append(f"budget, {label}, {np.sqrt(white) * 1e9:.3f}, {np.sqrt(flicker) * 1e9:.3f}, "
                         f"{' and '.join(wheres)}, {100 * (white + flicker) / total:.2f}")
    return lines


def report(rows, parts):
    """The log's lines: parts, the budget by contributor, the per-device table and the figure."""
    total = sum(parts.values())
    lines = [f"{part}: {np.sqrt(power) * 1e9:.3f} nA rms" for part, power in parts.items()]
    lines += budget_lines(rows, total)
    lines.append("per-device table: device, name, white nA rms, flicker nA rms, where, share of the power %")
    groups = [("the circuit", lambda where: where not in ("cell", "bench")),
              ("the cell's own resistors, not the circuit's", lambda where: where == "cell"),
              ("the bench pins", lambda where: where == "bench")]
    for title, member in groups:
        lines.append(f"devices of {title}:")
        rest = [0.0, 0.0]
        for name, where, white, flicker in rows:
            if not member(where):
                continue
            share = 100 * (white + flicker) / total
            if share < SHARE_LISTED:
                rest[0] += white
                rest[1] += flicker
                continue
            lines.append(f"device, {name}, {np.sqrt(white) * 1e9:.3f}, {np.sqrt(flicker) * 1e9:.3f}, "
                         f"{WHERE[where]}, {share:.2f}")
        if sum(rest):
            lines.append(f"device, others below {SHARE_LISTED} % each, {np.sqrt(rest[0]) * 1e9:.3f}, "
                         f"{np.sqrt(rest[1]) * 1e9:.3f}, various, {100 * sum(rest) / total:.2f}")
    lines.append(f"input_noise_na = {np.sqrt(total) * 1e9:.4g}")
    return lines


def main():
    folder = run_folder()
    tap_step = read_columns(folder / "noise_tap.txt", 2)[0, 1]
    plots = [read_raw(folder / f"noise_{name}.raw") for name in ("tap_phase_a", "tap_phase_b", "output_phase_b")]
    frequency = plots[0]["frequency"]
    for plot in plots[1:]:
        if plot["frequency"].shape != frequency.shape or not np.allclose(plot["frequency"], frequency):
            raise ValueError("the noise runs were swept at different frequencies")
    transfer = read_columns(folder / "noise_transfer.txt", 2)
    if transfer.shape[0] != frequency.size or not np.allclose(transfer[:, 0], frequency):
        raise ValueError("the transfer from P was swept at other frequencies than the noise")
    names = {}
    if (folder / "cells.spice").is_file():
        names = schematic_names((folder / "cells.spice").read_text(), "netlist",
                                Path("netlist/readout.spice").read_text())
    tables = [renamed(spectra(plot), names) for plot in plots]
    rows, parts = budget(tap_step, frequency, *tables, transfer[:, 1])
    for line in report(rows, parts):
        print(line)


if __name__ == "__main__":
    main()
