import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.data import read_columns, run_folder
from measure.signal import REFERENCE_PERIOD, period_mean, settling_residual

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

# KLU and reltol 2e-3 take a 300 us transient from 37 to 21 s and move its period mean by 0.11 mV.
# Transients only: KLU breaks .noise.
TRANSIENT_OPTIONS = ".options klu reltol=2e-3"

# A capture's step caps its time step. 250 ns against 100 ns moved a 30 uA capture's period mean by
# at most 0.06 mV and took a fifth off its CPU time (a 100 us capture at typical, run while
# designing and not kept); REF's edges set their own time points.
CAPTURE_STEP = 250e-9

# each capture is judged by how far its last period mean can still be from the final value
SETTLING_TOLERANCE = 0.5e-3
SETTLING_LAG = 40e-6


def integrator_tau():
    """R3 C2 of the corner, 63 us, or 80 us with high sheet resistance and capacitance."""
    return 80e-6 if os.environ.get("SIGNOFF_RES") == "high" else 63e-6

# P starts at the op-amp reference, 5/9 VMID, until captures show where it settles. A start that
# ignores the integrator's offset, or P's ripple, which grows with the current, moves VOUT by the
# same amount at once, since C2 holds its charge.
REFERENCE_SUMMING = 0.5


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
    """One record (time, VOUT, P): the period-mean VOUT of its last reference period, how far an
    exponential approach with the integrator's tau still has to go from it, and VOUT and the
    summing node P at the last whole period, the phase at which every record starts."""
    current: float
    mean: float
    residual: float
    boundary: float
    summing: float


def read_capture(path, current, tau):
    time, vout, summing = read_columns(path, 3).T
    boundary = np.floor(time[-1] / REFERENCE_PERIOD + 1e-6) * REFERENCE_PERIOD
    return Capture(current, period_mean(time, vout), settling_residual(time, vout, tau, SETTLING_LAG),
                   float(np.interp(boundary, time, vout)), float(np.interp(boundary, time, summing)))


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
        self.settled_summing = {}
        self.runs = 0
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def summing(self, current):
        """P at the start of a record at this current, on the line through the latest captures."""
        known = sorted(self.settled_summing.items())
        if not known:
            return REFERENCE_SUMMING
        if len(known) == 1:
            return known[0][1]
        currents, values = np.array(known).T
        slope, intercept = np.polyfit(currents, values, 1)
        return intercept + slope * current

    def deck(self, points, supply, temperature, enable, extra=(), probes=(), macro=False, step=CAPTURE_STEP):
        first = points[0]
        summing = "v(xchip.xreadout.P)" if macro else "v(xchip.P)"
        tops = ["readout", "concorr"] if macro else ["readout"]
        lines = [
            "* concorr channel captures",
            f".include {self.header}",
            f".include {self.netlist}",
            f".temp {temperature:g}",
            f".param vdd={supply:g}",
            *(f".include {ROOT}/netlist/{top}.spice" for top in tops),
            f".include {ROOT}/benches/sensor.spice",
            f".param isig={first.current:g} rs={self.rs:g} cdl={self.cdl:g}",
            f".param gain_code={first.gain_code} offs_code={first.offset_code} start={first.start:g}",
            f".param summing={self.summing(first.current):.6g}",
            enable,
            f".include {ROOT}/benches/pins.spice",
            f".include {ROOT}/benches/{'macro' if macro else 'settled'}.spice",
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
                f"alterparam summing={self.summing(point.current):.6g}",
                "reset",
                f"tran {step:g} {point.hold:.4g}",
                f"wrdata {point.name}.txt {' '.join(['v(VOUT)', summing, *probes])}",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, points, supply, temperature, enable="ven en_source 0 {vdd}", extra=(), probes=(),
            macro=False, step=CAPTURE_STEP):
        """Runs the points in one ngspice session and returns the capture paths. Records hold time,
        VOUT and P, then the probes. The settled readout has HOLD low; macro runs the whole macro
        with its wake sequencer. step is the transient's step, which also caps the time step."""
        self.runs += 1
        name = f"channel_{self.runs}"
        deck = self.folder / f"{name}.spice"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(points, supply, temperature, enable, extra, probes, macro, step))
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
        captures = [read_capture(path, point.current, tau) for point, path in zip(points, paths)]
        self.settled_summing.update((capture.current, capture.summing) for capture in captures)
        return captures
