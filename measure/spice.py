import re
import subprocess
from pathlib import Path

from measure.channel import SPICEINIT

def run(folder, name, lines, temperature=None, analyses=None):
    """Runs one deck in folder and returns its log. An ngspice error, a non-zero exit, an analysis
    at another temperature or fewer analyses than expected fail."""
    folder = Path(folder)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.is_file():
        spiceinit.write_text(SPICEINIT)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}: {result.stderr[-500:]}")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or "is not available" in line]
    if errors:
        raise RuntimeError(f"ngspice reported an error in {log}: {errors[0].strip()}")
    if temperature is not None:
        seen = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
        if analyses is not None and len(seen) < analyses:
            raise RuntimeError(f"{log} shows {len(seen)} analyses, expected {analyses}")
        wrong = [value for value in seen if abs(value - temperature) > 1e-6]
        if wrong:
            raise RuntimeError(f"{log}: an analysis ran at {wrong[0]:g} C, not {temperature:g} C")
    return text
