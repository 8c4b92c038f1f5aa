import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parent.parent / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=1
X1 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=4 as=1 ps=2 w=4 l=1
X2 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=4 w=4 l=2
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
C0 A VSS 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_mult():
    text, fingers, count = merge_fingers.merged(NETLIST)
    assert (fingers, count) == (4, 2)
    first, second = devices(text)
    assert first[1:6] == ["A", "B", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "m=2" in first and "mult=2" in first and "ad=1" in first and "as=3" in first
    assert "l=2" in second and not any(word.startswith("m=") for word in second)
    assert "C0 A VSS 1.5f" in text


def test_a_device_with_m_already_fails():
    with pytest.raises(ValueError):
        merge_fingers.merged(NETLIST.replace("w=4 l=2", "w=4 l=2 m=2"))
