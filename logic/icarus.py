"""Icarus Verilog runs of the sequencer's RTL."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/sequencer.sv"


def counts(path=RTL):
    """HOLD_CYCLES and READY_CYCLES, the RTL's own defaults."""
    text = Path(path).read_text()
    values = []
    for name in ("HOLD_CYCLES", "READY_CYCLES"):
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise ValueError(f"{path} sets {name} {len(found)} times, expected once")
        values.append(int(found[0]))
    return tuple(values)


def compiled(folder, name, *sources):
    """iverilog's output for the RTL and the given sources, in folder."""
    output = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), str(RTL), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"iverilog failed on {name}: {result.stderr[-1000:]}")
    return output
