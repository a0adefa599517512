import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cpu_report.py"
spec = importlib.util.spec_from_file_location("cpu_report", SCRIPT)
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


@pytest.mark.parametrize("deck, stop", [
    ("tran 5n 12.05u\n", 12.05),
    (".tran 5n 4.55u\n", 4.55),
    ("tran 2n 3.2e-6 0 1n\n", 3.2),
    (".param stop_time=8u\n.csparam stop_time={stop_time}\ntran 5n $&stop_time\n", 8.0),
    (".param stop_time=8u\ntran 5n $&stop_time\n.param vdd=1.2 stop_time=10u\n", 10.0),
])
def test_stop_time(deck, stop):
    assert cpu_report.transient_stop_us(deck) == pytest.approx(stop)


@pytest.mark.parametrize("deck", [
    "tran 5n $&stop_time\n",
    ".param stop_time={2*half}\ntran 5n $&stop_time\n",
    "ac dec 40 10k 2g\n",
])
def test_no_stop_time(deck):
    assert cpu_report.transient_stop_us(deck) is None


def write_run(folder, bench, deck, seconds):
    run = folder / bench / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\nTransient timepoints = 40000\n")


def test_report(tmp_path):
    write_run(tmp_path, "response", "tran 5n 12.05u\n", 96.4)
    write_run(tmp_path, "adc_load", ".param stop_time=8u\ntran 5n $&stop_time\n", 240.0)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "adc_load   tt                240.0    8.00  30.00" in result.stdout
    assert "response   tt                 96.4   12.05   8.00" in result.stdout


def test_report_fails_without_stop_time(tmp_path):
    write_run(tmp_path, "response", "tran 5n 12.05u\n", 96.4)
    write_run(tmp_path, "adc_load", "tran 5n $&stop_time\n", 240.0)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "adc_load/tt" in result.stderr


def test_report_lists_runs_without_a_transient(tmp_path):
    # the switches bench is an operating-point run, timed by ngspice but with no transient
    write_run(tmp_path, "response", "tran 5n 12.05u\n", 96.4)
    run = tmp_path / "switches" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("op\n")
    (run / "run.log").write_text("Total analysis time (seconds) = 0\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "runs without a transient (1): switches/tt (cpu 0.0 s)" in result.stdout
