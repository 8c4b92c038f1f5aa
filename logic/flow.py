"""Figures of the stock OpenROAD flow's reports on the sequencer: violations and worst slacks."""
import json
import re
import sys
from pathlib import Path

FLOW = Path("build/flow")
LOGS = FLOW / "logs/sky130hd/sequencer/base"
RESULTS = FLOW / "results/sky130hd/sequencer/base"

# routing, antenna and electrical-rule violations, each from the step that reports it
VIOLATIONS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"],
}
SLACKS = {"setup_slack_ns": "finish__timing__setup__ws", "hold_slack_ns": "finish__timing__hold__ws"}


def metrics(path):
    if not path.is_file():
        raise FileNotFoundError(f"no flow report {path}; run make flow")
    return json.loads(path.read_text())


def value(report, name, path):
    if name not in report:
        raise KeyError(f"{path} has no {name}")
    number = float(report[name])
    if number != number:
        raise ValueError(f"{path}: {name} is not a number")
    return number


def figures(logs=LOGS, results=RESULTS):
    """The flow times both corners with the derate: a report that shows otherwise fails."""
    log = (logs / "6_report.log").read_text()
    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty -corner {corner} ", log):
            raise ValueError(f"the final report did not load the {corner} corner")
    constraints = (results / "6_final.sdc").read_text()
    for kind, factor in (("early", 0.95), ("late", 1.05)):
        found = re.search(rf"set_timing_derate -{kind} (\S+)", constraints)
        if not found or abs(float(found.group(1)) - factor) > 1e-9:
            raise ValueError(f"the final constraints lack the {kind} derate of {factor}")

    violations = 0
    for name, keys in VIOLATIONS.items():
        report = metrics(logs / name)
        violations += sum(value(report, key, logs / name) for key in keys)
    final = metrics(logs / "6_report.json")
    slacks = {figure: value(final, key, logs / "6_report.json") for figure, key in SLACKS.items()}
    return {"violations": violations, **slacks}


def main():
    try:
        results = figures()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"logic_flow: {error}")
    for name, number in results.items():
        print(f"{name} = {number:g}")


if __name__ == "__main__":
    main()
