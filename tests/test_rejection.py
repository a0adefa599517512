import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coobiq import rejection
from commands import failed_command, run_command, write_wave

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 200e-9
STEP = 2.5e-9
HIGH = 1.2
P2_FALL = 192.5e-9

VDD_BAND = 25e3
VDD_CLOCK = 5.05e6
VREF_TONE = 100e3
VSG_TONE = 75e3

WINDOW = ("--from", 2e-6, "--to", 42e-6)


def grid(duration):
    return np.arange(round(duration / STEP) + 1) * STEP


def p2e(time, edge=5e-9):
    phase = np.mod(time, PERIOD)
    return HIGH * np.clip(np.minimum((phase - 105e-9) / edge, (190e-9 + edge - phase) / edge), 0, 1)


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def wave_columns(outputs, vdd=(VDD_BAND, VDD_CLOCK), vref=VREF_TONE, vsg=VSG_TONE, duration=44e-6):
    # outputs are the output ripple amplitudes for vdd in band, vdd near the clock, vref and vsg
    time = grid(duration)
    band, clock, reference, ground = outputs

    # the output is right only where p2e falls, and the clock tone reaches it at 5.05 MHz
    between = np.sin(np.pi * (time - P2_FALL) / PERIOD) ** 2
    ripple = tone(time, VDD_BAND, band, 0.7) + tone(time, VREF_TONE, reference, -1.1) + tone(time, VSG_TONE, ground, 2.3)
    vout = 0.45 + ripple * (1 + between) + tone(time, VDD_CLOCK, clock, 0.4)

    return {
        "time": time,
        "vout": vout,
        "p2e": p2e(time),
        "vdd": 1.2 + tone(time, vdd[0], 0.01, 0.3) + tone(time, vdd[1], 0.01, 1.9),
        "vref": 0.3 + tone(time, vref, 0.002, 0.5),
        "vsg": 0.45 + tone(time, vsg, 0.002, -0.8),
    }


def run(capsys, *argv):
    return run_command(rejection.main, capsys, argv)


def fail(capsys, *argv):
    return failed_command(rejection.main, capsys, argv, "rejection: ")


def expected(outputs):
    sources = (0.01, 0.01, 0.002, 0.002)
    names = ("psrr_vdd_inband_db", "psrr_vdd_clock_db", "rejection_vref_db", "rejection_vsg_db")
    return {name: 20 * math.log10(source / output) for name, source, output in zip(names, sources, outputs)}


# figures

@pytest.mark.parametrize(
    "outputs",
    [(50e-6, 160e-6, 3.8e-3, 1.0e-3), (1.0e-3, 3.8e-3, 160e-6, 50e-6), (20e-6, 20e-6, 4e-3, 4e-3)],
)
def test_rejection_figures(tmp_path, capsys, outputs):
    path = write_wave(tmp_path / "wave.txt", wave_columns(outputs), digits=10)
    figures = run(capsys, path, *WINDOW)
    assert figures == pytest.approx(expected(outputs), abs=0.01)


@pytest.mark.parametrize("amplitude", [2e-3 + 1e-3j, -1e-3 - 2e-3j])
def test_rejection_with_settling(tmp_path, capsys, amplitude):
    # the output rings from ready towards its offset, near the ratio set's slow pole
    outputs = (50e-6, 160e-6, 3.8e-3, 1.0e-3)
    columns = wave_columns(outputs)
    periods = np.maximum(columns["time"] - 0.4e-6, 0) / PERIOD
    columns["vout"] = columns["vout"] + np.real(amplitude * (0.9175 * np.exp(0.0885j)) ** periods)
    path = write_wave(tmp_path / "wave.txt", columns, digits=10)
    figures = run(capsys, path, *WINDOW, "--settling")
    assert figures == pytest.approx(expected(outputs), abs=0.01)
    plain = run(capsys, path, *WINDOW)
    assert abs(plain["psrr_vdd_inband_db"] - figures["psrr_vdd_inband_db"]) > 1


def test_given_clock(tmp_path, capsys):
    outputs = (50e-6, 160e-6, 3.8e-3, 1.0e-3)
    path = write_wave(tmp_path / "wave.txt", wave_columns(outputs), digits=10)
    figures = run(capsys, path, *WINDOW, "--clock", 5e6)
    assert figures == pytest.approx(expected(outputs), abs=0.01)


def test_clock_unlike_the_samples_fails(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3)))
    assert "not at the given clock" in fail(capsys, path, *WINDOW, "--clock", 4.99e6)


def test_window_cut_to_whole_periods(tmp_path, capsys):
    outputs = (50e-6, 160e-6, 3.8e-3, 1.0e-3)
    columns = wave_columns(outputs, duration=56e-6)
    # a step after 42 us lies outside the 40 us that the fit uses
    columns["vout"] = columns["vout"] + 0.05 * (columns["time"] > 42.1e-6)
    path = write_wave(tmp_path / "wave.txt", columns)
    figures = run(capsys, path, "--from", 2e-6, "--to", 55e-6)
    assert figures == pytest.approx(expected(outputs), abs=0.01)


def test_window_without_whole_period(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3)))
    assert "no whole period" in fail(capsys, path, "--from", 2e-6, "--to", 30e-6)


def test_other_tone_plan(tmp_path, capsys):
    time = grid(44e-6)
    columns = wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3))
    columns["vdd"] = 1.2 + tone(time, 50e3, 0.01) + tone(time, 4.925e6, 0.01)
    columns["vout"] = 0.45 + tone(time, 50e3, 30e-6) + tone(time, 4.925e6, 100e-6) + tone(time, VREF_TONE, 3.8e-3)
    columns["vout"] += tone(time, 25e3, 1e-3)
    columns["vsg"] = 0.45 + tone(time, 25e3, 0.002)
    path = write_wave(tmp_path / "wave.txt", columns)
    figures = run(capsys, path, *WINDOW, "--vdd", 50e3, "--vdd-clock", 4.925e6, "--vsg", 25e3)
    assert figures["psrr_vdd_inband_db"] == pytest.approx(20 * math.log10(0.01 / 30e-6), abs=0.01)
    assert figures["psrr_vdd_clock_db"] == pytest.approx(20 * math.log10(0.01 / 100e-6), abs=0.01)
    assert figures["rejection_vsg_db"] == pytest.approx(6.02, abs=0.01)


# wrong tones

def test_swapped_vref_and_vsg(tmp_path, capsys):
    columns = wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3), vref=VSG_TONE, vsg=VREF_TONE)
    path = write_wave(tmp_path / "wave.txt", columns)
    assert "vref carries" in fail(capsys, path, *WINDOW)


@pytest.mark.parametrize("clock", [4.95e6, 50e3])
def test_clock_ripple_elsewhere(tmp_path, capsys, clock):
    # both alias to 50 kHz at the output, but neither is the tone near the clock that was asked for
    columns = wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3), vdd=(VDD_BAND, clock))
    path = write_wave(tmp_path / "wave.txt", columns)
    assert "vdd carries" in fail(capsys, path, *WINDOW)


def test_aliases_on_one_bin(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3)))
    assert "cannot be told apart" in fail(capsys, path, *WINDOW, "--vdd-clock", 5.025e6)


def test_output_without_ripple(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", wave_columns((50e-6, 160e-6, 0.0, 1.0e-3)))
    assert "vout carries" in fail(capsys, path, *WINDOW)


def test_alias():
    assert rejection.alias(5.075e6, 5e6) == pytest.approx(75e3)
    assert rejection.alias(4.925e6, 5e6) == pytest.approx(75e3)
    assert rejection.alias(10.05e6, 5e6) == pytest.approx(50e3)
    assert rejection.alias(25e3, 5e6) == pytest.approx(25e3)


# broken input

def test_missing_file(tmp_path, capsys):
    assert "cannot read" in fail(capsys, tmp_path / "absent.txt", *WINDOW)


def test_missing_column(tmp_path, capsys):
    columns = wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3))
    del columns["vsg"]
    path = write_wave(tmp_path / "wave.txt", columns)
    assert "no column vsg" in fail(capsys, path, *WINDOW)


def test_garbled_line(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3)))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "line 501: not a number" in fail(capsys, path, *WINDOW)


def test_window_beyond_data(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3)))
    assert "outside the data" in fail(capsys, path, "--from", 10e-6, "--to", 50e-6)


def test_module_command(tmp_path):
    path = write_wave(tmp_path / "wave.txt", wave_columns((50e-6, 160e-6, 3.8e-3, 1.0e-3)))
    command = [sys.executable, "-m", "coobiq.rejection", str(path), "--from", "2e-6", "--to", "42e-6"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == list(expected((1, 1, 1, 1)))

    command[3] = str(tmp_path / "absent.txt")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
