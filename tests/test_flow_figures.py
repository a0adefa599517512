import shutil
from pathlib import Path

import pytest

from coobiq import flow_figures
from commands import failed_command, run_command

CASE = Path(__file__).parent / "cases" / "flow_run"
CORNER_LINES = CASE.joinpath(flow_figures.CORNER_REPORT).read_text().splitlines()
ROUTE_COUNT = '"detailedroute__route__drc_errors": 0'


def copied_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def edited_case(tmp_path, name, old, new):
    run = copied_case(tmp_path)
    path = run / name
    text = path.read_text()
    assert old in text, f"test edit target {old!r} is not in {name}"
    path.write_text(text.replace(old, new, 1))
    return run


def figures(capsys, run):
    return run_command(flow_figures.main, capsys, [run, run])


def failure(capsys, run):
    return failed_command(flow_figures.main, capsys, [run, run], "flow figures: ")


# known answer

def test_committed_run_gives_known_figures(capsys):
    # setup is worst at the slow corner and hold at the fast one
    assert figures(capsys, CASE) == {
        "setup_slack_ns": 98.6945,
        "hold_slack_ns": 0.1557,
        "route_violations": 0,
    }


@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_corner_is_taken_whatever_the_order(tmp_path, capsys, first):
    run = copied_case(tmp_path)
    lines = sorted(CORNER_LINES, key=lambda line: not line.startswith(first))
    assert lines[0].startswith(first)
    (run / flow_figures.CORNER_REPORT).write_text("\n".join(lines) + "\n")

    result = figures(capsys, run)
    assert result["setup_slack_ns"] == 98.6945
    assert result["hold_slack_ns"] == 0.1557


def test_negative_slack_is_printed_not_refused(tmp_path, capsys):
    run = edited_case(tmp_path, flow_figures.CORNER_REPORT, "fast hold 0.1557", "fast hold -0.0200")
    edit = run / flow_figures.FINAL_METRICS
    edit.write_text(edit.read_text().replace("0.155663", "-0.02"))

    assert figures(capsys, run)["hold_slack_ns"] == -0.02


def test_route_violations_are_counted(tmp_path, capsys):
    run = edited_case(tmp_path, flow_figures.ROUTE_METRICS, ROUTE_COUNT, ROUTE_COUNT[:-1] + "3")
    assert figures(capsys, run)["route_violations"] == 3


# missing files

@pytest.mark.parametrize(
    "name", [flow_figures.CORNER_REPORT, flow_figures.FINAL_METRICS, flow_figures.ROUTE_METRICS]
)
def test_missing_file_fails(tmp_path, capsys, name):
    run = copied_case(tmp_path)
    (run / name).unlink()
    assert "cannot read" in failure(capsys, run)


def test_missing_corner_fails(tmp_path, capsys):
    run = copied_case(tmp_path)
    lines = [line for line in CORNER_LINES if line != "slow hold 0.6514"]
    (run / flow_figures.CORNER_REPORT).write_text("\n".join(lines) + "\n")
    assert "no hold slack for slow" in failure(capsys, run)


def test_missing_route_count_fails(tmp_path, capsys):
    renamed = ROUTE_COUNT.replace("errors", "warnings")
    run = edited_case(tmp_path, flow_figures.ROUTE_METRICS, ROUTE_COUNT, renamed)
    assert "has no detailedroute__route__drc_errors" in failure(capsys, run)


# garbled content

@pytest.mark.parametrize("line", [
    "slow setup 98.69ns",
    "slow setup",
    "slow setup 98.6945 ns",
    "slow latency 98.6945",
    "slow setup nan",
])
def test_garbled_corner_line_fails(tmp_path, capsys, line):
    run = edited_case(tmp_path, flow_figures.CORNER_REPORT, "slow setup 98.6945", line)
    failure(capsys, run)


def test_untimed_corner_fails(tmp_path, capsys):
    run = edited_case(tmp_path, flow_figures.CORNER_REPORT, "fast hold 0.1557", "fast hold none")
    assert "no timed hold path" in failure(capsys, run)


def test_repeated_corner_line_fails(tmp_path, capsys):
    run = copied_case(tmp_path)
    (run / flow_figures.CORNER_REPORT).write_text("\n".join(CORNER_LINES + ["fast hold 5.0"]) + "\n")
    assert "repeats fast hold" in failure(capsys, run)


def test_garbled_metrics_fail(tmp_path, capsys):
    run = edited_case(tmp_path, flow_figures.FINAL_METRICS, "{", "{{")
    assert "is not JSON" in failure(capsys, run)


def test_fractional_route_count_fails(tmp_path, capsys):
    run = edited_case(tmp_path, flow_figures.ROUTE_METRICS, ROUTE_COUNT, ROUTE_COUNT + ".5")
    assert "route violations" in failure(capsys, run)


def test_corner_report_that_disagrees_with_the_flow_fails(tmp_path, capsys):
    run = edited_case(tmp_path, flow_figures.FINAL_METRICS, "98.6945", "97.5")
    assert "worst setup slack" in failure(capsys, run)
