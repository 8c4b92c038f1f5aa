"""The datasheet's plots and tables from a sign-off run: python3 -m doc.plots BUILD --run TEXT;
with --crossings, the crossings record's tables from a run of signoff/crossings.toml"""

import argparse
import csv
import io
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.data import printed as printed_figures, read_columns
from measure.loop import last_crossing_margin, phase_margin, tian_loop_gain
from measure.signal import period_mean, running_period_mean
from trim.codes import TARGET_GAIN, TARGET_INTERCEPT
from trim.transfer import LINEARITY_CURRENTS, TRIM_SUPPLY, TRIM_TEMPERATURE
from trim.wakeup import AWAKE, FIRST_RISE, TOLERANCE

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "concorr.limits.toml"
CONFIG = ROOT / "signoff" / "concorr.toml"
CROSSINGS_CONFIG = ROOT / "signoff" / "crossings.toml"
NETLISTS = ROOT / "netlist"
DOC = ROOT / "doc"
TABLES = DOC / "tables"
CHANNEL = "concorr"
CROSSINGS = "crossings"

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
CONTRIBUTION = re.compile(r"^([a-z ]+): (\S+) nA rms$")

# columns of the wakeup bench's record, in the order that its wrdata writes them
WAKEUP_COLUMNS = ("time", "vout", "summing", "hold", "ready", "out", "vmid", "vddl", "reset")

# figures whose source is no transistor netlist, by bench
ORIGIN = {
    "model": "model against transistors",
    "trim_yield": "model",
    "logic_bench": "model",
    "logic_reset": "logic in Icarus",
    "logic_flow": "routed logic",
}

# cell conditions of the benches, as scale and unit for the table
CONDITIONS = {"rs": (1.0, "ohm"), "cdl": (1e9, "nF")}

# figures that benches print beside their rows, reported in the table: bench, its log, figure
EXTRAS = (
    ("function", "post.log", "ripple_mv",
     "Output ripple, peak to peak over one reference period at 30 uA, default codes", "mV"),
    ("function", "post.log", "intercept_v", "Output at zero current from the 5 and 20 uA line, default codes", "V"),
    ("wakeup", "command.log", "hold_us", "HOLD from EN rising, the shorter of the two wake-ups", "us"),
    ("wakeup", "command.log", "ready_us", "READY from EN rising, the longer of the two wake-ups", "us"),
    ("wakeup", "command.log", "ready_error_pct", "VOUT's error from final at READY, the larger of the two wake-ups", "%"),
    ("wakeup", "command.log", "tia_swing_after_hold_v",
     "Largest TIA output swing from mid-rail after the hold, wake-up at 30 uA", "V"),
)

LARGEST_PNG = 60_000

FLOW_REPORT = Path("logs/sky130hd/sequencer/base/6_report.json")


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Rows of a run's spec/values.csv; a missing column, an unreadable number or an empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    index = {name: header.index(name) for name in VALUE_COLUMNS}
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            value = float(fields[index["value"]])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable value {fields[index['value']]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value {value} is not finite")
        if not fields[index["row"]] or not fields[index["where"]]:
            raise ValueError(f"{path}:{number}: a row without its name or where")
        values.append(Value(fields[index["row"]], fields[index["where"]], value, fields[index["unit"]],
                            fields[index["netlist"]]))
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def read_printed(path):
    """The "name = number" figures of a bench's log; other lines are passed over, and a name printed
    twice fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no log {path}")
    try:
        return printed_figures(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def printed(path, *names):
    figures = read_printed(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path} prints no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_status(path):
    """Status of each row of signoff's spec/table.md, by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("|"):
        raise ValueError(f"{path} is no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise ValueError(f"{path}: no Row or Status column")
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} cells, expected {len(header)}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def status_word(text):
    """signoff's status of a row in short: the table's netlist column says what was extracted."""
    word = text.replace(" on the schematic", "")
    stretch = word.endswith(" (stretch)")
    word = word.removesuffix(" (stretch)")
    if word not in ("met", "missed", "measured", "not measured"):
        raise ValueError(f"unknown status {text!r}")
    word = "reported" if word == "measured" else word
    return word + " (stretch)" * (stretch and word != "reported")


def folder_of(where):
    """Run folder name of a where: 'typical cdl=1e-08 rs=500' runs in typical_cdl_1e-08_rs_500."""
    return where.replace("=", "_").replace(" ", "_")


def where_of(name):
    """The where of a run folder's name, the inverse of folder_of: typical_rs_500 is 'typical rs=500'."""
    words = name.split("_")
    corner = []
    while words and words[0] not in CONDITIONS:
        corner.append(words.pop(0))
    settings = []
    while words:
        if len(words) < 2 or words[0] not in CONDITIONS:
            raise ValueError(f"unreadable run folder {name!r}")
        settings.append(f"{words.pop(0)}={words.pop(0)}")
    return " ".join(["_".join(corner), *settings])


def run_folder(spec, bench, where):
    folder = Path(spec) / bench / folder_of(where)
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}")
    return folder


def netlist_of(folder):
    """'extracted', 'schematic' or 'extracted but' the schematic cells, from the cells that the run
    simulated."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no cell netlist {path}")
    kinds = {}
    comments = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            if len(fields) < 2:
                raise ValueError(f"{path}: a .subckt line without a name")
            # signoff's note of the extraction heads the comments above the subcircuit
            kinds[fields[1]] = any(comment.startswith(f"* {fields[1]}, extracted") for comment in comments)
        comments = comments + [line] if line.startswith("*") else []
    if not kinds:
        raise ValueError(f"{path} holds no subcircuit")
    if all(kinds.values()):
        return "extracted"
    if not any(kinds.values()):
        return "schematic"
    return "extracted but " + ", ".join(sorted(name for name, drawn in kinds.items() if not drawn))


def read_config(path=CONFIG):
    """A sign-off configuration with its included files: tables merged, [[lists]] joined."""
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(ROOT / include).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            elif isinstance(value, dict):
                config.setdefault(key, {}).update(value)
            else:
                config[key] = value
    return config


def read_limits(path=LIMITS):
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    if not limits.get("spec") or not limits.get("corner"):
        raise ValueError(f"{path} has no [[spec]] or [[corner]]")
    return limits


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    return ", ".join(parts) or "none"


def corner_of(where):
    return where.split()[0]


def setting(where, key):
    """A cell condition of a where, such as rs in 'slow_cold rs=2000'."""
    for part in where.split()[1:]:
        name, _, text = part.partition("=")
        if name == key:
            return float(text)
    raise ValueError(f"no {key} in {where!r}")


def conditions_text(wheres):
    """The corners, samples and cell conditions that a row's values span, in words."""
    corners = []
    samples = 0
    settings = {}
    for where in wheres:
        corner, *rest = where.split()
        if corner not in corners:
            corners.append(corner)
        if rest[:1] == ["sample"]:
            if len(rest) != 2 or not rest[1].isdigit():
                raise ValueError(f"unreadable where {where!r}")
            samples += 1
            continue
        for setting in rest:
            key, _, text = setting.partition("=")
            if key not in CONDITIONS or not text:
                raise ValueError(f"unknown condition {setting!r} in {where!r}")
            scale, unit = CONDITIONS[key]
            settings.setdefault(key, set()).add(float(text) * scale)
    words = ", ".join(corners)
    if samples:
        words = f"{samples} mismatch samples at {words}"
    for key, levels in settings.items():
        unit = CONDITIONS[key][1]
        words += f"; {key} " + " and ".join(f"{level:g}" for level in sorted(levels)) + f" {unit}"
    return words


def spread(values, spec=None):
    """(least, typical, greatest) texts of a row: typical is the typical corner's figure, or the
    median of its runs; a lone figure stands in the column of its limit."""
    numbers = [value.value for value in values]
    typical = [value.value for value in values if corner_of(value.where) == "typical"]
    middle = number(statistics.median(typical)) if typical else ""
    if len(numbers) == 1:
        if typical:
            return "", middle, ""
        if spec is not None and "min" in spec and "max" not in spec:
            return number(numbers[0]), "", ""
        return "", "", number(numbers[0])
    return number(min(numbers)), middle, number(max(numbers))


def bench_of(spec):
    return spec["figure"].split(".")[0]


def row_netlist(spec_folder, spec, values):
    bench = bench_of(spec)
    if bench in ORIGIN:
        return ORIGIN[bench]
    kinds = {netlist_of(run_folder(spec_folder, bench, value.where)) for value in values}
    return kinds.pop() if len(kinds) == 1 else "partly extracted"


def rst_table(columns, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [columns, *rows]:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return lines


def generated_note(sources, run):
    return [f"Generated by doc/plots.py (make datasheet) from {' and '.join(sources)} of {run}.", ""]


def project_rows(limits, config):
    """The configuration's own rows, which the locked limits lack."""
    locked = {spec["name"] for spec in limits["spec"]}
    return [spec for spec in config.get("spec", []) if spec["name"] not in locked]


def characteristics(build, run, limits, own=()):
    """Electrical characteristics of the channel: one line a locked row, then one a row of the
    project's own, and the function bench's other figures."""
    spec_folder = Path(build) / CHANNEL / "spec"
    values = read_values(spec_folder / "values.csv")
    status = read_status(spec_folder / "table.md")
    specs = [*limits["spec"], *own]
    known = {spec["name"] for spec in specs}
    strays = sorted({value.row for value in values} - known)
    if strays:
        raise ValueError(f"values.csv has rows that the limits lack: {', '.join(strays)}")

    rows = []
    missed = []
    for spec in specs:
        own = [value for value in values if value.row == spec["name"]]
        if spec["about"] not in status:
            raise ValueError(f"table.md has no row {spec['about']!r}")
        state = status_word(status[spec["about"]])
        unit = spec.get("unit", "")
        if not own:
            rows.append([spec["about"], "", "", "", "", unit, limit_text(spec), "", state])
            missed.append([spec["about"], limit_text(spec), "", "", state])
            continue
        units = {value.unit for value in own}
        if units != {unit}:
            raise ValueError(f"row {spec['name']} has unit {units}, the limits say {unit!r}")
        least, typical, greatest = spread(own, spec)
        netlist = row_netlist(spec_folder, spec, own)
        rows.append([spec["about"], conditions_text([value.where for value in own]), least, typical,
                     greatest, unit, limit_text(spec), netlist, state])
        if state.startswith("missed"):
            best = min(own, key=lambda value: value.value) if "max" in spec else max(own, key=lambda value: value.value)
            missed.append([spec["about"], limit_text(spec), number(best.value), best.where, state])

    for bench, log, name, about, unit in EXTRAS:
        runs = sorted((spec_folder / bench).iterdir()) if (spec_folder / bench).is_dir() else []
        if not runs:
            raise FileNotFoundError(f"no {bench} runs in {spec_folder / bench}")
        extra = [Value(name, where_of(folder.name), printed(folder / log, name)[0], unit, "") for folder in runs]
        kinds = {netlist_of(folder) for folder in runs}
        least, typical, greatest = spread(extra)
        rows.append([about, conditions_text([value.where for value in extra]), least, typical, greatest,
                     unit, "none", kinds.pop() if len(kinds) == 1 else "partly extracted",
                     f"printed by the {bench} bench, no row"])

    table = generated_note(["spec/values.csv, spec/table.md", "the run folders"], run) + rst_table(
        ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Netlist", "Status"], rows,
        [26, 18, 7, 7, 7, 6, 10, 9, 10])
    unmet = generated_note(["spec/values.csv", "spec/table.md"], run) + rst_table(
        ["Row", "Limit", "Best figure", "Where", "Status"], missed, [34, 14, 10, 14, 18])
    return table, unmet


def transfer_codes(folder):
    gain_code, offset_code = printed(Path(folder) / "command.log", "gain_code", "offset_code")
    if gain_code != int(gain_code) or offset_code != int(offset_code):
        raise ValueError(f"{folder}: codes {gain_code:g} and {offset_code:g} are not whole")
    return int(gain_code), int(offset_code)


def capture_path(folder, name):
    """A capture, or its second run where the settling check ran it again."""
    for candidate in (Path(folder) / f"{name}_again.txt", Path(folder) / f"{name}.txt"):
        if candidate.is_file():
            return candidate
    raise FileNotFoundError(f"no capture {name} in {folder}")


def capture_mean(path):
    time, vout, _ = read_columns(path, 3).T
    return period_mean(time, vout)


def transfer_points(folder, corner):
    """(current, period-mean VOUT) at the six currents with the trimmed codes held. At the trim's
    own supply and temperature the end points are the trim's captures."""
    gain_code, offset_code = transfer_codes(folder)
    at_trim = (corner["vdd"], corner["temp"]) == (TRIM_SUPPLY, TRIM_TEMPERATURE)
    points = []
    for index, current in enumerate(LINEARITY_CURRENTS):
        micro = round(current * 1e6)
        end = index in (0, len(LINEARITY_CURRENTS) - 1)
        name = f"trim_{gain_code}_{offset_code}_{micro}u" if at_trim and end else f"corner_{micro}u"
        points.append((current, capture_mean(capture_path(folder, name))))
    return (gain_code, offset_code), np.array(points)


def powerdown_split(build, run, corner="fast_hot"):
    """The power-down current by block at a corner, from the powerdown bench's log: the blocks on
    VDD, the header's feed of VDDL among them, then the blocks on VDDL that the header feeds. The
    blocks on VDD must add up to the total."""
    path = Path(build) / CHANNEL / "spec" / "powerdown" / corner / "command.log"
    figures = read_printed(path)
    if "idd_na" not in figures:
        raise ValueError(f"{path} prints no idd_na")
    total = figures["idd_na"]
    supply = {name[4:-3]: value for name, value in figures.items()
              if name.startswith("idd_") and name.endswith("_na") and name != "idd_na"}
    logic = {name[5:-3]: value for name, value in figures.items()
             if name.startswith("vddl_") and name.endswith("_na")}
    if "header" not in supply or not logic:
        raise ValueError(f"{path} prints no header share or no VDDL block")
    added = sum(supply.values())
    if abs(added - total) > 0.01 * total + 1e-3:
        raise ValueError(f"{path}: the blocks add up to {added:.4g} nA, the total is {total:.4g} nA")
    def picoamperes(value):
        return f"{abs(value) if abs(value) < 5e-4 else value:.3f}"

    rows = [["VDDL header" if block == "header" else block, "VDD", picoamperes(value),
             f"{100 * value / total:.0f}"] for block, value in sorted(supply.items(), key=lambda item: -item[1])]
    rows += [[block, "VDDL, from the header", picoamperes(value), ""]
             for block, value in sorted(logic.items(), key=lambda item: -item[1])]
    rows.append(["total", "VDD", picoamperes(total), "100"])
    missing = [name for name in ("vmid_na", "vwe_na", "vout_v") if name not in figures]
    if missing:
        raise ValueError(f"{path} prints no {', '.join(missing)}")
    pins = (f"The VMID pin feeds {figures['vmid_na']:.3f} nA and the VWE pin {figures['vwe_na']:.4f} nA, "
            f"and VOUT sits at {figures['vout_v'] * 1e6:.1f} uV.")
    return generated_note([f"the powerdown bench's log at {corner}"], run) + rst_table(
        ["Block", "Supply", "nA", "Share of the total, %"], rows) + ["", pins]


def trim_codes(build, run, limits):
    spec_folder = Path(build) / CHANNEL / "spec" / "transfer"
    wheres = [value.where for value in read_values(Path(build) / CHANNEL / "spec" / "values.csv")
              if value.row in ("gain", "gain_mismatch")]
    if not wheres:
        raise ValueError("values.csv has no gain rows")
    rows = []
    for where in wheres:
        gain_code, offset_code = transfer_codes(run_folder(spec_folder.parent, "transfer", where))
        rows.append([where, gain_code, offset_code])
    return generated_note(["the transfer bench's logs"], run) + rst_table(
        ["Corner or sample", "GAIN[4:0]", "OFFS[4:0]"], rows)


def noise_parts(build, run):
    path = Path(build) / CHANNEL / "spec" / "noise" / "typical" / "post.log"
    if not path.is_file():
        raise FileNotFoundError(f"no noise log {path}")
    parts = []
    for line in path.read_text().splitlines():
        match = CONTRIBUTION.match(line.strip())
        if match:
            parts.append((match.group(1), float(match.group(2))))
    if not parts:
        raise ValueError(f"{path} names no contribution")
    (total,) = printed(path, "input_noise_na")
    squares = sum(value ** 2 for _, value in parts)
    if not math.isclose(math.sqrt(squares), total, rel_tol=2e-3):
        raise ValueError(f"{path}: contributions add to {math.sqrt(squares):.4g} nA, the total is {total:g} nA")
    rows = [[name[0].upper() + name[1:].replace("tia", "TIA"), number(value), f"{100 * value ** 2 / squares:.0f}"] for name, value in parts]
    return generated_note(["the noise bench's log"], run) + rst_table(
        ["Contribution", "nA rms", "Share of the power, %"], rows)


def noise_budget(build, run):
    """The noise bench's budget by contributor: white and flicker parts, where the choppers put it, share."""
    path = Path(build) / CHANNEL / "spec" / "noise" / "typical" / "post.log"
    if not path.is_file():
        raise FileNotFoundError(f"no noise log {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("budget, "):
            continue
        # a contributor's name may hold a comma; the four fields after it hold none
        fields = line.split(", ")
        if len(fields) < 6:
            raise ValueError(f"{path}: unparsed budget line: {line}")
        name = ", ".join(fields[1:-4])
        try:
            white, flicker, share = float(fields[-4]), float(fields[-3]), float(fields[-1])
        except ValueError:
            raise ValueError(f"{path}: unparsed budget line: {line}") from None
        rows.append([name[0].upper() + name[1:], number(white), number(flicker), fields[-2], f"{share:.1f}"])
    if not rows:
        raise ValueError(f"{path} has no budget table")
    shares = sum(float(row[4]) for row in rows)
    if not math.isclose(shares, 100, abs_tol=0.5):
        raise ValueError(f"{path}: the budget's shares add to {shares:.1f} %")
    return generated_note(["the noise bench's log"], run) + rst_table(
        ["Contributor", "White, nA rms", "Flicker, nA rms", "Where the choppers put it", "Share of the power, %"],
        rows, widths=[30, 12, 12, 30, 12])


def device_footprint(path):
    """Area in um2 of a block's kit devices with their contacts, from its schematic: MOS
    (w + 0.5)(l + 1.0), res_high_po (w + 1.4)(l + 4.0) with its heads, MIM (w + 1)(l + 1). The
    block is the subcircuit named as the file; an instance of another subcircuit of the file
    counts that subcircuit's devices."""
    path = Path(path)
    bodies = {}
    current = None
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = bodies.setdefault(words[1].lower(), [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None and line.lower().startswith("x"):
            current.append(line)
    if path.stem.lower() not in bodies:
        raise ValueError(f"{path} holds no subcircuit {path.stem}")

    def footprint(name, within):
        if name in within:
            raise ValueError(f"{path}: subcircuit {name} instantiates itself")
        total = 0.0
        for line in bodies[name]:
            fields = [field for field in line.split(";")[0].split() if "=" not in field]
            if fields[-1].lower() in bodies:
                total += footprint(fields[-1].lower(), within | {name})
                continue
            device = re.search(r"sky130_fd_pr__(\w+)", line)
            if not device:
                continue
            settings = dict(re.findall(r"(\w+)=([-+.\deE]+)", line.split(";")[0]))
            try:
                width, length = float(settings["w"]), float(settings["l"])
                copies = float(settings.get("mult", settings.get("m", 1)))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: a device without w and l: {line.strip()}") from None
            kind = device.group(1)
            if kind.startswith("cap_mim"):
                total += (width + 1) * (length + 1) * copies
            elif kind.startswith("res_"):
                total += (width + 1.4) * (length + 4.0) * copies
            elif "fet" in kind:
                total += (width + 0.5) * (length + 1.0) * copies
            else:
                raise ValueError(f"{path}: unknown device {kind}")
        return total

    total = footprint(path.stem.lower(), frozenset())
    if total == 0:
        raise ValueError(f"{path} holds no kit device")
    return total


def flow_die_area(build):
    """The sequencer's die area in um2 from the flow's last report, beside the sign-off folder."""
    report = Path(build).parent / "flow" / FLOW_REPORT
    if not report.is_file():
        raise FileNotFoundError(f"no flow report {report}")
    figures = json.loads(report.read_text())
    if "finish__design__die__area" not in figures:
        raise ValueError(f"{report} has no finish__design__die__area")
    return float(figures["finish__design__die__area"])


def block_areas(build, run):
    """Drawn area of each drawn block from its own configuration's report, and an estimate for
    each other block: its device footprint times the median ratio of drawn area to footprint."""
    config = read_config()
    if "library" not in config or "cells" not in config["library"]:
        raise ValueError(f"{CONFIG} and its includes list no [library] cells")
    cells = config["library"]["cells"]
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    ratios = {}
    rows = []
    for name in drawn:
        report = Path(build) / name / "report.json"
        if not report.is_file():
            raise FileNotFoundError(f"no report {report}")
        figures = json.loads(report.read_text()).get("figures", {})
        key = f"{name}.area_um2"
        if key not in figures:
            raise ValueError(f"{report} has no {key}")
        area = float(figures[key])
        ratios[name] = area / device_footprint(NETLISTS / f"{name}.spice")
        rows.append((name, area, "drawn"))
    if not ratios:
        raise ValueError(f"{CONFIG} has no drawn block")
    ratio = statistics.median(ratios.values())
    for name in cells:
        if name not in drawn:
            rows.append((name, device_footprint(NETLISTS / f"{name}.spice") * ratio,
                         f"estimate, device footprint x {ratio:.2f}"))
    rows.append(("sequencer", flow_die_area(build), "routed die of the OpenROAD flow"))
    total = sum(area for _, area, _ in rows)
    table = [[name, f"{area:.0f}", source] for name, area, source in rows]
    table.append(["total", f"{total:.0f}", "drawn and estimated"])
    note = (f"Footprints come from the schematics in netlist/. The ratio of drawn area to device "
            f"footprint is {min(ratios.values()):.2f} to {max(ratios.values()):.2f} over the drawn blocks.")
    return generated_note(["the drawn blocks' reports", "the flow's 6_report.json"], run) + rst_table(
        ["Block", "Area, um2", "Source"], table) + ["", note]


def condition_setting(text):
    """A cell condition's setting, a number where it is one, so that rs=2000 and rs = 2000.0 agree."""
    try:
        return float(text)
    except (TypeError, ValueError):
        return str(text)


def parse_where(where):
    """(corner, {condition: setting}) of a where such as 'slow_passives_low cdl=1e-08 rs=2000'."""
    corner, *rest = where.split()
    settings = {}
    for part in rest:
        key, sign, text = part.partition("=")
        if not sign or not key or not text or key in settings:
            raise ValueError(f"unreadable where {where!r}")
        settings[key] = condition_setting(text)
    return corner, settings


def where_words(where):
    """'slow_passives_low cdl=1e-08 rs=2000' in words: 'slow_passives_low, cdl 10 nF, rs 2000 ohm'."""
    corner, settings = parse_where(where)
    words = [corner]
    for key, level in settings.items():
        if key not in CONDITIONS or isinstance(level, str):
            raise ValueError(f"unknown condition {key}={level} in {where!r}")
        scale, unit = CONDITIONS[key]
        words.append(f"{key} {level * scale:g} {unit}")
    return ", ".join(words)


def where_key(corner, settings):
    return corner, tuple(sorted(settings.items()))


def key_text(key):
    corner, settings = key
    return " ".join([corner, *(f"{name}={level:g}" if isinstance(level, float) else f"{name}={level}"
                               for name, level in settings)])


def expected_wheres(spec, corners):
    """Each corner and combination of cell conditions that signoff runs a row at."""
    combinations = [{}]
    for key, levels in sorted(spec.get("at", {}).items()):
        levels = levels if isinstance(levels, list) else [levels]
        combinations = [{**done, key: condition_setting(level)} for done in combinations for level in levels]
    return {where_key(corner, combination) for corner in spec.get("corners", corners) for combination in combinations}


def margin(spec, value):
    """How far a figure lies inside its row's limits, negative outside, as signoff judges a row."""
    sides = ([value - spec["min"]] if "min" in spec else []) + ([spec["max"] - value] if "max" in spec else [])
    if not sides:
        raise ValueError(f"row {spec['name']} has no limit")
    return min(sides)


def margin_words(spec, value):
    """The margin as a share of the nearer limit, or in the row's unit where that limit is zero."""
    nearer = min((spec[side] for side in ("min", "max") if side in spec), key=lambda bar: abs(value - bar))
    if nearer == 0:
        return f"{margin(spec, value):.3g} {spec.get('unit', '')}".strip()
    return f"{100 * margin(spec, value) / abs(nearer):.3g} %"


def limit_words(spec):
    if "min" in spec and "max" in spec:
        words = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec or "max" in spec:
        words = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
    else:
        raise ValueError(f"row {spec['name']} has no limit")
    return f"{words} {spec.get('unit', '')}".strip()


def crossing_values(build, config):
    """Each configured row's values from the run's spec/values.csv. A row or where that the
    configuration has and the run lacks fails, and so does one that the run has twice or alone."""
    values = read_values(Path(build) / CROSSINGS / "spec" / "values.csv")
    specs = config.get("spec", [])
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not specs or not corners:
        raise ValueError("the crossings configuration has no [[spec]] or [[corner]]")
    strays = sorted({value.row for value in values} - {spec["name"] for spec in specs})
    if strays:
        raise ValueError(f"values.csv has rows that the configuration lacks: {', '.join(strays)}")
    rows = {}
    for spec in specs:
        if "samples" in spec:
            raise ValueError(f"row {spec['name']} has mismatch samples, which the record does not show")
        own = [value for value in values if value.row == spec["name"]]
        if not own:
            raise ValueError(f"values.csv has no row {spec['name']}")
        units = {value.unit for value in own}
        if units != {spec.get("unit", "")}:
            raise ValueError(f"row {spec['name']} has unit {units}, the configuration says {spec.get('unit', '')!r}")
        found = [where_key(*parse_where(value.where)) for value in own]
        doubled = sorted({key_text(key) for key in found if found.count(key) > 1})
        if doubled:
            raise ValueError(f"row {spec['name']} has two values at {', '.join(doubled)}")
        expected = expected_wheres(spec, corners)
        lacking = sorted(key_text(key) for key in expected - set(found))
        extra = sorted(key_text(key) for key in set(found) - expected)
        if lacking or extra:
            raise ValueError(f"row {spec['name']}: values.csv lacks {', '.join(lacking) or 'nothing'} "
                             f"and has {', '.join(extra) or 'nothing'} beyond the configuration")
        rows[spec["name"]] = own
    return rows


def crossing_corners(config):
    corners = config.get("corner", [])
    if not corners:
        raise ValueError("the crossings configuration has no [[corner]]")
    rows = []
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp", "res", "cap") if key not in corner]
        if missing:
            raise ValueError(f"corner {corner.get('name', '?')} has no {', '.join(missing)}")
        passives = corner["res"] if corner["res"] == corner["cap"] else f"{corner['res']} and {corner['cap']}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return ["Generated by doc/plots.py (make crossings) from the corners of signoff/crossings.toml.", ""] + rst_table(
        ["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"], rows)


def crossing_rows(build, run, config):
    """Each row's worst and best figure by its margin to the limits, where the worst lies, and the
    row's status, from a run of the crossings configuration."""
    spec_folder = Path(build) / CROSSINGS / "spec"
    values = crossing_values(build, config)
    rows = []
    missed = []
    for spec in config["spec"]:
        own = values[spec["name"]]
        worst = min(own, key=lambda value: margin(spec, value.value))
        best = max(own, key=lambda value: margin(spec, value.value))
        unit = spec.get("unit", "")
        about = spec.get("about", spec["name"])
        state = ("met" if margin(spec, worst.value) >= 0 else "missed") + " (stretch)" * bool(spec.get("stretch"))
        if state.startswith("missed"):
            missed.append(f"{about} at {where_words(worst.where)}")
        rows.append([about, limit_words(spec), f"{worst.value:.5g} {unit}".strip(), where_words(worst.where),
                     f"{best.value:.5g} {unit}".strip(), margin_words(spec, worst.value),
                     row_netlist(spec_folder, spec, own), state])
    if missed:
        summary = f"{len(missed)} of {len(rows)} rows missed: {'; '.join(missed)}."
    else:
        summary = "The row was met." if len(rows) == 1 else f"Each of the {len(rows)} rows was met."
    note = (f"Generated by doc/plots.py (make crossings) from the rows of signoff/crossings.toml and from "
            f"spec/values.csv and the run folders of the crossings configuration in {run}.")
    return [note, ""] + rst_table(["Row", "Limit", "Worst", "Where", "Best", "Margin", "Netlist", "Status"], rows,
                                  [26, 12, 10, 18, 10, 7, 9, 8]) + ["", summary]


def save(figure, path, run, source):
    """Writes a figure as a palette PNG, which keeps it small, with its run in the text chunks."""
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Source", source)
    info.add_text("Run", run)
    image.save(path, optimize=True, pnginfo=info)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise ValueError(f"{path} is {size} bytes, over {LARGEST_PNG}")


def corners_of(limits):
    return {corner["name"]: corner for corner in limits["corner"]}


def plot_transfer(build, run, limits, path):
    import matplotlib.pyplot as plt

    spec_folder = Path(build) / CHANNEL / "spec"
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for name, corner in corners_of(limits).items():
        (gain_code, offset_code), points = transfer_points(run_folder(spec_folder, "transfer", name), corner)
        currents, outputs = points.T
        label = f"{name}, GAIN {gain_code}, OFFS {offset_code}"
        upper.plot(currents * 1e6, outputs, "o-", label=label)
        lower.plot(currents * 1e6, (outputs - TARGET_INTERCEPT - TARGET_GAIN * currents) * 1e3, "o-")
    span = np.array([0, LINEARITY_CURRENTS[-1]])
    upper.plot(span * 1e6, TARGET_INTERCEPT + TARGET_GAIN * span, "k:", label="0.1 V + 40 mV/uA x I")
    upper.set_ylabel("period-mean VOUT, V")
    upper.legend(fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.axhline(0, color="k", linewidth=0.8)
    lower.set_ylabel("from the ideal line, mV")
    lower.set_xlabel("working-electrode current, uA")
    lower.grid(True, alpha=0.3)
    figure.suptitle("Transfer after trim, codes held at each corner", fontsize=10)
    figure.tight_layout()
    save(figure, path, run, "doc/plots.py from the transfer bench's captures")
    plt.close(figure)


def read_wakeup(path, columns=WAKEUP_COLUMNS):
    data = read_columns(path, len(columns))
    return {name: data[:, index] for index, name in enumerate(columns)}


def plot_wakeup(build, run, path, columns=WAKEUP_COLUMNS):
    import matplotlib.pyplot as plt

    spec_folder = Path(build) / CHANNEL / "spec"
    runs = [value for value in read_values(spec_folder / "values.csv") if value.row == "wakeup"]
    if not runs:
        raise ValueError("values.csv has no wakeup row")
    worst = max(runs, key=lambda value: value.value)
    logic = [name for name in ("hold", "ready") if name in columns]
    panels = 2 + bool(logic)
    figure, axes = plt.subplots(panels, 1, figsize=(6.4, 2.0 + 1.6 * panels), sharex=True,
                                gridspec_kw={"height_ratios": [3] + [1.2] * (panels - 1)})
    corners = sorted({corner_of(value.where) for value in runs})
    highest = max(setting(value.where, "rs") for value in runs)
    for value in runs:
        record = read_wakeup(run_folder(spec_folder, "wakeup", value.where) / "wakeup.txt", columns)
        first = (record["time"] >= FIRST_RISE) & (record["time"] <= FIRST_RISE + AWAKE)
        record = {name: column[first] for name, column in record.items()}
        time = record["time"] - FIRST_RISE
        if value is worst:
            axes[0].plot(time * 1e6, record["vout"], color="0.8", linewidth=0.5, label=f"VOUT, {value.where}")
            final = running_period_mean(time, record["vout"])[1][-1]
            for bound in (1 - TOLERANCE, 1 + TOLERANCE):
                axes[0].axhline(final * bound, color="k", linewidth=0.6, linestyle=":")
            axes[0].axvline(value.value, color="k", linewidth=0.8, linestyle="--")
            axes[1].plot(time * 1e6, record["summing"], color="C0", linewidth=0.6, label=f"P, {value.where}")
            for index, name in enumerate(logic):
                axes[2].plot(time * 1e6, record[name], color=f"C{index + 1}", label=name.upper())
        ends, means = running_period_mean(time, record["vout"])
        style = "--" if setting(value.where, "rs") == highest else "-"
        axes[0].plot(ends * 1e6, means, style, color=f"C{corners.index(corner_of(value.where))}",
                     linewidth=1.0, label=f"period mean, {value.where}")
    axes[0].set_ylabel("VOUT, V")
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].set_ylabel("P, V")
    axes[1].legend(fontsize=7)
    if logic:
        axes[2].set_ylabel("V")
        axes[2].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time after EN rises, us")
    figure.suptitle(f"Wake-up at 30 uA from a relaxed 40 nF cell; vertical line: {worst.value:g} us at {worst.where}",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path, run, "doc/plots.py from the wakeup bench's records")
    plt.close(figure)


def loop_gain(path):
    columns = read_columns(path, 9)
    frequency = columns[:, 0]
    gain = tian_loop_gain(columns[:, 1] + 1j * columns[:, 2], columns[:, 4] + 1j * columns[:, 5],
                          columns[:, 7] + 1j * columns[:, 8])
    return frequency, gain


def worst_loop(folder, margin_of=phase_margin):
    """The loop record with the least margin in a run folder, with that margin."""
    paths = sorted(Path(folder).glob("loop*.txt"))
    if not paths:
        raise FileNotFoundError(f"no loop records in {folder}")
    margins = {path: margin_of(*loop_gain(path)) for path in paths}
    path = min(margins, key=margins.get)
    return path, margins[path]


def margin_reader(bench, config):
    """The margin that a loop bench's measurement reads: at its last downward crossing where its
    post command says --last, otherwise the worst over every crossing."""
    posts = [entry.get("post", "") for entry in config.get("bench", []) if entry["name"] == bench]
    if len(posts) != 1:
        raise ValueError(f"the configuration has {len(posts)} benches named {bench}")
    return last_crossing_margin if "--last" in posts[0].split() else phase_margin


def plot_loops(build, run, limits, path, config=None):
    import matplotlib.pyplot as plt

    config = read_config() if config is None else config
    spec_folder = Path(build) / CHANNEL / "spec"
    values = read_values(spec_folder / "values.csv")
    loops = [spec for spec in [*limits["spec"], *project_rows(limits, config)] if spec["figure"].endswith(".pm_deg")]
    if not loops:
        raise ValueError("the limits have no phase margin row")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for spec in loops:
        own = [value for value in values if value.row == spec["name"]]
        if not own:
            raise ValueError(f"values.csv has no row {spec['name']}")
        worst = min(own, key=lambda value: value.value)
        record, margin = worst_loop(run_folder(spec_folder, bench_of(spec), worst.where),
                                    margin_reader(bench_of(spec), config))
        frequency, gain = loop_gain(record)
        phase = np.unwrap(np.angle(gain))
        phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
        label = f"{bench_of(spec)}, {worst.where}, {record.stem}: {margin:.1f} deg"
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        lower.semilogx(frequency, np.degrees(phase))
    upper.axhline(0, color="k", linewidth=0.8)
    upper.set_ylabel("loop gain, dB")
    upper.legend(fontsize=6.5)
    lower.axhline(-180, color="k", linewidth=0.8)
    lower.axhline(180, color="k", linewidth=0.8, linestyle=":")
    lower.set_ylabel("phase, deg")
    lower.set_xlabel("frequency, Hz")
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Loop gains by Tian's probe, each at its least margin", fontsize=10)
    figure.tight_layout()
    save(figure, path, run, "doc/plots.py from the loop benches' records")
    plt.close(figure)


def write(path, lines):
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots and tables from a sign-off run")
    parser.add_argument("build", nargs="?", default="build/signoff", help="the run's build/signoff folder")
    parser.add_argument("--run", required=True, help="the run, in words, as the tables name it")
    parser.add_argument("--crossings", action="store_true",
                        help="the crossings record's tables from a run of signoff/crossings.toml, in place of the datasheet's")
    options = parser.parse_args(arguments)
    build = Path(options.build)
    if options.crossings:
        if not (build / CROSSINGS / "spec").is_dir():
            raise FileNotFoundError(f"no {CROSSINGS}/spec in {build}")
        config = read_config(CROSSINGS_CONFIG)
        rows = crossing_rows(build, options.run, config)
        TABLES.mkdir(exist_ok=True)
        write(TABLES / "crossings_corners.rst", crossing_corners(config))
        write(TABLES / "crossings_rows.rst", rows)
        return
    if not (build / CHANNEL / "spec").is_dir():
        raise FileNotFoundError(f"no {CHANNEL}/spec in {build}")
    limits = read_limits()

    TABLES.mkdir(exist_ok=True)
    write(TABLES / "run.rst", [f".. generated by doc/plots.py (make datasheet): the run that the figures come from",
                               "", f".. |run| replace:: {options.run}"])
    table, unmet = characteristics(build, options.run, limits, project_rows(limits, read_config()))
    write(TABLES / "characteristics.rst", table)
    write(TABLES / "not_met.rst", unmet)
    write(TABLES / "powerdown.rst", powerdown_split(build, options.run))
    write(TABLES / "trim_codes.rst", trim_codes(build, options.run, limits))
    write(TABLES / "noise.rst", noise_parts(build, options.run))
    write(TABLES / "noise_budget.rst", noise_budget(build, options.run))
    write(TABLES / "areas.rst", block_areas(build, options.run))

    plot_transfer(build, options.run, limits, DOC / "transfer.png")
    plot_wakeup(build, options.run, DOC / "wakeup.png")
    plot_loops(build, options.run, limits, DOC / "loop_gains.png")
    for name in ("transfer.png", "wakeup.png", "loop_gains.png"):
        print(f"doc/{name}: {(DOC / name).stat().st_size} bytes")


if __name__ == "__main__":
    main(sys.argv[1:])
