import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases"


def flow_outputs(tmp_path, monkeypatch, route, report, drc="flow_drc_two.lyrdb"):
    shutil.copy(CASES / route, tmp_path / "5_2_route.json")
    shutil.copy(CASES / report, tmp_path / "6_report.json")
    shutil.copy(CASES / drc, tmp_path / "6_drc.lyrdb")
    monkeypatch.setattr(flow, "LOGS", tmp_path)
    monkeypatch.setattr(flow, "REPORTS", tmp_path)


def test_reads_setup_and_hold_slack():
    setup, hold = flow.parse_slacks((CASES / "flow_sta_good.log").read_text())
    assert setup == pytest.approx(29.5408)
    assert hold == pytest.approx(-0.0312)


def test_refuses_unclocked_registers():
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.parse_slacks((CASES / "flow_sta_unclocked.log").read_text())


def test_refuses_an_infinite_slack():
    with pytest.raises(flow.FlowError, match="INF"):
        flow.parse_slacks((CASES / "flow_sta_infinite.log").read_text())


def test_refuses_a_report_without_hold_slack():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_slacks((CASES / "flow_sta_truncated.log").read_text())


def test_counts_klayout_results():
    assert flow.count_drc(CASES / "flow_drc_clean.lyrdb") == 0
    assert flow.count_drc(CASES / "flow_drc_two.lyrdb") == 2


def test_refuses_a_truncated_klayout_report():
    with pytest.raises(flow.FlowError, match="flow_drc_truncated"):
        flow.count_drc(CASES / "flow_drc_truncated.lyrdb")


def test_sums_violations_and_takes_the_worst_corner(tmp_path, monkeypatch, capsys):
    flow_outputs(tmp_path, monkeypatch, "flow_route.json", "flow_report.json")
    corners = {"slow": (12.5, 0.40), "fast": (20.0, 0.15)}
    monkeypatch.setattr(flow, "time_corner", lambda corner, workdir: corners[corner])
    flow.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "violations = 9",
        "setup_slack_ns = 12.5000",
        "hold_slack_ns = 0.1500",
        "area_um2 = 1669.2",
        "core_area_um2 = 4768.2",
    ]


@pytest.mark.parametrize("route, report, drc, message", [
    ("flow_route_truncated.json", "flow_report.json", "flow_drc_clean.lyrdb", "5_2_route.json"),
    ("flow_route.json", "flow_report_garbled.json", "flow_drc_clean.lyrdb", "max_slew is 'N/A'"),
    ("flow_route.json", "flow_report.json", "flow_drc_truncated.lyrdb", "6_drc.lyrdb"),
])
def test_refuses_a_broken_flow_output(tmp_path, monkeypatch, route, report, drc, message):
    flow_outputs(tmp_path, monkeypatch, route, report, drc)
    with pytest.raises(flow.FlowError, match=message):
        flow.main()


def test_refuses_a_missing_klayout_report(tmp_path, monkeypatch):
    flow_outputs(tmp_path, monkeypatch, "flow_route.json", "flow_report.json")
    (tmp_path / "6_drc.lyrdb").unlink()
    with pytest.raises(flow.FlowError, match="6_drc.lyrdb"):
        flow.main()


def test_refuses_a_missing_metric(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow.FlowError, match="no detailedroute__antenna__violating__nets"):
        flow.read_metrics(metrics, flow.VIOLATION_METRICS["5_2_route.json"])


def test_fails_without_the_routed_netlist(tmp_path, monkeypatch):
    for name in flow.CORNERS.values():
        (tmp_path / name).write_text("library (stub) {}\n")
    monkeypatch.setattr(flow, "LIBERTY", tmp_path)
    monkeypatch.setattr(flow, "RESULTS", tmp_path)
    with pytest.raises(flow.FlowError, match="6_final.v is missing"):
        flow.time_corner("slow", tmp_path)
