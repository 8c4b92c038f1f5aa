"""Reset test of the sequencer in Icarus: prints unknown_outputs."""
import re
import subprocess
import sys

from logic.icarus import ROOT, compiled
from measure.data import run_folder


def main():
    folder = run_folder()
    program = compiled(folder, "logic_reset", ROOT / "benches/logic_reset.sv")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        sys.exit(f"vvp failed with {result.returncode}")
    if len(re.findall(r"^unknown_outputs = \d+$", result.stdout, re.M)) != 1:
        sys.exit("the reset test printed no single unknown_outputs")


if __name__ == "__main__":
    main()
