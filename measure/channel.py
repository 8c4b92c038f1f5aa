import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from measure.data import read_columns, run_folder
from measure.signal import period_mean, settling_residual

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

# KLU and reltol 2e-3 take a 300 us transient from 37 to 21 s and move its period mean by 0.11 mV.
# Transients only: KLU breaks .noise.
TRANSIENT_OPTIONS = ".options klu reltol=2e-3"

# each capture is judged by how far its last period mean can still be from the final value
SETTLING_TOLERANCE = 0.5e-3
SETTLING_LAG = 40e-6


@dataclass
class Point:
    """One transient of the channel: a sensor current held with fixed codes from a start on VOUT."""
    name: str
    current: float
    gain_code: int
    offset_code: int
    hold: float
    start: float


@dataclass
class Capture:
    current: float
    mean: float
    residual: float


def read_capture(path, tau=None):
    """Period-mean VOUT of the last reference period of a capture (time, VOUT), and with tau the
    distance that an exponential approach still has to go from it."""
    columns = read_columns(path, 2)
    mean = period_mean(columns[:, 0], columns[:, 1])
    if tau is None:
        return mean
    return mean, settling_residual(columns[:, 0], columns[:, 1], tau, SETTLING_LAG)


def is_mismatch_sample(header):
    return ".param MC_MM_SWITCH=1" in Path(header).read_text()


class Channel:
    """ngspice runs of the whole channel on one header and one netlist, so every run of a
    mismatch sample draws the same devices."""

    def __init__(self, folder=None, rs=None, cdl=20e-9):
        self.folder = Path(folder) if folder else run_folder()
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.rs = rs if rs is not None else float(os.environ.get("SIGNOFF_RS", 1000))
        self.cdl = cdl
        self.runs = 0
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def deck(self, points, supply, temperature, enable, extra=()):
        first = points[0]
        lines = [
            "* concorr channel captures",
            f".include {self.header}",
            f".include {self.netlist}",
            f".temp {temperature:g}",
            f".param vdd={supply:g}",
            f".include {ROOT}/netlist/concorr.spice",
            f".include {ROOT}/benches/sensor.spice",
            f".param isig={first.current:g} rs={self.rs:g} cdl={self.cdl:g}",
            f".param gain_code={first.gain_code} offs_code={first.offset_code} start={first.start:g}",
            enable,
            f".include {ROOT}/benches/pins.spice",
            TRANSIENT_OPTIONS,
            *extra,
            ".control",
            "set wr_singlescale",
        ]
        for point in points:
            lines += [
                f"alterparam isig={point.current:g}",
                f"alterparam gain_code={point.gain_code}",
                f"alterparam offs_code={point.offset_code}",
                f"alterparam start={point.start:g}",
                "reset",
                f"tran 100n {point.hold:.4g}",
                f"wrdata {point.name}.txt v(VOUT)",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, points, supply, temperature, enable="ven en_source 0 {vdd}", extra=()):
        """Runs the points in one ngspice session and returns the capture paths."""
        self.runs += 1
        name = f"channel_{self.runs}"
        deck = self.folder / f"{name}.spice"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(points, supply, temperature, enable, extra))
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.folder,
                                stdout=subprocess.DEVNULL)
        text = log.read_text(errors="replace") if log.is_file() else ""
        if result.returncode != 0:
            raise RuntimeError(f"ngspice exited with {result.returncode}; see {log}")
        errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if errors:
            raise RuntimeError(f"ngspice reported an error in {log}: {errors[0].strip()}")
        temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
        if len(temperatures) < len(points):
            raise RuntimeError(f"{log} shows {len(temperatures)} analyses for {len(points)} runs")
        wrong = [value for value in temperatures if abs(value - temperature) > 1e-6]
        if wrong:
            raise RuntimeError(f"{log}: an analysis ran at {wrong[0]:g} C, not {temperature:g} C")
        return [self.folder / f"{point.name}.txt" for point in points]

    def captures(self, points, supply, temperature, tau, **options):
        paths = self.run(points, supply, temperature, **options)
        return [Capture(point.current, *read_capture(path, tau)) for point, path in zip(points, paths)]
