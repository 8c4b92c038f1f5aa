import re
from pathlib import Path

import numpy as np
import pytest

from measure import noise

FREQUENCY = np.logspace(0, 6, 601)
RK = 8.466e3
TAP_STEP = 20e-6 * RK
ZERO = np.zeros_like(FREQUENCY)
FLAT_TRANSFER = np.full_like(FREQUENCY, 500e3)
FOLDED = sum(8 / (n * np.pi) ** 2 for n in noise.HARMONICS)
SQUARE = sum(32 / (n * np.pi) ** 2 for n in noise.HARMONICS)


def flat(level):
    return np.full_like(FREQUENCY, level), ZERO


def parts_of(phase_a=None, phase_b=None, output_b=None, transfer=FLAT_TRANSFER, chopped=None):
    return noise.budget(TAP_STEP, FREQUENCY, phase_a or {}, phase_b or {}, output_b or {}, transfer, chopped)


def test_white_front_end_noise_passes_at_baseband_and_folded_with_weight_one():
    current = 1e-24
    rows, parts = parts_of({"xchip.xbuffer.xinput_sense": flat(current * RK ** 2)})
    assert parts["front end at baseband"] == pytest.approx(current * (noise.BANDWIDTH - 1), rel=1e-9, abs=0)
    assert parts["front end folded"] == pytest.approx(current * noise.BANDWIDTH * FOLDED, rel=1e-9, abs=0)
    assert FOLDED == pytest.approx(0.96, abs=0.005)
    assert rows[0][0] == "xchip.xbuffer.xinput_sense" and rows[0][3] == 0


def test_front_end_is_the_phase_a_excess_over_phase_b():
    current = 1e-24
    _, parts = parts_of({"xchip.xcontrol.xload": flat(3 * current * RK ** 2)},
                        {"xchip.xcontrol.xload": flat(current * RK ** 2)})
    assert parts["front end at baseband"] == pytest.approx(2 * current * (noise.BANDWIDTH - 1), rel=1e-9, abs=0)


def test_tia_noise_is_folded_by_the_square_wave_alone():
    level = 1e-16
    _, parts = parts_of({"xchip.xtia.xninp": flat(level)}, {"xchip.xtia.xninp": flat(level)},
                        {"xchip.xtia.xninp": flat(1e-10)})
    assert set(parts) == {"tia folded"}
    assert parts["tia folded"] == pytest.approx(level * SQUARE * noise.BANDWIDTH / RK ** 2, rel=1e-9, abs=0)


def test_unchopped_back_end_noise_is_referred_by_the_channel_gain():
    level = 1e-14
    rows, parts = parts_of(output_b={"xchip.xintegrator.xinput_plus": flat(level)})
    assert parts["correlator and integrator at baseband"] == pytest.approx(level * (1e6 - 1) / noise.GAIN ** 2, rel=1e-9, abs=0)
    assert rows[0][1] == "baseband"


def test_chopper_removes_flicker_and_keeps_white_noise():
    pole = 2.65e3
    transfer = 500e3 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    flicker = 1e-18 * 1e3 / FREQUENCY
    white = np.full_like(FREQUENCY, 1e-21)
    at_vout = (white + flicker) * transfer ** 2
    output = {"xchip.xmultiplier.xpair_tap": (at_vout, flicker * transfer ** 2)}
    rows, parts = parts_of(output_b=output, transfer=transfer)
    expected_white = 1e-21 * 500e3 ** 2 * FOLDED * noise.BANDWIDTH / noise.GAIN ** 2
    expected_flicker = sum(8 / (n * np.pi) ** 2 * 1e-15 / (n * noise.REFERENCE) for n in noise.HARMONICS) \
        * 500e3 ** 2 * noise.BANDWIDTH / noise.GAIN ** 2
    name, where, white_power, flicker_power = rows[0]
    assert where == "chopped"
    assert white_power == pytest.approx(expected_white, rel=1e-3, abs=0)
    assert flicker_power == pytest.approx(expected_flicker, rel=1e-3, abs=0)
    _, unchopped = parts_of(output_b=output, transfer=transfer, chopped=[])
    assert flicker_power < 0.01 * unchopped["correlator and integrator at baseband"]


def test_the_chopped_list_moves_an_instance():
    assert noise.place("xchip.xmultiplier.xcascode_sink") == "baseband"
    assert noise.place("xchip.xmultiplier.xcascode_sink", ["xchip.xmultiplier.xcascode_*"]) == "chopped"
    assert noise.place("xchip.xmultiplier.xload_tap") == "chopped"
    assert noise.place("xchip.xmultiplier.xmirror_first_half") == "chopped"
    assert noise.place("xchip.xmultiplier.xmirror_cascode_in") == "baseband"
    assert noise.place("xchip.xmultiplier.xpair_tap") == "chopped"
    assert noise.place("xcell.rre") == "cell"
    assert noise.place("rmid") == "bench"


def test_swapped_phases_fail():
    front = {"xchip.xbuffer.xinput_sense": flat(1e-16)}
    with pytest.raises(ValueError, match="swapped"):
        parts_of({}, front)


def test_missing_transfer_or_wrong_tap_step_fail():
    with pytest.raises(ValueError):
        parts_of({"xchip.xbuffer.xinput_sense": flat(1e-16)}, transfer=FLAT_TRANSFER[:10])
    with pytest.raises(ValueError):
        noise.budget(20e-6 * RK * 1e3, FREQUENCY, {}, {}, {}, FLAT_TRANSFER)


def test_per_device_spectra_group_by_instance_and_split_flicker():
    vectors = {
        "frequency": FREQUENCY,
        "onoise.m.xchip.xbuffer.x3.msky130_fd_pr__nfet_01v8": np.full_like(FREQUENCY, 5.0),
        "onoise.m.xchip.xbuffer.x3.msky130_fd_pr__nfet_01v8.1overf": np.full_like(FREQUENCY, 4.0),
        "onoise.m.xchip.xbuffer.x3.msky130_fd_pr__nfet_01v8.id": np.full_like(FREQUENCY, 3.0),
        "onoise_r.xchip.xcontrol.xdivider1.rbody": np.full_like(FREQUENCY, 1.0),
        "onoise_r.xchip.xcontrol.xdivider1.rbody_thermal": np.full_like(FREQUENCY, 1.0),
        "onoise_r.xchip.xcontrol.xdivider1.rhead": np.full_like(FREQUENCY, 2.0),
        "onoise_r.xcell.rre": np.full_like(FREQUENCY, 2.0),
        "onoise_rmid": np.full_like(FREQUENCY, 1.0),
        "onoise_rmid_1overf": ZERO,
    }
    vectors["onoise_spectrum"] = np.sqrt(np.full_like(FREQUENCY, 25 + 1 + 4 + 4 + 1))
    table = noise.spectra(vectors)
    assert set(table) == {"xchip.xbuffer.x3", "xchip.xcontrol.xdivider1", "xcell.rre", "rmid"}
    assert table["xchip.xbuffer.x3"][0] == pytest.approx(25, abs=0)
    assert table["xchip.xbuffer.x3"][1] == pytest.approx(16, abs=0)
    assert table["xchip.xcontrol.xdivider1"][0] == pytest.approx(5, abs=0)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * np.sqrt(2)
    with pytest.raises(ValueError, match="add up"):
        noise.spectra(vectors)


def test_extracted_fingers_take_their_schematic_names(tmp_path):
    (tmp_path / "buffer.spice").write_text(
        ".subckt buffer VDD VSS A B\n"
        "xpair_a da A tail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58\n"
        "xlow da da VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58\n.ends\n")
    cells = (".subckt buffer VDD VSS A B\nX0 tail A da VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3\n"
             "X1 da A tail VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3\nX2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3\n"
             "X3 da da VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n.ends\n")
    names = noise.schematic_names(cells, tmp_path, "xbuf VDD VSS A B buffer\n")
    assert names == {"xchip.xbuf.x0": "xchip.xbuf.xpair_a", "xchip.xbuf.x1": "xchip.xbuf.xpair_a",
                     "xchip.xbuf.x2": "xchip.xbuf.dummy", "xchip.xbuf.x3": "xchip.xbuf.xlow"}
    merged = noise.renamed({"xchip.xbuf.x0": (1.0, 0.5), "xchip.xbuf.x1": (2.0, 0.5)}, names)
    assert merged == {"xchip.xbuf.xpair_a": (3.0, 1.0)}


def test_report_lines_add_up_for_the_datasheet():
    current = 1e-24
    rows, parts = parts_of({"xchip.xbuffer.xinput_sense": flat(current * RK ** 2),
                            "xcell.rre": flat(current * RK ** 2)},
                           output_b={"xchip.xintegrator.xload": flat(1e-14)})
    lines = noise.report(rows, parts)
    contribution = re.compile(r"^([a-z ]+): (\S+) nA rms$")
    values = [float(found.group(2)) for found in map(contribution.match, lines) if found]
    total = float(lines[-1].split("=")[1])
    assert lines[-1].startswith("input_noise_na = ")
    assert np.sqrt(sum(value ** 2 for value in values)) == pytest.approx(total, rel=2e-3, abs=0)
    devices = [line.split(", ") for line in lines if line.startswith("device, ")]
    assert [fields[1] for fields in devices] == ["xchip.xintegrator.xload", "xchip.xbuffer.xinput_sense", "xcell.rre"]
    assert sum(float(fields[5]) for fields in devices) == pytest.approx(100, abs=0.05)
    budget = [line.split(", ") for line in lines if line.startswith("budget, ")]
    assert [fields[1] for fields in budget] == ["WE buffer amplifier", "cell resistors", "integrator amplifier"]
    assert sum(float(fields[5]) for fields in budget) == pytest.approx(100, abs=0.05)


def test_every_multiplier_device_has_a_budget_group():
    devices = noise.netlist_instances(Path("netlist/multiplier.spice").read_text())["multiplier"]
    groups = {name: noise.group(f"xchip.xmultiplier.{name}") for name in devices}
    assert groups["xload_tap"] == groups["xrcopy_vmid"] == "multiplier loads and copies"
    assert groups["xmirror_first_half"] == groups["xrmirror_second"] == "multiplier mirror"
    assert groups["xswap_a_tap"] == groups["xcascode_sink"] == "multiplier chopper 2 and cascodes"
    assert noise.group("xchip.xintegrator.xr3_7") == "integrator R3"
    assert noise.group("xchip.xintegrator.xra_16") == "integrator Ra"


def write_raw(path, names, values, points=None):
    points = values.shape[0] if points is None else points
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_rawfile_reads_back(tmp_path):
    values = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 2.0)])
    write_raw(tmp_path / "plot.raw", ["frequency", "onoise_spectrum"], values)
    vectors = noise.read_raw(tmp_path / "plot.raw")
    assert set(vectors) == {"frequency", "onoise_spectrum"}
    assert vectors["onoise_spectrum"] == pytest.approx(2.0, abs=0)


def test_missing_or_garbled_rawfile_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_raw(tmp_path / "absent.raw")
    values = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 2.0)])
    write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], values[:-1], points=FREQUENCY.size)
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 1\n")
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "text.raw")
    values[3, 1] = np.nan
    write_raw(tmp_path / "nan.raw", ["frequency", "onoise_spectrum"], values)
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "nan.raw")
