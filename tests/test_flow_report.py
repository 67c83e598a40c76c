# Flow report tests

import json
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import flow_report  # noqa: E402


def write_run(folder, route=None, finish=None):
    run = folder / flow_report.RUN
    run.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
             **(route or {})}
    finish = {"finish__timing__drv__setup_violation_count": 0,
              "finish__timing__drv__hold_violation_count": 1,
              "finish__timing__setup__ws": 71.08, "finish__timing__hold__ws": -0.25, **(finish or {})}
    (run / "5_2_route.json").write_text(json.dumps(route))
    (run / "6_report.json").write_text(json.dumps(finish))


def test_known_run(tmp_path):
    print("reading a run with 3 DRC errors, 2 antenna nets and 1 hold repair miss")
    write_run(tmp_path)
    assert flow_report.figures(tmp_path) == (6, 71.08, -0.25)


def test_setup_and_hold_not_swapped(tmp_path):
    write_run(tmp_path, finish={"finish__timing__setup__ws": -1.5, "finish__timing__hold__ws": 2.5})
    _, setup, hold = flow_report.figures(tmp_path)
    assert (setup, hold) == (-1.5, 2.5)


def test_missing_report_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / flow_report.RUN / "6_report.json").unlink()
    with pytest.raises(flow_report.ReportError, match="6_report.json"):
        flow_report.figures(tmp_path)


@pytest.mark.parametrize("value", ["-0.2", None, float("nan"), True])
def test_garbled_slack_fails(tmp_path, value):
    write_run(tmp_path, finish={"finish__timing__hold__ws": value})
    with pytest.raises(flow_report.ReportError, match="finish__timing__hold__ws"):
        flow_report.figures(tmp_path)


def test_missing_key_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / flow_report.RUN / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow_report.ReportError, match="antenna"):
        flow_report.figures(tmp_path)


def test_not_json_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / flow_report.RUN / "5_2_route.json").write_text("drc_errors 0\n")
    with pytest.raises(flow_report.ReportError, match="not JSON"):
        flow_report.figures(tmp_path)


def test_command_exits_non_zero_without_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_report.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert "setup_slack_ns" not in result.stdout
