from pathlib import Path

import numpy as np
import pytest

from coobiq.model import ModelError
from coobiq.model_bench import (bench_entry, check_definitions, read_figures, read_spectrum, slew_rates, start_samples,
                                tone_gain)

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["bias", "ota", "tgate", "clkgen", "capbank"]


def write(path, text):
    path.write_text(text)
    return path


def test_bench_lists_the_leaf_cells():
    cells, options = bench_entry()
    assert sorted(cells) == sorted(LEAF_CELLS)
    assert "reltol" in options


def test_parents_include_no_cells():
    for name in ("biquad.spice", "coobiq.spice"):
        text = (ROOT / "circuits" / name).read_text()
        assert ".include" not in text.lower(), name


@pytest.fixture
def decks(tmp_path):
    netlist = write(tmp_path / "cells.spice", "".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in LEAF_CELLS))
    parent = write(tmp_path / "parent.spice", ".subckt parent a b\nx1 a b ota\n.ends parent\n")
    return tmp_path, netlist, parent


def test_each_cell_once_from_the_netlist(decks):
    folder, netlist, parent = decks
    deck = write(folder / "good.sp", f"* good\n.include {netlist}\n.include parent.spice\n.end\n")
    check_definitions(deck, netlist, LEAF_CELLS)


def test_a_parent_that_brings_its_own_ota_fails(decks):
    folder, netlist, parent = decks
    write(folder / "ota.spice", ".subckt ota a b\n.ends ota\n")
    write(folder / "parent.spice", ".include ota.spice\n.subckt parent a b\nx1 a b ota\n.ends parent\n")
    deck = write(folder / "twice.sp", f"* twice\n.include {netlist}\n.include parent.spice\n.end\n")
    with pytest.raises(ModelError, match="cell ota is defined 2 times"):
        check_definitions(deck, netlist, LEAF_CELLS)


def test_a_cell_from_elsewhere_fails(decks):
    folder, netlist, parent = decks
    other = write(folder / "other.spice", ".subckt tgate a b\n.ends tgate\n")
    write(netlist, "".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in LEAF_CELLS if cell != "tgate"))
    deck = write(folder / "elsewhere.sp", f"* elsewhere\n.include {netlist}\n.include {other}\n.end\n")
    with pytest.raises(ModelError, match="cell tgate comes from"):
        check_definitions(deck, netlist, LEAF_CELLS)
    missing = write(folder / "missing.sp", f"* missing\n.include {netlist}\n.end\n")
    with pytest.raises(ModelError, match="cell tgate is defined 0 times"):
        check_definitions(missing, netlist, LEAF_CELLS)


def test_figures_read_from_a_log(tmp_path):
    log = write(tmp_path / "ota.log", "Circuit: ota\nota_gain_db         =  5.662297e+01\ngbw_hz = 2.8325500000e+07\n")
    assert read_figures(log, ["ota_gain_db", "gbw_hz"]) == {"ota_gain_db": 56.62297, "gbw_hz": 28.3255e6}


@pytest.mark.parametrize("text, message", [
    ("gbw_hz = 2.8e7\n", "gives no ota_gain_db"),
    ("ota_gain_db = nan\ngbw_hz = 2.8e7\n", "not a number"),
    ("ota_gain_db = 5.6e+01x\ngbw_hz = 2.8e7\n", "not a number"),
    ("ota_gain_db = 56\ngbw_hz = 2.8e7\nError: no such vector as imag(vac#branch).\n", "no such vector"),
    (" meas ac gbw_hz when vdb(out)=0 failed!\nota_gain_db = 56\ngbw_hz = 2.8e7\n", "failed"),
])
def test_a_missing_or_garbled_block_result_fails(tmp_path, text, message):
    with pytest.raises(ModelError, match=message):
        read_figures(write(tmp_path / "ota.log", text), ["ota_gain_db", "gbw_hz"])
    with pytest.raises(ModelError, match="cannot read"):
        read_figures(tmp_path / "absent.log", ["ota_gain_db"])


def spectrum_text(rows):
    return " frequency         inoise_spectrum\n" + "".join(f" {f:.6e} {d:.6e}\n" for f, d in rows)


def test_spectrum_read(tmp_path):
    rows = [(10.0 ** (1 + k / 4), 1e-8 * (k + 1)) for k in range(12)]
    frequency, columns = read_spectrum(write(tmp_path / "noise.txt", spectrum_text(rows)), ["inoise_spectrum"])
    assert frequency[0] == pytest.approx(10.0) and columns[-1, 0] == pytest.approx(12e-8)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("inoise_spectrum", "onoise_spectrum"), "header"),
    (lambda text: text.replace("1.000000e-08", "1.0e-08 7"), "line 2"),
    (lambda text: text.replace("1.000000e-08", "abc"), "line 2"),
    (lambda text: "\n".join(text.splitlines()[:5]) + "\n", "ten points"),
    (lambda text: text.replace("1.000000e+01", "1.000000e+05"), "rising"),
])
def test_a_garbled_spectrum_fails(tmp_path, damage, message):
    rows = [(10.0 ** (1 + k / 4), 1e-8 * (k + 1)) for k in range(12)]
    with pytest.raises(ModelError, match=message):
        read_spectrum(write(tmp_path / "noise.txt", damage(spectrum_text(rows))), ["inoise_spectrum"])


def test_tone_gain_of_a_known_wave(tmp_path):
    # half-amplitude output and a 90 ns virtual-ground phase give -6.02 dB and 90 ns
    period, time = 200e-9, np.arange(0, 36e-6, 5e-9)
    phase = (time % period) / period
    vin = 0.45 + 0.1 * np.sin(2 * np.pi * 50e3 * time)
    vout = 0.45 + 0.05 * np.sin(2 * np.pi * 50e3 * time - 0.3)
    p1e = np.where(phase < 0.45, 1.2, 0.0)
    p2e = np.where((phase >= 0.5) & (phase < 0.95), 1.2, 0.0)
    p2v = np.where((phase >= 0.52) & (phase < 0.97), 1.2, 0.0)
    lines = ["time vin vout p1e p2e p2v"] + [" ".join(f"{v:.9e}" for v in row) for row in zip(time, vin, vout, p1e, p2e, p2v)]
    gain, transfer = tone_gain(write(tmp_path / "wave.txt", "\n".join(lines) + "\n"))
    assert gain == pytest.approx(-6.0206, abs=0.01)
    assert transfer == pytest.approx(90e-9, abs=6e-9)
    with pytest.raises(ModelError, match="no column p2v"):
        tone_gain(write(tmp_path / "short.txt", "\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n"))


def start_wave(tmp_path, ready_at):
    # vin steps by 1 mV a period and vout holds the step's count read at each p2e fall, so
    # pairing an output with the wrong period's input shows at once
    period, time = 200e-9, np.arange(0, 4e-6, 2.5e-9)
    phase = (time % period) / period
    count = np.floor(time / period)
    vin = 0.45 + 1e-3 * count
    vout = 0.45 + 1e-3 * count
    ready = np.where(time >= ready_at, 1.2, 0.0)
    p1e = np.where((phase >= 0.05) & (phase < 0.45), 1.2, 0.0)
    p2e = np.where((phase >= 0.55) & (phase < 0.95), 1.2, 0.0)
    lines = ["time vin vout ready p1e p2e"] + [" ".join(f"{v:.9e}" for v in row)
                                              for row in zip(time, vin, vout, ready, p1e, p2e)]
    return write(tmp_path / "wave.txt", "\n".join(lines) + "\n")


# p2e falls at 0.59 us, just after or just before READY
@pytest.mark.parametrize("ready_at, count", [(0.5875e-6, 9), (0.5925e-6, 10)])
def test_start_samples_pair_each_output_with_its_own_input(tmp_path, ready_at, count):
    inputs, outputs = start_samples(start_wave(tmp_path, ready_at), span=2e-6)
    # the first output sample is the p2e fall one period after ready, at 0.79 us
    assert outputs[0] == pytest.approx(0.45 + 3e-3, abs=1e-9)
    assert np.allclose(outputs - inputs, 0.0, atol=1e-9)
    assert outputs.size == count


def test_start_samples_need_ready(tmp_path):
    with pytest.raises(ModelError, match="no rising edge of ready|never rises"):
        start_samples(start_wave(tmp_path, 9e-6), span=2e-6)


def slew_wave(tmp_path, start, rate_rise, rate_fall, step=0.35):
    # a ramp at the given rates from a start that leakage has moved away from vref
    time = np.arange(0, 700e-9, 0.1e-9)
    rise = np.clip((time - 51e-9) * rate_rise, 0, step)
    fall = np.clip((time - 351e-9) * rate_fall, 0, step)
    out = start + rise - fall
    lines = ["time out"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, out)]
    return write(tmp_path / "slew.txt", "\n".join(lines) + "\n")


def test_slew_from_the_output_own_start(tmp_path):
    assert slew_rates(slew_wave(tmp_path, 0.30, 10e6, 8e6)) == pytest.approx(8e6, rel=0.01)
    assert slew_rates(slew_wave(tmp_path, 0.23, 8e6, 10e6)) == pytest.approx(8e6, rel=0.01)
    with pytest.raises(ModelError, match="less than half"):
        slew_rates(slew_wave(tmp_path, 0.30, 10e6, 10e6, step=0.1))
