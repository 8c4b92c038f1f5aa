import json

import numpy as np
import pytest

from logic.bench import SUPPLY, checks, wake_ups
from logic.flow import figures
from logic.icarus import counts

HOLD = 4
READY = 9


def sequence(stimulus, hold_edge=HOLD, ready_edge=READY, step=0.1e-6):
    """HOLD and READY of a sequencer that works, 5 ns after the edge that moves them."""
    time = np.arange(0, stimulus.time, step)
    edges = np.array(stimulus.edges)
    hold = np.full(time.size, SUPPLY)
    ready = np.zeros(time.size)
    for rise, fall in stimulus.enabled:
        counted = edges[(edges > rise) & (edges < fall)]
        for signal, edge, value in ((hold, hold_edge, 0.0), (ready, ready_edge, SUPPLY)):
            if len(counted) >= edge:
                signal[(time > counted[edge - 1] + 5e-9) & (time < fall)] = value
    return time, {"HOLD": hold, "READY": ready, "VOUT": np.full(time.size, 1.2)}


def failed(stimulus, time, signals):
    return [text for text, passed in checks(stimulus, HOLD, READY, time, signals) if not passed]


def test_a_working_sequencer_passes():
    stimulus = wake_ups(HOLD, READY)
    assert failed(stimulus, *sequence(stimulus)) == []


@pytest.mark.parametrize("hold_edge, ready_edge", [(HOLD - 1, READY), (HOLD + 1, READY),
                                                   (HOLD, READY - 1), (HOLD, READY + 1)])
def test_an_edge_early_or_late_fails(hold_edge, ready_edge):
    stimulus = wake_ups(HOLD, READY)
    assert failed(stimulus, *sequence(stimulus, hold_edge, ready_edge))


def test_vout_away_from_final_at_ready_fails():
    stimulus = wake_ups(HOLD, READY)
    time, signals = sequence(stimulus)
    rise, fall = stimulus.enabled[2]
    signals["VOUT"][(time > rise) & (time < fall)] = 1.2 * 1.006
    assert len(failed(stimulus, time, signals)) == 1


def test_ready_high_in_power_down_fails():
    stimulus = wake_ups(HOLD, READY)
    time, signals = sequence(stimulus)
    _, fall = stimulus.enabled[0]
    signals["READY"][(time > fall) & (time < fall + 5e-6)] = SUPPLY
    assert failed(stimulus, time, signals)


def test_counts_read_once(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("parameter int HOLD_CYCLES = 12,\nparameter int READY_CYCLES = 40\n")
    assert counts(rtl) == (12, 40)
    rtl.write_text("parameter int HOLD_CYCLES = 12,\n")
    with pytest.raises(ValueError):
        counts(rtl)


def flow_reports(folder, route=None, final=None, derate="set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"):
    logs, results = folder / "logs", folder / "results"
    logs.mkdir()
    results.mkdir()
    route = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1} if route is None else route
    final = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 3,
             "finish__timing__drv__max_fanout": 0, "finish__timing__setup__ws": 12.5,
             "finish__timing__hold__ws": -0.02} if final is None else final
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    (logs / "6_report.log").write_text("read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\n")
    (results / "6_final.sdc").write_text(derate)
    return logs, results


def test_flow_figures(tmp_path):
    assert figures(*flow_reports(tmp_path)) == {"violations": 6, "setup_slack_ns": 12.5, "hold_slack_ns": -0.02}


def test_flow_without_a_metric_fails(tmp_path):
    with pytest.raises(KeyError):
        figures(*flow_reports(tmp_path, route={"detailedroute__route__drc_errors": 0}))


def test_flow_without_the_derate_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(*flow_reports(tmp_path, derate="set_timing_derate -late 1.0500\n"))


def test_flow_without_reports_fails(tmp_path):
    logs, results = flow_reports(tmp_path)
    (logs / "6_report.json").unlink()
    with pytest.raises(FileNotFoundError):
        figures(logs, results)
