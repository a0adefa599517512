import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coobiq import charge
from commands import failed_command, run_command

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 200e-9
STEP = 0.25e-9
EDGE = 2e-9
HIGH = 1.2
VSG = 0.46
PERIODS = 40

UNITS = {"c1": 5.0, "c3": 4.9, "c4": 6.0, "c2": 3.0}
CA = 32
CB = 28
LOSS = 0.007

# start of the rising and the falling edge of each phase within a period
PHASES = {
    "p1e": (4e-9, 86e-9),
    "p1": (4e-9, 88e-9),
    "p2e": (104e-9, 186e-9),
    "p2v": (104e-9, 185e-9),
    "p2": (104e-9, 187.5e-9),
}

# 50 % crossing where the input is sampled
P1E_FALL = 87e-9

# integrator 2 moves during phase 1 and integrator 1 during phase 2, both settled before their reading
V2_MOVES = (10e-9, 60e-9)
V1_MOVES = (110e-9, 160e-9)

# v1 moves by 5 % once p2v has fallen, so a reading of the held state after that instant is wrong
KICK = (185.5e-9, 186.5e-9, 198e-9, 199e-9)

# the output switch releases its charge as p2 falls, flat across the 50 % crossing and gone before phase 1
DIP = (187.5e-9, 188e-9, 190.5e-9, 191.5e-9)


def grid(duration=PERIODS * PERIOD):
    return np.arange(round(duration / STEP) + 1) * STEP


def within(time):
    return time - np.floor(time / PERIOD) * PERIOD


def trapezoid(phase, start, top, end, stop):
    return np.clip(np.minimum((phase - start) / (top - start), (stop - phase) / (stop - end)), 0, 1)


def clock(time, rise, fall):
    return HIGH * trapezoid(within(time), rise, rise + EDGE, fall, fall + EDGE)


def settle(phase, start, stop):
    return np.clip((phase - start) / (stop - start), 0, 1)


def away(time, instant):
    # zero at the sampling instant of every period
    return np.sin(np.pi * (time - instant) / PERIOD) ** 2


def states(vin):
    # held V1 and V2 of each period from the two integrator equations, relative to signal ground
    v1, v2 = np.zeros(vin.size), np.zeros(vin.size)
    last_v1 = last_v2 = 0.0
    for n, pin in enumerate(vin):
        v2[n] = last_v2 + UNITS["c2"] * last_v1 / CB
        numerator = CA * last_v1 + UNITS["c1"] * pin - UNITS["c3"] * v2[n]
        v1[n] = numerator / (CA + UNITS["c4"])
        last_v1, last_v2 = v1[n], v2[n]
    return v1, v2


def held(time, values, moves):
    # each period moves from the value before to its own one
    period = np.floor(time / PERIOD).astype(int)
    before = np.concatenate([[0.0], values])[np.clip(period, 0, values.size)]
    after = values[np.clip(period, 0, values.size - 1)]
    return before + (after - before) * settle(within(time), *moves)


def biquad_wave(path, levels=(-0.1, 0.1), step_at=4.05e-6, dip=(0.0, 0.0), drop=()):
    time = grid()
    source = VSG + levels[0] + (levels[1] - levels[0]) * np.clip((time - step_at) / 10e-9, 0, 1)
    pin = (1 - LOSS) * (source - VSG)

    instants = np.arange(PERIODS) * PERIOD + P1E_FALL
    v1, v2 = states(np.interp(instants, time, pin))
    v1_wave = held(time, v1, V1_MOVES)
    v1_wave *= 1 + 0.05 * trapezoid(within(time), *KICK)
    v2_wave = held(time, v2, V2_MOVES)

    # the dip is the offset plus the slope times the held output
    offset, slope = dip
    v2_wave += (offset + slope * v2_wave) * trapezoid(within(time), *DIP)

    columns = {
        "time": time,
        "vin": VSG + pin * (1 + away(time, P1E_FALL)),
        "vinsrc": source,
        "vout": VSG + v2_wave,
        "v1": VSG + v1_wave,
    }
    columns.update({name: clock(time, *edges) for name, edges in PHASES.items()})
    for name in drop:
        del columns[name]

    names = list(columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="% .12e", header=header, comments="")
    return path


def run(capsys, *argv):
    return run_command(charge.main, capsys, argv)


def fail(capsys, *argv):
    return failed_command(charge.main, capsys, argv, "excess: ")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return biquad_wave(tmp_path_factory.mktemp("plain") / "wave.txt")


# known charge per clock

def test_fitted_units(plain, capsys):
    figures = run(capsys, plain, "--from", 1.2e-6, "--vsg", VSG)
    for name, units in UNITS.items():
        assert figures[f"{name}_units"] == pytest.approx(units, rel=1e-3)
    assert figures["c3_units_at_p2_fall"] == pytest.approx(UNITS["c3"], rel=1e-3)


def test_charge_gain(plain, capsys):
    figures = run(capsys, plain, "--from", 1.2e-6, "--vsg", VSG)
    gain = 20 * math.log10(UNITS["c1"] / UNITS["c3"])
    assert figures["charge_gain_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["charge_gain_at_p2_fall_db"] == pytest.approx(gain, abs=1e-3)


def test_pin_loss_and_leads(plain, capsys):
    figures = run(capsys, plain, "--from", 1.2e-6, "--vsg", VSG)
    assert figures["pin_loss_pct"] == pytest.approx(100 * LOSS, abs=1e-4)
    assert figures["edge_slope_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["edge_error_db"] == pytest.approx(0, abs=1e-6)
    assert figures["lead_p1_ns"] == pytest.approx(2.0, abs=1e-6)
    assert figures["lead_p2_ns"] == pytest.approx(2.5, abs=1e-6)


def test_figure_names(plain, capsys):
    figures = run(capsys, plain, "--from", 1.2e-6, "--vsg", VSG)
    assert list(figures) == [
        "c1_units",
        "c3_units",
        "c4_units",
        "c2_units",
        "c3_units_at_p2_fall",
        "charge_gain_db",
        "charge_gain_at_p2_fall_db",
        "edge_slope_pct",
        "edge_error_db",
        "pin_loss_pct",
        "lead_p1_ns",
        "lead_p2_ns",
    ]


@pytest.mark.parametrize("levels", [(0.1, -0.1), (-0.05, 0.15)])
def test_step_direction_and_levels(tmp_path, capsys, levels):
    path = biquad_wave(tmp_path / "wave.txt", levels=levels)
    figures = run(capsys, path, "--from", 1.2e-6, "--vsg", VSG)
    for name, units in UNITS.items():
        assert figures[f"{name}_units"] == pytest.approx(units, rel=1e-3)
    assert figures["pin_loss_pct"] == pytest.approx(100 * LOSS, abs=1e-4)


# output read at the p2 fall

# 3.5 mV deep at -0.1 V and 2.0 mV at +0.1 V, as the output switch of the biquad does, then the reverse
# and a dip of equal depth at every level
DIPS = {"deeper_low": (-2.75e-3, 7.5e-3), "deeper_high": (-2.75e-3, -7.5e-3), "level": (-3e-3, 0.0)}


@pytest.mark.parametrize("dip", DIPS)
def test_dip_after_p2_fall(tmp_path, capsys, dip):
    path = biquad_wave(tmp_path / "wave.txt", dip=DIPS[dip])
    figures = run(capsys, path, "--from", 1.2e-6, "--vsg", VSG)
    slope = DIPS[dip][1]

    assert figures["c3_units"] == pytest.approx(UNITS["c3"], rel=1e-3)
    assert figures["charge_gain_db"] == pytest.approx(20 * math.log10(UNITS["c1"] / UNITS["c3"]), abs=1e-3)

    if dip == "deeper_low":
        assert figures["edge_slope_pct"] > 0.7
        assert figures["c3_units_at_p2_fall"] < UNITS["c3"]
    if dip == "deeper_high":
        assert figures["edge_slope_pct"] < -0.7
        assert figures["c3_units_at_p2_fall"] > UNITS["c3"]
    assert figures["edge_slope_pct"] == pytest.approx(100 * slope, abs=1e-4)
    assert figures["edge_error_db"] == pytest.approx(20 * math.log10(1 + slope), abs=1e-5)
    assert figures["c3_units_at_p2_fall"] == pytest.approx(UNITS["c3"] / (1 + slope), rel=1e-5)
    gain = 20 * math.log10(UNITS["c1"] * (1 + slope) / UNITS["c3"])
    assert figures["charge_gain_at_p2_fall_db"] == pytest.approx(gain, abs=1e-4)


# refused inputs

@pytest.mark.parametrize("column", ["p2v", "vinsrc"])
def test_missing_column(tmp_path, capsys, column):
    path = biquad_wave(tmp_path / "wave.txt", drop=[column])
    assert f"no column {column}" in fail(capsys, path, "--from", 1.2e-6)


def test_garbled_line(plain, tmp_path, capsys):
    lines = plain.read_text().splitlines()
    fields = lines[1000].split()
    fields[3] = "4.5x-01"
    lines[1000] = " ".join(fields)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    assert "line 1001: not a number" in fail(capsys, path, "--from", 1.2e-6)


def test_missing_file(tmp_path, capsys):
    assert "cannot read" in fail(capsys, tmp_path / "absent.txt", "--from", 1.2e-6)


def test_too_few_periods(plain, capsys):
    assert "10 periods after 6 us, at least 12 needed" in fail(capsys, plain, "--from", 6e-6)


def test_input_never_steps(tmp_path, capsys):
    path = biquad_wave(tmp_path / "wave.txt", levels=(-0.1, -0.1))
    assert "cannot separate c1, c3, c4, offset" in fail(capsys, path, "--from", 1.2e-6)


def test_input_steps_too_late(tmp_path, capsys):
    path = biquad_wave(tmp_path / "wave.txt", step_at=7.45e-6)
    assert "does not stay at each of two levels for 4 periods" in fail(capsys, path, "--from", 1.2e-6)


def test_phase_without_early_fall(tmp_path, capsys):
    path = biquad_wave(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("p1e")
    period = round(PERIOD / STEP)
    rows = []
    for number, line in enumerate(lines[1:]):
        fields = line.split()
        # p1e stays high through periods 20 and 21
        if 20 * period <= number < 22 * period:
            fields[column] = f"{HIGH:.12e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    assert "no p1e fall before its p2 fall" in fail(capsys, path, "--from", 1.2e-6)


# command line

def test_module_command(plain, tmp_path):
    command = [sys.executable, "-m", "coobiq.charge", str(plain), "--from", "1.2e-6", "--vsg", str(VSG)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 12
    assert lines[0].startswith("c1_units = 5")

    command[3] = str(tmp_path / "absent.txt")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("excess: cannot read")
