#!/usr/bin/env python3
# Stock flow results of the self-test logic

import json
import pathlib
import sys

RUN = pathlib.Path("logs/sky130hd/selftest/base")

# metric files and the keys each figure adds up
VIOLATIONS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__setup_violation_count",
                      "finish__timing__drv__hold_violation_count"],
}
SETUP = ("6_report.json", "finish__timing__setup__ws")
HOLD = ("6_report.json", "finish__timing__hold__ws")


class ReportError(ValueError):
    pass


def read_metrics(folder, name):
    """Return one metrics file of the run as a dict."""
    path = pathlib.Path(folder) / RUN / name
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: missing ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, key):
    """Return one number of a metrics file, failing on a missing or garbled value."""
    if key not in metrics:
        raise ReportError(f"{name}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise ReportError(f"{name}: {key} is {value!r}, not a number")
    return float(value)


def figures(folder):
    """Return (violations, setup_slack_ns, hold_slack_ns) of a finished run."""
    tables = {name: read_metrics(folder, name) for name in VIOLATIONS}
    violations = sum(metric(tables[name], name, key) for name, keys in VIOLATIONS.items() for key in keys)
    setup = metric(tables[SETUP[0]], *SETUP)
    hold = metric(tables[HOLD[0]], *HOLD)
    return int(violations), setup, hold


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(argv[1])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
