"""powerdown: supply current with EN low and REF running, split by block"""

import os
import re
from pathlib import Path

from measure.data import read_columns, run_folder
from measure.signal import REFERENCE_PERIOD, period_mean
from measure.spice import run

ROOT = Path(__file__).resolve().parent.parent

# the levels above the blocks, copied with an ammeter in each block's supply; the macro bench
# instantiates the first
LEVELS = ("concorr", "readout")
SUPPLY = "VDD"
LOGIC_SUPPLY = "VDDL"

# two whole REF periods, so the gate charge of each edge cancels, after the start has died away
WINDOW_END = 60e-6
WINDOW = 2 * REFERENCE_PERIOD
STEP = 20e-9

# the split must add up to the supply current: Kirchhoff's law, to the solver's tolerance
SUM_TOLERANCE = (1e-3, 1e-12)


def logical_lines(text):
    """SPICE lines with their '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Each .subckt of text as (name, header line, body lines)."""
    found = []
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise ValueError(f"subcircuit {current[0]} has no .ends")
            fields = line.split()
            if len(fields) < 3:
                raise ValueError(f"subcircuit with no pins: {line}")
            current = (fields[1].lower(), line, [])
        elif word == ".ends":
            if not current:
                raise ValueError(".ends with no .subckt")
            found.append(current)
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    if not found:
        raise ValueError("no subcircuit")
    return found


def instance(line):
    """(name, nodes, cell) of an x line; parameters (key=value) are not nodes."""
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 3:
        raise ValueError(f"instance with no cell or no node: {line}")
    return fields[0], fields[1:-1], fields[-1].lower()


def instrument(text, levels=LEVELS, supplies=(SUPPLY, LOGIC_SUPPLY)):
    """A copy of the subcircuits in text with a 0 V source between each supply net and each block
    that meets it, and the ammeters as (subcircuit, source, instance, cell, net). A block is an
    instance of a cell that is not one of the levels; the source's current is what the block
    draws from the net."""
    wanted = {supply.lower(): supply for supply in supplies}
    copy = []
    meters = []
    for name, header, body in subcircuits(text):
        copy.append(header)
        for line in body:
            if not line.lower().startswith("x"):
                copy.append(line)
                continue
            label, nodes, cell = instance(line)
            if cell in levels:
                copy.append(line)
                continue
            fields = line.split()
            for position, node in enumerate(nodes, start=1):
                net = wanted.get(node.lower())
                if not net:
                    continue
                inner = f"{label}_{net}_meter".lower()
                source = f"v{inner}"
                fields[position] = inner
                copy.append(f"{source} {net} {inner} 0")
                meters.append((name, source, label.lower(), cell, net))
            copy.append(" ".join(fields))
        copy.append(f".ends {name}")
    return "\n".join(copy) + "\n", meters


def instance_paths(levels, top_text):
    """Instance path of each level, as ngspice names it, from the bench text that instantiates the top."""
    bodies = {name: body for text in levels.values() for name, _, body in subcircuits(text)}
    paths = {}

    def walk(lines, prefix):
        for line in lines:
            if not line.lower().startswith("x"):
                continue
            label, _, cell = instance(line)
            if cell in bodies and cell not in paths:
                paths[cell] = prefix + [label.lower()]
                walk(bodies[cell], paths[cell])

    walk(logical_lines(top_text), [])
    missing = [level for level in levels if level not in paths]
    if missing:
        raise ValueError(f"no instance of {', '.join(missing)} under the bench")
    return {level: ".".join(path) for level, path in paths.items()}


def current_vector(paths, subcircuit, source):
    return f"i(v.{paths[subcircuit]}.{source})"


def split(drawn, meters):
    """Shares of the supply current by block, in A, from the mean current through each ammeter.
    The bias block's share leaves out its header's feed of the logic supply, which is a share of
    its own; blocks on the logic supply are the header's part. A cell with two instances fails."""
    supply = {}
    logic = {}
    header = None
    for meter, current in zip(meters, drawn):
        _, _, _, cell, net = meter
        shares = supply if net == SUPPLY else logic
        if cell in shares:
            raise ValueError(f"{cell} meets {net} twice")
        shares[cell] = current
    if "bias" not in supply or "bias" not in logic:
        raise ValueError("no header: the bias block must meet both supplies")
    # the header's current leaves the bias block at its logic supply pin
    header = -logic.pop("bias")
    supply["bias"] -= header
    supply["header"] = header
    return supply, logic


def check_sum(total, shares, tolerance=SUM_TOLERANCE):
    relative, absolute = tolerance
    added = sum(shares.values())
    if abs(added - total) > relative * abs(total) + absolute:
        raise ValueError(f"the blocks' shares add up to {added:.4g} A, the supply draws {total:.4g} A")


def window_mean(time, values):
    return period_mean(time, values, end=WINDOW_END, period=WINDOW)


def deck(header, netlist, copies, vectors, supply, temperature, record):
    return [
        "* powerdown: supply current with EN low and REF running, split by block",
        f".include {header}",
        f".include {netlist}",
        f".temp {temperature:g}",
        f".param vdd={supply:g}",
        *(f".include {copy}" for copy in copies),
        f".include {ROOT}/benches/sensor.spice",
        ".param isig=30u rs=1k cdl=20n gain_code=12 offs_code=16",
        "ven en_source 0 0",
        f".include {ROOT}/benches/pins.spice",
        f".include {ROOT}/benches/macro.spice",
        ".control",
        "set wr_singlescale",
        f"tran {STEP:g} {WINDOW_END:g}",
        f"wrdata {record} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]


def figures(columns, meters):
    """The printed figures from the record's columns: time, VDD's current, REF's current, VDDL,
    VMID's and VWE's currents, VOUT, then the ammeters'. Currents are drawn from the supply and in
    nA; a reference pin's is its magnitude."""
    time, vdd, ref, vddl, vmid, vwe, vout, *metered = columns
    total = -window_mean(time, vdd)
    drawn = [window_mean(time, values) for values in metered]
    supply, logic = split(drawn, meters)
    check_sum(total, supply)
    printed = {
        "idd_na": abs(total) * 1e9,
        "vddl_pd_v": abs(window_mean(time, vddl)),
        "ref_na": abs(window_mean(time, ref)) * 1e9,
        "vmid_na": abs(window_mean(time, vmid)) * 1e9,
        "vwe_na": abs(window_mean(time, vwe)) * 1e9,
        "vout_v": window_mean(time, vout),
    }
    printed.update((f"idd_{cell}_na", value * 1e9) for cell, value in sorted(supply.items()))
    printed.update((f"vddl_{cell}_na", value * 1e9) for cell, value in sorted(logic.items()))
    return printed


def main():
    folder = run_folder()
    supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    levels = {level: (ROOT / "netlist" / f"{level}.spice").read_text() for level in LEVELS}
    paths = instance_paths(levels, (ROOT / "benches" / "macro.spice").read_text())
    copies = []
    meters = []
    for level, text in levels.items():
        copy, found = instrument(text)
        path = folder / f"{level}_metered.spice"
        path.write_text(f"* generated by measure/powerdown.py from netlist/{level}.spice\n" + copy)
        copies.append(path)
        meters += found
    vectors = ["i(vdd)", "i(vref)", "v(xchip.VDDL)", "i(vmid)", "i(vwe)", "v(VOUT)"]
    vectors += [current_vector(paths, subcircuit, source) for subcircuit, source, *_ in meters]
    record = "powerdown.txt"
    run(folder, "powerdown", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], copies,
                                  vectors, supply, temperature, record), temperature=temperature, analyses=1)
    columns = read_columns(folder / record, 1 + len(vectors)).T
    for name, value in figures(columns, meters).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
