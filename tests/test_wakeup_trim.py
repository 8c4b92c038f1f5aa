from types import SimpleNamespace

from trim import wakeup


def channel(tmp_path, comment, rs_line, rs=1000.0):
    header = tmp_path / f"header_{comment}_{rs}.spice"
    header.write_text(f"* slow_cold {comment}\n.temp -10\n{rs_line}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias A\n.ends\n")
    return SimpleNamespace(header=str(header), netlist=str(netlist), rs=rs, cdl=20e-9)


def test_runs_at_both_ends_of_rs_share_one_trim(tmp_path):
    first = wakeup.trim_name(channel(tmp_path, "rs=500", ".param rs=500"))
    second = wakeup.trim_name(channel(tmp_path, "rs=2000", ".param rs=2000"))
    assert first == second


def test_another_cell_or_corner_trims_again(tmp_path):
    base = wakeup.trim_name(channel(tmp_path, "a", ".param rs=500"))
    assert wakeup.trim_name(channel(tmp_path, "a", ".param rs=500", rs=2000.0)) != base
    assert wakeup.trim_name(channel(tmp_path, "b", ".param rs=500\n.temp 70")) != base
