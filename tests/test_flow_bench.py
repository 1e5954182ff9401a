import shutil
from pathlib import Path

import pytest

from madir import flow_bench
from madir.flow_bench import FlowError

CASES = Path(__file__).parent / "cases"
CORNER_REPORT = (CASES / "flow_corner_slack.rpt").read_text()
TIMED_SDC = (CASES / "flow_timed.sdc").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def sections(text):
    """The corner report split at its corner headers, header first in each."""
    parts = []
    for line in text.splitlines(keepends=True):
        if line.startswith("corner "):
            parts.append([])
        parts[-1].append(line)
    return ["".join(part) for part in parts]


def groups(section):
    """One corner section split into its header line and its path groups."""
    header, *lines = section.splitlines(keepends=True)
    blocks = []
    for line in lines:
        if line.startswith(("max_delay/", "min_delay/")):
            blocks.append([])
        blocks[-1].append(line)
    return header, ["".join(block) for block in blocks]


# CORNER SLACK

def test_worst_slack_of_each_corner_and_check():
    worst = flow_bench.corner_slack(CORNER_REPORT)
    assert worst == {
        ("slow", "setup"): 0.412, ("slow", "hold"): 0.137,
        ("fast", "setup"): 2.032, ("fast", "hold"): 0.061,
    }


@pytest.mark.parametrize("index", range(4))
def test_worst_group_wins_in_either_order(index):
    parts = sections(CORNER_REPORT)
    header, blocks = groups(parts[index])
    assert len(blocks) >= 2
    parts[index] = header + "".join(reversed(blocks))
    assert flow_bench.corner_slack("".join(parts)) == flow_bench.corner_slack(CORNER_REPORT)


def test_corners_in_either_order():
    parts = sections(CORNER_REPORT)
    swapped = "".join(parts[2:] + parts[:2])
    assert flow_bench.corner_slack(swapped) == flow_bench.corner_slack(CORNER_REPORT)


def test_negative_slack_is_read_with_its_sign():
    text = CORNER_REPORT.replace("0.061 (MET)", "-0.061 (VIOLATED)")
    assert flow_bench.corner_slack(text)["fast", "hold"] == -0.061


def test_missing_corner_fails():
    parts = sections(CORNER_REPORT)
    with pytest.raises(FlowError, match="hold endpoint at fast"):
        flow_bench.corner_slack("".join(parts[:3]))


def test_section_without_paths_fails():
    parts = sections(CORNER_REPORT)
    parts[1] = "corner slow hold\nNo paths found.\n"
    with pytest.raises(FlowError, match="hold endpoint at slow"):
        flow_bench.corner_slack("".join(parts))


def test_slack_against_its_verdict_fails():
    with pytest.raises(FlowError, match="marked"):
        flow_bench.corner_slack(CORNER_REPORT.replace("0.412 (MET)", "0.412 (VIOLATED)"))


def test_repeated_section_fails():
    parts = sections(CORNER_REPORT)
    with pytest.raises(FlowError, match="twice"):
        flow_bench.corner_slack("".join(parts + parts[:1]))


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        flow_bench.corner_slack(CORNER_REPORT[:200])


# DERATE

def test_derate_of_the_timed_constraints():
    assert flow_bench.derate_pct(TIMED_SDC) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [(0.97, 1.05), (0.95, 1.03)])
def test_smaller_derate_wins_either_side(early, late):
    text = TIMED_SDC.replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert flow_bench.derate_pct(text) == pytest.approx(3.0)


def test_cell_and_net_derates_give_the_smaller():
    text = TIMED_SDC + "set_timing_derate -net_delay -late 1.0200\n"
    assert flow_bench.derate_pct(text) == pytest.approx(2.0)


def test_missing_late_derate_fails():
    with pytest.raises(FlowError, match="no early and late"):
        flow_bench.derate_pct(TIMED_SDC.replace("set_timing_derate -late 1.0500\n", ""))


def test_garbled_derate_fails():
    with pytest.raises(FlowError, match="not understood"):
        flow_bench.derate_pct(TIMED_SDC.replace("-late 1.0500", "-late one"))


# METRICS

def test_route_violations_read():
    assert flow_bench.route_violations(ROUTE) == 0
    assert flow_bench.route_violations(ROUTE.replace('drc_errors": 0', 'drc_errors": 17')) == 17


@pytest.mark.parametrize("text", [ROUTE.replace("drc_errors", "drc_count"), ROUTE[:40],
                                  ROUTE.replace('drc_errors": 0', 'drc_errors": -1')])
def test_missing_or_garbled_route_metric_fails(text):
    with pytest.raises(FlowError):
        flow_bench.route_violations(text)


# WHOLE RUN

def finished_run(work):
    reports, logs = flow_bench.folders(work)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / flow_bench.CORNER_REPORT)
    shutil.copy(CASES / "flow_timed.sdc", reports / flow_bench.TIMED_SDC)
    shutil.copy(CASES / "flow_route.json", logs / flow_bench.ROUTE_METRICS)
    shutil.copy(CASES / "flow_report.json", logs / flow_bench.FINAL_METRICS)
    return reports, logs


def test_figures_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    result = flow_bench.figures(tmp_path)
    assert result["setup_slack_slow_ns"] == 0.412
    assert result["hold_slack_fast_ns"] == 0.061
    assert result["route_violations"] == 0
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["cell_count"] == 16214
    assert result["utilisation"] == pytest.approx(0.545013)


@pytest.mark.parametrize("name", [flow_bench.CORNER_REPORT, flow_bench.TIMED_SDC,
                                  flow_bench.ROUTE_METRICS, flow_bench.FINAL_METRICS])
def test_missing_report_fails(tmp_path, name):
    reports, logs = finished_run(tmp_path)
    for folder in (reports, logs):
        (folder / name).unlink(missing_ok=True)
    with pytest.raises(FlowError, match=name):
        flow_bench.figures(tmp_path)


def test_stopped_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(CASES / "flow_stop"))
    with pytest.raises(FlowError, match="stopped with exit"):
        flow_bench.run_flow(tmp_path, tmp_path / "flow.log")
    assert "the flow stops here" in (tmp_path / "flow.log").read_text()


def test_bench_exits_non_zero_when_the_flow_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(CASES / "flow_stop"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_bench.main([]) == 1
