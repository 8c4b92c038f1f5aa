import numpy as np
import pytest

from measure.powerdown import (LEVELS, ROOT, WINDOW_END, check_sum, figures, instance_paths, instrument,
                               split, window_mean)

TOP = """* two levels
.subckt top VDD VSS A
xmiddle VDD VSS A VDDL middle
xlogic VDDL VSS A logic
cwire A VSS 1f
.ends top
"""

MIDDLE = """.subckt middle vdd VSS A VDDL
xbias vdd VSS
+ A VDDL bias
xamp VDD VSS A amp w=2
.ends middle
"""

BENCH = "vdd VDD 0 1.8\nxchip VDD 0 in top\n"


def test_ammeter_in_each_supply_of_each_block():
    copy, meters = instrument(MIDDLE, levels=("top", "middle"))
    assert "vxbias_vdd_meter VDD xbias_vdd_meter 0" in copy
    assert "vxbias_vddl_meter VDDL xbias_vddl_meter 0" in copy
    assert "xbias xbias_vdd_meter VSS A xbias_vddl_meter bias" in copy
    assert "xamp xamp_vdd_meter VSS A amp w=2" in copy
    assert [(cell, net) for _, _, _, cell, net in meters] == [("bias", "VDD"), ("bias", "VDDL"), ("amp", "VDD")]


def test_a_level_is_not_metered():
    copy, meters = instrument(TOP, levels=("top", "middle"))
    assert "xmiddle VDD VSS A VDDL middle" in copy
    assert [(cell, net) for _, _, _, cell, net in meters] == [("logic", "VDDL")]
    assert "cwire A VSS 1f" in copy


@pytest.mark.parametrize("text", [
    ".subckt top VDD\nxone VDD leaf\n",
    "xone VDD leaf\n.ends\n",
    "+ VDD leaf\n.subckt top VDD\n.ends\n",
    ".subckt top VDD\nxone\n.ends\n",
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        instrument(text)


def test_instance_paths():
    levels = {"top": TOP, "middle": MIDDLE}
    assert instance_paths(levels, BENCH) == {"top": "xchip", "middle": "xchip.xmiddle"}
    with pytest.raises(ValueError):
        instance_paths(levels, "vdd VDD 0 1.8\n")


def test_the_macro_is_metered_in_every_block():
    levels = {level: (ROOT / "netlist" / f"{level}.spice").read_text() for level in LEVELS}
    assert instance_paths(levels, (ROOT / "benches" / "macro.spice").read_text()) == {
        "concorr": "xchip", "readout": "xchip.xreadout"}
    cells = {cell for text in levels.values() for *_, cell, _ in instrument(text)[1]}
    assert {"bias", "clock_gen", "wake_reset", "sequencer", "tia_amp", "offset_dac"} <= cells


METERS = [("m", "v1", "xbias", "bias", "VDD"), ("m", "v2", "xbias", "bias", "VDDL"),
          ("m", "v3", "xclock", "clock_gen", "VDDL"), ("m", "v4", "xreset", "wake_reset", "VDD")]


def test_split_takes_the_header_out_of_bias():
    # bias draws 7 nA, 2 of which it passes to VDDL, where clock_gen takes them
    supply, logic = split([7e-9, -2e-9, 2e-9, 30e-9], METERS)
    assert supply == pytest.approx({"bias": 5e-9, "header": 2e-9, "wake_reset": 30e-9})
    assert logic == pytest.approx({"clock_gen": 2e-9})
    check_sum(37e-9, supply)
    with pytest.raises(ValueError):
        check_sum(74e-9, supply)
    with pytest.raises(ValueError):
        check_sum(-37e-9, supply)


def test_split_without_a_header_or_with_a_cell_twice_fails():
    with pytest.raises(ValueError):
        split([1e-9, 2e-9], [METERS[0], METERS[3]])
    with pytest.raises(ValueError):
        split([1e-9, 1e-9, 1e-9, 1e-9, 1e-9], METERS + [("m", "v5", "xother", "wake_reset", "VDD")])


def record(points=60001):
    """60 us: 1 nA steady in VDD (drawn, so the source's current is negative), REF's 10 pC gate
    charge, in at each rising and out at each falling edge, VDDL at 3 mV, 2 nA out of the VMID
    source, 0.5 nA into the VWE source, VOUT at 10 mV, and the meters."""
    time = np.linspace(0, WINDOW_END, points)
    width = 5e-9
    ref = np.full_like(time, 0.2e-9)
    for edge in np.arange(1e-6, WINDOW_END, 5e-6):
        sign = 1 if round((edge - 1e-6) / 5e-6) % 2 == 0 else -1
        ref += sign * 10e-12 / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - edge) / width) ** 2)
    vdd = np.full_like(time, -1e-9)
    vddl = np.full_like(time, 3e-3)
    vmid = np.full_like(time, -2e-9)
    vwe = np.full_like(time, 0.5e-9)
    vout = np.full_like(time, 10e-3)
    meters = [np.full_like(time, value) for value in (0.6e-9, -0.1e-9, 0.1e-9, 0.4e-9)]
    return np.array([time, vdd, ref, vddl, vmid, vwe, vout, *meters])


def test_figures_of_a_known_record():
    found = figures(record(), METERS)
    assert found["idd_na"] == pytest.approx(1.0, rel=1e-6)
    assert found["vddl_pd_v"] == pytest.approx(3e-3)
    assert found["ref_na"] == pytest.approx(0.2, abs=0.01)
    assert found["vmid_na"] == pytest.approx(2.0)
    assert found["vwe_na"] == pytest.approx(0.5)
    assert found["vout_v"] == pytest.approx(10e-3)
    assert found["idd_bias_na"] == pytest.approx(0.5)
    assert found["idd_header_na"] == pytest.approx(0.1)
    assert found["idd_wake_reset_na"] == pytest.approx(0.4)
    assert found["vddl_clock_gen_na"] == pytest.approx(0.1)


def test_a_missing_share_fails():
    columns = record()
    columns[-1] = 0.0
    with pytest.raises(ValueError):
        figures(columns, METERS)


def test_window_outside_the_record_fails():
    time = np.linspace(0, WINDOW_END / 2, 100)
    with pytest.raises(ValueError):
        window_mean(time, np.ones_like(time))
