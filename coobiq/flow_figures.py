import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

CORNER_REPORT = "6_corner_slack.rpt"
FINAL_METRICS = "6_report.json"
ROUTE_METRICS = "5_2_route.json"

# the corner report and the flow's metrics come from one session, so only rounding parts them
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FlowError(f"{path} is not a text file") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} gives {key} as {value!r}")
    return value


def read_corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        where = f"{path}, line {number}"
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise FlowError(f"{where} is not 'CORNER setup|hold SLACK': {line!r}")
        corner, check, text = fields
        if (corner, check) in slacks:
            raise FlowError(f"{where} repeats {corner} {check}")
        if text == "none":
            raise FlowError(f"{where}: the {corner} corner has no timed {check} path")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{where} has no number: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{where} gives {value}")
        slacks[corner, check] = value
    return slacks


def worst_slack(slacks, check, corners, path):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} has no {check} slack for {', '.join(missing)}")
    return min(slacks[corner, check] for corner in corners)


def read_figures(logs, reports, corners=CORNERS):
    logs = Path(logs)
    reports = Path(reports)

    corner_path = reports / CORNER_REPORT
    slacks = read_corner_slacks(corner_path)
    setup = worst_slack(slacks, "setup", corners, corner_path)
    hold = worst_slack(slacks, "hold", corners, corner_path)

    # the corner report must agree with the worst slack in the flow's own final metrics
    final_path = logs / FINAL_METRICS
    final = read_metrics(final_path)
    for check, value in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{check}__ws"
        flow_value = metric(final, key, final_path)
        if abs(flow_value - value) > AGREEMENT_NS:
            raise FlowError(
                f"{corner_path} gives worst {check} slack {value} ns, {final_path} {key} {flow_value} ns"
            )

    route_path = logs / ROUTE_METRICS
    violations = metric(read_metrics(route_path), "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{route_path} gives {violations} route violations")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": int(violations),
    }


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m coobiq.flow_figures",
        description="worst slack over the flow's corners and route violations, from a finished ORFS run",
    )
    top.add_argument("logs", help="the run's log folder, with its metrics JSON")
    top.add_argument("reports", help="the run's report folder")
    top.add_argument("--corners", nargs="+", default=list(CORNERS))
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = read_figures(arguments.logs, arguments.reports, arguments.corners)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
