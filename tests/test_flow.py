import json
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"


def route_metrics(**changes):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics.update(changes)
    return json.dumps({name: value for name, value in metrics.items() if value is not None})


def test_route_violations_agree_with_the_drc_report():
    assert run.route_violations(route_metrics(), (CASES / "flow_route_drc.rpt").read_text()) == 6


def test_a_clean_route_has_an_empty_drc_report():
    assert run.route_violations(route_metrics(detailedroute__route__drc_errors=0), "") == 0


def test_route_metrics_without_the_count_fail():
    with pytest.raises(run.FlowError, match="drc_errors"):
        run.route_violations(route_metrics(detailedroute__route__drc_errors=None), "")


def test_route_count_that_the_drc_report_contradicts_fails():
    with pytest.raises(run.FlowError, match="lists 6"):
        run.route_violations(route_metrics(detailedroute__route__drc_errors=0),
                             (CASES / "flow_route_drc.rpt").read_text())


def test_route_metrics_that_are_not_json_fail():
    with pytest.raises(run.FlowError, match="not JSON"):
        run.route_violations("Number of violations = 0", "")


def test_corner_slacks_are_read():
    slacks = run.corner_slacks((CASES / "flow_sta_fast.log").read_text(), "fast")
    assert slacks == pytest.approx({"setup": 1.3499, "hold": 0.1372}, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("slack setup 1.35\n", "no hold slack"),
    ("", "no setup or hold slack"),
    ("slack setup 1.35\nslack hold 1e+30\n", "no path"),
    ("slack setup 1.35\nslack hold -nan\n", "not a number"),
    ("slack setup 1.35\nslack hold 0.1ns\n", "not a number"),
    ("slack setup 1.35\nslack setup 1.2\nslack hold 0.1\n", "twice"),
])
def test_corner_slacks_that_are_missing_or_unreadable_fail(text, message):
    with pytest.raises(run.FlowError, match=message):
        run.corner_slacks(text, "slow")


def test_die_area_must_be_present():
    assert run.die_area(json.dumps({run.DIE_METRIC: 14825.5})) == 14825.5
    with pytest.raises(run.FlowError, match="die__area"):
        run.die_area(json.dumps({"finish__design__core__area": 7185.0}))


def test_a_missing_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    logs = run.stage_folder(tmp_path, "logs")
    reports = run.stage_folder(tmp_path, "reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(route_metrics(detailedroute__route__drc_errors=0))
    (reports / "5_route_drc.rpt").write_text("")
    monkeypatch.setattr(run, "check_tools", lambda: None)

    assert run.main(["--work", str(tmp_path), "--report-only"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_report.json is missing" in captured.err
