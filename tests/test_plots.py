from pathlib import Path

import numpy as np
import pytest

from doc import plots
from measure import loop

HEADER = "row,where,value,unit,netlist\n"
EXTRACTED_CELLS = "* tia_amp, extracted by Magic\n.subckt tia_amp A B\n.ends\n"
SCHEMATIC_CELLS = "* integrator\n.subckt integrator A B\n.ends\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_values_are_read_with_their_where(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "gain,typical sample 2,0.5,%,schematic\n")
    value, = plots.read_values(path)
    assert (value.row, value.where, value.value, value.unit) == ("gain", "typical sample 2", 0.5, "%")


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value,unit\ngain,typical,0.5,%\n",
    HEADER + "gain,typical,0.5x,%,schematic\n",
    HEADER + "gain,typical,nan,%,schematic\n",
    HEADER + "gain,typical,0.5,%\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        plots.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_values(tmp_path / "values.csv")


def test_printed_figures(tmp_path):
    path = write(tmp_path / "command.log", "settling check of 2 points\ngain_code = 13\noffset_code = 16\n")
    assert plots.printed(path, "offset_code", "gain_code") == [16, 13]
    with pytest.raises(ValueError):
        plots.printed(path, "ripple_mv")
    with pytest.raises(ValueError):
        plots.printed(write(tmp_path / "twice.log", "gain_code = 13\ngain_code = 14\n"), "gain_code")
    with pytest.raises(ValueError):
        plots.printed(write(tmp_path / "garbled.log", "gain_code = 1.3.1\n"), "gain_code")


def test_status_of_each_row(tmp_path):
    table = "| Row | Limit | Status |\n|---|---|---|\n| Noise | at most 3 | missed on the schematic (stretch) |\n"
    status = plots.read_status(write(tmp_path / "table.md", table))
    assert plots.status_word(status["Noise"]) == "missed (stretch)"
    assert plots.status_word("measured on the schematic (stretch)") == "reported"
    with pytest.raises(ValueError):
        plots.status_word("passed")
    with pytest.raises(ValueError):
        plots.read_status(write(tmp_path / "bare.md", table.replace("Status", "State")))


def test_run_folders_and_conditions():
    assert plots.folder_of("fast_hot cdl=1e-08 rs=2000") == "fast_hot_cdl_1e-08_rs_2000"
    assert plots.folder_of("typical sample 6") == "typical_sample_6"
    assert plots.conditions_text(["typical rs=500", "typical rs=2000", "slow_cold rs=500"]) == \
        "typical, slow_cold; rs 500 and 2000 ohm"
    assert plots.conditions_text(["typical sample 1", "typical sample 2"]) == "2 mismatch samples at typical"
    with pytest.raises(ValueError):
        plots.conditions_text(["typical vdd=1.8"])
    for where in ("typical", "typical rs=500", "slow_cold cdl=1e-08 rs=2000", "fast_hot"):
        assert plots.where_of(plots.folder_of(where)) == where
    with pytest.raises(ValueError):
        plots.where_of("typical_rs")


def test_spread_in_either_order():
    values = [plots.Value("offset", where, figure, "nA", "schematic")
              for where, figure in (("typical", 26.0), ("slow_cold", 39.0), ("fast_hot", 32.0))]
    assert plots.spread(values) == ("26", "26", "39")
    assert plots.spread(values[::-1]) == ("26", "26", "39")
    lone = [plots.Value("powerdown_current", "fast_hot", 1.24, "nA", "schematic")]
    assert plots.spread(lone, {"max": 100}) == ("", "", "1.24")


def test_netlist_of_the_cells(tmp_path):
    assert plots.netlist_of(write(tmp_path / "a" / "cells.spice", EXTRACTED_CELLS).parent) == "extracted"
    assert plots.netlist_of(write(tmp_path / "b" / "cells.spice", SCHEMATIC_CELLS).parent) == "schematic"
    both = write(tmp_path / "c" / "cells.spice", EXTRACTED_CELLS + SCHEMATIC_CELLS)
    assert plots.netlist_of(both.parent) == "extracted but integrator"
    with pytest.raises(FileNotFoundError):
        plots.netlist_of(tmp_path / "d")
    with pytest.raises(ValueError):
        plots.netlist_of(write(tmp_path / "e" / "cells.spice", "* nothing\n").parent)


def capture(path, level):
    time = np.arange(0, 41e-6, 1e-7)
    np.savetxt(path, np.column_stack([time, np.full_like(time, level), np.full_like(time, 0.5)]))


def transfer_folder(folder, at_trim):
    folder.mkdir()
    write(folder / "command.log", "gain_code = 13\noffset_code = 15\n")
    for current in plots.LINEARITY_CURRENTS:
        micro = round(current * 1e6)
        level = 0.1 + 40e3 * current
        capture(folder / f"corner_{micro}u.txt", level + (0.5 if at_trim else 0))
        capture(folder / f"trim_13_15_{micro}u.txt", level + (0 if at_trim else 0.5))
        capture(folder / f"trim_12_16_{micro}u.txt", level + 0.5)
    return folder


def test_transfer_at_the_trim_takes_its_end_points(tmp_path):
    folder = transfer_folder(tmp_path / "typical", at_trim=True)
    for micro in (10, 15, 20, 25):
        capture(folder / f"corner_{micro}u.txt", 0.1 + 40e3 * micro * 1e-6)
    (folder / "corner_5u.txt").unlink()
    (folder / "corner_30u.txt").unlink()
    codes, points = plots.transfer_points(folder, {"vdd": 1.8, "temp": 27})
    assert codes == (13, 15)
    assert points[:, 1] == pytest.approx(0.1 + 40e3 * points[:, 0], abs=1e-9)


def test_transfer_at_a_corner_takes_the_second_run(tmp_path):
    folder = transfer_folder(tmp_path / "slow_cold", at_trim=False)
    capture(folder / "corner_30u_again.txt", 1.25)
    _, points = plots.transfer_points(folder, {"vdd": 1.62, "temp": -10})
    assert points[-1, 1] == pytest.approx(1.25)
    assert points[0, 1] == pytest.approx(0.3)
    (folder / "corner_15u.txt").unlink()
    with pytest.raises(FileNotFoundError):
        plots.transfer_points(folder, {"vdd": 1.62, "temp": -10})


def test_wakeup_record_must_hold_the_declared_columns(tmp_path):
    path = tmp_path / "wakeup.txt"
    columns = len(plots.WAKEUP_COLUMNS)
    np.savetxt(path, np.arange(4 * columns).reshape(4, columns))
    record = plots.read_wakeup(path)
    assert set(record) == set(plots.WAKEUP_COLUMNS)
    assert record["ready"] == pytest.approx(np.arange(4) * columns + plots.WAKEUP_COLUMNS.index("ready"))
    np.savetxt(path, np.ones((4, 3)))
    with pytest.raises(ValueError):
        plots.read_wakeup(path)


def test_noise_budget_rows_and_shares(tmp_path):
    log = ("budget table: contributor, white nA rms, flicker nA rms, where, share of the power %\n"
           "budget, multiplier tails, 1.500, 1.600, chopped to odd harmonics, {}\n"
           "budget, WE buffer amplifier, 2.000, 1.000, baseband and odd harmonics, 60.00\n")
    path = tmp_path / "concorr" / "spec" / "noise" / "typical" / "post.log"
    write(path, log.format("40.00"))
    table = "\n".join(plots.noise_budget(tmp_path, "a run"))
    assert "Multiplier tails" in table and "WE buffer amplifier" in table and "a run" in table
    write(path, log.format("20.00"))
    with pytest.raises(ValueError, match="add to"):
        plots.noise_budget(tmp_path, "a run")
    write(path, log.format("forty"))
    with pytest.raises(ValueError, match="unparsed"):
        plots.noise_budget(tmp_path, "a run")


def test_noise_parts_must_add_up(tmp_path):
    log = "front end at baseband: 3.000 nA rms\ncorrelator and integrator: 4.000 nA rms\ninput_noise_na = {}\n"
    write(tmp_path / "concorr" / "spec" / "noise" / "typical" / "post.log", log.format(5.0))
    table = "\n".join(plots.noise_parts(tmp_path, "a run"))
    assert "Front end at baseband\n     - 3\n     - 36" in table
    write(tmp_path / "concorr" / "spec" / "noise" / "typical" / "post.log", log.format(7.0))
    with pytest.raises(ValueError):
        plots.noise_parts(tmp_path, "a run")


def test_device_footprint_of_a_known_block(tmp_path):
    netlist = write(tmp_path / "block.spice", ".subckt block A B\n"
                    "xm A B B B sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 m=3 mult=3 ; three units\n"
                    "xr A B VSS sky130_fd_pr__res_high_po w=0.35 l=10\n"
                    "xc A B sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n.ends\n")
    assert plots.device_footprint(netlist) == pytest.approx(2.5 * 2 * 3 + 1.75 * 14 + 100)
    write(netlist, ".subckt block A B\nxm A B B B sky130_fd_pr__nfet_01v8 l=1\n.ends\n")
    with pytest.raises(ValueError):
        plots.device_footprint(netlist)


def test_device_footprint_counts_each_instance_of_a_unit(tmp_path):
    netlist = write(tmp_path / "block.spice", ".subckt block A B\n"
                    "xunit1 A B unit\nxunit2 A B unit\n"
                    "xc A B sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n.ends\n"
                    ".subckt unit C D\nxm C D D D sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends unit\n")
    assert plots.device_footprint(netlist) == pytest.approx(2 * 2.5 * 2 + 100)
    write(netlist, ".subckt other A B\nxc A B sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n.ends\n")
    with pytest.raises(ValueError):
        plots.device_footprint(netlist)


def small_build(tmp_path, limits, values, own=()):
    spec = tmp_path / "concorr" / "spec"
    write(spec / "values.csv", HEADER + values)
    rows = "".join(f"| {row['about']} | not measured |\n" for row in [*limits["spec"], *own])
    write(spec / "table.md", "| Row | Status |\n|---|---|\n" + rows)
    for corner in ("typical", "slow_cold"):
        write(spec / "function" / corner / "cells.spice", EXTRACTED_CELLS + SCHEMATIC_CELLS)
        write(spec / "function" / corner / "post.log", "ripple_mv = 111.8\nintercept_v = 0.1006\n")
    for folder in ("typical_rs_500", "slow_cold_rs_2000"):
        write(spec / "wakeup" / folder / "cells.spice", EXTRACTED_CELLS + SCHEMATIC_CELLS)
        write(spec / "wakeup" / folder / "command.log", "wake_us = 585\nready_us = 741\n"
              "ready_error_pct = 0.038\ntia_swing_after_hold_v = 0.3479\nhold_us = 291\n")
    return tmp_path


def test_characteristics_of_a_small_run(tmp_path):
    limits = plots.read_limits()
    build = small_build(tmp_path, limits, "function_typical,typical,39.64,mV/uA,schematic\n")
    table, unmet = plots.characteristics(build, "a run", limits)
    text = "\n".join(table)
    assert "   * - Gain from 5 and 20 uA, default codes, typical\n     - typical\n     -\n     - 39.64" in text
    assert "     - extracted but integrator" in text
    assert "Output ripple" in text and "111.8" in text
    assert "READY from EN rising" in text and "slow_cold, typical; rs 500 and 2000 ohm" in text
    assert "Model against transistors" in "\n".join(unmet)


def test_characteristics_fail_on_a_stray_or_unlisted_row(tmp_path):
    limits = plots.read_limits()
    build = small_build(tmp_path, limits, "unknown_row,typical,1,V,schematic\n")
    with pytest.raises(ValueError):
        plots.characteristics(build, "a run", limits)
    build = small_build(tmp_path, limits, "function_typical,typical,39.64,mV/uA,schematic\n")
    table = build / "concorr" / "spec" / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError):
        plots.characteristics(build, "a run", limits)


def test_a_row_whose_run_folder_is_missing_fails(tmp_path):
    limits = plots.read_limits()
    build = small_build(tmp_path, limits, "tia_swing,fast_hot,0.3,V,schematic\n")
    with pytest.raises(FileNotFoundError):
        plots.characteristics(build, "a run", limits)


CROSSINGS_VALUES = Path(__file__).parent / "cases" / "crossings_values.csv"


def crossings_build(tmp_path, text=None):
    """A crossings run folder with the case's values, or the given text, and a cell netlist in each
    run folder that the values name."""
    text = CROSSINGS_VALUES.read_text() if text is None else text
    spec = tmp_path / "crossings" / "spec"
    write(spec / "values.csv", text)
    config = plots.read_config(plots.CROSSINGS_CONFIG)
    benches = {row["name"]: plots.bench_of(row) for row in config["spec"]}
    for line in text.splitlines()[1:]:
        row, where = line.split(",")[:2]
        if row in benches:
            cells = SCHEMATIC_CELLS if benches[row] == "loop_integrator" else EXTRACTED_CELLS + SCHEMATIC_CELLS
            write(spec / benches[row] / plots.folder_of(where) / "cells.spice", cells)
    return tmp_path, config


def row_cells(lines, about):
    start = lines.index(f"   * - {about}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 8]]


def test_crossings_record_of_a_run(tmp_path):
    build, config = crossings_build(tmp_path)
    lines = plots.crossing_rows(build, "a run on commit 1234567", config)
    assert "crossings configuration in a run on commit 1234567." in lines[0]
    assert row_cells(lines, "Supply current in power-down, bench pins excluded") == \
        ["at most 100 nA", "0.8955 nA", "fast_passives_high", "0.3719 nA", "99.1 %", "extracted but integrator", "met"]
    # two-sided: the worst is the figure nearer a limit, the best the one farthest from both
    gain = row_cells(lines, "Gain from 5 and 20 uA, default codes, within reach of the gain trim")
    assert gain[:5] == ["32 to 48 mV/uA", "33.414 mV/uA", "slow_passives_low", "36.87 mV/uA", "4.42 %"]
    cascode = row_cells(lines, "Phase margin, regulated-cascode loop")
    assert cascode[1:5] == ["60.42 deg", "slow_passives_low, cdl 10 nF, rs 2000 ohm", "86.94 deg", "9.85 %"]
    assert row_cells(lines, "Phase margin, integrator op-amp loop")[5] == "schematic"
    assert lines[-1] == f"Each of the {len(config['spec'])} rows was met."
    corners = "\n".join(plots.crossing_corners(config))
    assert "   * - fast_passives_high\n     - ff\n     - 1.98 V\n     - 70 C\n     - high" in corners


def test_crossings_worst_in_either_order(tmp_path):
    header, *rows = CROSSINGS_VALUES.read_text().splitlines()
    build, config = crossings_build(tmp_path / "forward")
    forward = plots.crossing_rows(build, "a run", config)
    build, config = crossings_build(tmp_path / "backward", "\n".join([header, *rows[::-1]]) + "\n")
    backward = plots.crossing_rows(build, "a run", config)
    assert forward == backward
    swing = row_cells(forward, "Largest TIA output swing from mid-rail over one reference period at 30 uA")
    assert swing[1:4] == ["0.39366 V", "fast_passives_high", "0.29512 V"]


def test_crossings_missed_row_is_named(tmp_path):
    text = CROSSINGS_VALUES.read_text().replace("tia_swing,fast_hot_low_supply,0.33012", "tia_swing,fast_hot_low_supply,0.41")
    build, config = crossings_build(tmp_path, text)
    lines = plots.crossing_rows(build, "a run", config)
    assert row_cells(lines, "Largest TIA output swing from mid-rail over one reference period at 30 uA")[1:] == \
        ["0.41 V", "fast_hot_low_supply", "0.29512 V", "-2.5 %", "extracted but integrator", "missed"]
    assert lines[-1].startswith(f"1 of {len(config['spec'])} rows missed: Largest TIA output swing")


def without(text, prefix):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(prefix))


@pytest.mark.parametrize("change", [
    lambda text: without(text, "powerdown_current,"),
    lambda text: without(text, "stability_tia,slow_passives_low cdl=4e-08 rs=2000,"),
    lambda text: without(text, "tia_swing,fast_passives_high,"),
    lambda text: text + "tia_swing,fast_passives_high,0.3,V,configured\n",
    lambda text: text + "gain,typical,39.64,mV/uA,configured\n",
    lambda text: text + "tia_swing,typical,0.3,V,configured\n",
    lambda text: text.replace("stability_tia_buffer,fast_hot_low_supply,", "stability_tia_buffer,fast_hot_low_supply rs=500,"),
    lambda text: text.replace("0.39366,V", "0.39366,mV"),
    lambda text: text.replace("0.39366", "0.39.366"),
    lambda text: "",
])
def test_crossings_fail_on_a_missing_or_garbled_run(tmp_path, change):
    build, config = crossings_build(tmp_path, change(CROSSINGS_VALUES.read_text()))
    with pytest.raises(ValueError):
        plots.crossing_rows(build, "a run", config)


def test_crossings_fail_on_a_row_that_the_run_lacks(tmp_path):
    build, config = crossings_build(tmp_path)
    config["spec"].append({"name": "powerdown_ready", "figure": "powerdown.ready_v", "max": 0.1, "unit": "V",
                           "about": "READY in power-down"})
    with pytest.raises(ValueError, match="no row powerdown_ready"):
        plots.crossing_rows(build, "a run", config)


def test_crossings_fail_without_values_or_run_folders(tmp_path):
    build, config = crossings_build(tmp_path)
    (build / "crossings" / "spec" / "powerdown" / "fast_passives_high" / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        plots.crossing_rows(build, "a run", config)
    (build / "crossings" / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        plots.crossing_rows(build, "a run", config)
    with pytest.raises(FileNotFoundError):
        plots.main([str(tmp_path / "nothing"), "--run", "a run", "--crossings"])


def test_margin_of_one_and_two_sided_rows():
    assert plots.margin({"name": "swing", "max": 0.4}, 0.3) == pytest.approx(0.1)
    assert plots.margin({"name": "margin", "min": 55}, 50) == pytest.approx(-5)
    assert plots.margin({"name": "gain", "min": 32, "max": 48}, 46) == pytest.approx(2)
    assert plots.margin({"name": "gain", "min": 32, "max": 48}, 33) == pytest.approx(1)
    assert plots.margin_words({"name": "failures", "max": 0, "unit": ""}, 2) == "-2"
    with pytest.raises(ValueError):
        plots.margin({"name": "reported"}, 1)


def test_characteristics_hold_the_project_rows(tmp_path):
    limits = plots.read_limits()
    own = plots.project_rows(limits, plots.read_config())
    assert "powerdown_budget" in [row["name"] for row in own]
    assert not {row["name"] for row in own} & {row["name"] for row in limits["spec"]}
    values = "powerdown_budget,fast_hot,0.8915,nA,schematic\n"
    build = small_build(tmp_path, limits, values, own)
    write(build / "concorr" / "spec" / "powerdown" / "fast_hot" / "cells.spice", SCHEMATIC_CELLS)
    table, _ = plots.characteristics(build, "a run", limits, own)
    assert "within the 5 nA budget\n     - fast_hot\n     -\n     -\n     - 0.8915" in "\n".join(table)
    with pytest.raises(ValueError):
        plots.characteristics(build, "a run", limits)


POWERDOWN_LOG = ("idd_na = 1.0\nvddl_pd_v = 0.014\nref_na = 0.02\nidd_{first}_na = {one}\n"
                 "idd_{second}_na = {two}\nidd_header_na = 0.1\nvddl_clock_gen_na = 0.08\n"
                 "vddl_sequencer_na = 0.02\nvmid_na = 0.034\nvwe_na = 0.0073\nvout_v = 1.3e-06\n")


def powerdown_log(tmp_path, **fields):
    return write(tmp_path / "concorr" / "spec" / "powerdown" / "fast_hot" / "command.log",
                 POWERDOWN_LOG.format(**fields))


def test_powerdown_split_largest_first_in_either_order(tmp_path):
    for first, one, second, two in (("bias", 0.3, "wake_reset", 0.6), ("wake_reset", 0.6, "bias", 0.3)):
        powerdown_log(tmp_path, first=first, one=one, second=second, two=two)
        text = "\n".join(plots.powerdown_split(tmp_path, "a run"))
        assert text.index("* - wake_reset\n     - VDD\n     - 0.600\n     - 60") < \
            text.index("* - bias\n     - VDD\n     - 0.300\n     - 30")
        assert "* - VDDL header\n     - VDD\n     - 0.100\n     - 10" in text
        assert "* - clock_gen\n     - VDDL, from the header\n     - 0.080" in text
        assert "* - total\n     - VDD\n     - 1.000\n     - 100" in text
        assert "VMID pin feeds 0.034 nA and the VWE pin 0.0073 nA, and VOUT sits at 1.3 uV." in text


def test_powerdown_split_must_add_up_and_be_complete(tmp_path):
    powerdown_log(tmp_path, first="bias", one=0.3, second="wake_reset", two=1.2)
    with pytest.raises(ValueError):
        plots.powerdown_split(tmp_path, "a run")
    path = powerdown_log(tmp_path, first="bias", one=0.3, second="wake_reset", two=0.6)
    path.write_text(path.read_text().replace("idd_header_na", "idd_heater_na"))
    with pytest.raises(ValueError):
        plots.powerdown_split(tmp_path, "a run")
    path.write_text(path.read_text().replace("vmid_na", "vmad_na"))
    with pytest.raises(ValueError):
        plots.powerdown_split(tmp_path, "a run")
    path = powerdown_log(tmp_path, first="bias", one=0.3, second="wake_reset", two=0.6)
    path.write_text(path.read_text().replace("idd_na = 1.0", "idd_na = 1.0.0"))
    with pytest.raises(ValueError):
        plots.powerdown_split(tmp_path, "a run")
    path.unlink()
    with pytest.raises(FileNotFoundError):
        plots.powerdown_split(tmp_path, "a run")


def test_a_merged_extraction_counts_as_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text("* bias, extracted by the project\n"
                                          "* generated by layout/merge_fingers.py from bias.spice\n"
                                          "* bias\n.subckt bias A\n.ends\n"
                                          "* The cells\n.subckt multiplier A\n.ends\n")
    assert plots.netlist_of(tmp_path) == "extracted but multiplier"


def test_each_loop_is_read_as_its_bench_reads_it():
    config = plots.read_config()
    assert plots.margin_reader("loop_tia_buffer_channel", config) is loop.last_crossing_margin
    assert plots.margin_reader("loop_tia_buffer", config) is loop.phase_margin
    with pytest.raises(ValueError):
        plots.margin_reader("no_such_loop", config)
