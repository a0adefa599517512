import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coobiq import measure
from commands import failed_command, run_command, write_wave

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 200e-9
STEP = 2.5e-9
HIGH = 1.2

# falling crossings of the phases, each on a grid point
P1E_FALL = 87.5e-9
P2_FALL = 192.5e-9


def grid(duration, step=STEP):
    return np.arange(round(duration / step) + 1) * step


def clock(time, rise, fall, edge=5e-9):
    phase = np.mod(time, PERIOD)
    return HIGH * np.clip(np.minimum((phase - rise) / edge, (fall + edge - phase) / edge), 0, 1)


def phases(time):
    return {"p1e": clock(time, 5e-9, 85e-9), "p2e": clock(time, 105e-9, 190e-9)}


def away(time, sample_phase):
    # zero at the named sampling edge and near one at the other edge of that phase
    return np.sin(np.pi * (time - sample_phase) / PERIOD) ** 2


def ramp(time, start, edge=2e-9):
    return HIGH * np.clip((time - start) / edge, 0, 1)




def run(capsys, *argv):
    return run_command(measure.main, capsys, argv)


def fail(capsys, *argv):
    return failed_command(measure.main, capsys, argv, f"measure {argv[0]}: ")


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


# the filter's ringing after ready, a complex pole pair a period apart, near but not on the
# ratio set's pole, as the transistors give it
RINGING_POLE = 0.9175 * np.exp(0.0885j)


def ringing(time, start, amplitude, pole=RINGING_POLE):
    periods = np.maximum(time - start, 0) / PERIOD
    return np.where(time >= start, np.real(amplitude * pole ** periods), 0.0)


# response

def response_wave(path, gain_100k_db, gain_500k_db, duration=26e-6):
    time = grid(duration)
    gain_100k, gain_500k = 10 ** (gain_100k_db / 20), 10 ** (gain_500k_db / 20)
    vin = 0.45 + (tone(time, 100e3, 0.1) + tone(time, 500e3, 0.1, 0.4)) * (1 + away(time, P1E_FALL))
    vout = 0.45 + (tone(time, 100e3, 0.1 * gain_100k, -0.9) + tone(time, 500e3, 0.1 * gain_500k, -2.5)) * (
        1 + away(time, P2_FALL)
    )
    return write_wave(path, {"time": time, "vin": vin, "vout": vout, **phases(time)})


@pytest.mark.parametrize("gains", [(-3.0, -28.0), (-2.6, -25.5), (1.5, -40.0)])
def test_response_gains(tmp_path, capsys, gains):
    path = response_wave(tmp_path / "wave.txt", *gains)
    figures = run(capsys, "response", path, "--from", 15e-6, "--to", 25e-6)
    assert figures["gain_100k_db"] == pytest.approx(gains[0], abs=1e-3)
    assert figures["gain_500k_db"] == pytest.approx(gains[1], abs=1e-3)


def test_response_names_follow_tones(tmp_path, capsys):
    time = grid(26e-6)
    vin = 0.45 + tone(time, 200e3, 0.1) + tone(time, 300e3, 0.1)
    vout = 0.45 + tone(time, 200e3, 0.05, 1.0) + tone(time, 300e3, 0.2, 2.0)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vin": vin, "vout": vout, **phases(time)})
    figures = run(capsys, "response", path, "--from", 15e-6, "--to", 25e-6, "--f1", 200e3, "--f2", 300e3)
    assert figures["gain_200k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figures["gain_300k_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)


def test_response_fits_whole_periods(tmp_path, capsys):
    time = grid(28e-6)
    vin = 0.45 + tone(time, 100e3, 0.1) + tone(time, 500e3, 0.1)
    vout = 0.45 + tone(time, 100e3, 0.07, -0.9) + tone(time, 500e3, 0.004, -2.5) + tone(time, 300e3, 0.05)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vin": vin, "vout": vout, **phases(time)})
    figures = run(capsys, "response", path, "--from", 15e-6, "--to", 27e-6)
    assert figures["gain_100k_db"] == pytest.approx(20 * math.log10(0.7), abs=1e-3)
    assert figures["gain_500k_db"] == pytest.approx(20 * math.log10(0.04), abs=1e-3)


@pytest.mark.parametrize("gains", [(-3.0, -28.0), (-2.6, -25.5)])
@pytest.mark.parametrize("amplitude", [0.03 + 0.02j, -0.02 - 0.03j])
def test_response_settling(tmp_path, capsys, gains, amplitude):
    # the output still rings from ready, which a plain fit over a short record reads as gain
    time = grid(14e-6)
    gain_100k, gain_500k = 10 ** (gains[0] / 20), 10 ** (gains[1] / 20)
    vin = 0.45 + tone(time, 100e3, 0.1) + tone(time, 500e3, 0.1, 0.4)
    vout = (0.45 + tone(time, 100e3, 0.1 * gain_100k, -0.9) + tone(time, 500e3, 0.1 * gain_500k, -2.5)
            + ringing(time, 0.4e-6, amplitude))
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vin": vin, "vout": vout, **phases(time)})
    figures = run(capsys, "response", path, "--from", 3e-6, "--to", 13e-6, "--settling")
    assert figures["gain_100k_db"] == pytest.approx(gains[0], abs=1e-4)
    assert figures["gain_500k_db"] == pytest.approx(gains[1], abs=1e-3)
    plain = run(capsys, "response", path, "--from", 3e-6, "--to", 13e-6)
    assert abs(plain["gain_100k_db"] - gains[0]) > 0.01


def test_response_settling_follows_a_moved_pole(tmp_path, capsys):
    # every capacitor array one unit short moves the slow pole to 0.928 at 0.057 rad, and a
    # whole period of the 100 kHz tone still shows where
    time = grid(14e-6)
    vin = 0.45 + tone(time, 100e3, 0.1) + tone(time, 500e3, 0.1, 0.4)
    vout = (0.45 + tone(time, 100e3, 0.05, -1.4) + tone(time, 500e3, 0.002, -2.9)
            + ringing(time, 0.4e-6, 0.2 + 0.1j, pole=0.928 * np.exp(0.057j)))
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vin": vin, "vout": vout, **phases(time)})
    figures = run(capsys, "response", path, "--from", 3e-6, "--to", 13e-6, "--settling")
    assert figures["gain_100k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert figures["gain_500k_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-3)


def test_response_same_tone_twice(tmp_path, capsys):
    path = response_wave(tmp_path / "wave.txt", -3.0, -28.0)
    message = fail(capsys, "response", path, "--from", 15e-6, "--to", 25e-6, "--f2", 100e3)
    assert "cannot be told apart" in message


def test_response_window_beyond_data(tmp_path, capsys):
    path = response_wave(tmp_path / "wave.txt", -3.0, -28.0)
    assert "outside the data" in fail(capsys, "response", path, "--from", 15e-6, "--to", 30e-6)


def test_response_window_without_whole_period(tmp_path, capsys):
    path = response_wave(tmp_path / "wave.txt", -3.0, -28.0)
    assert "no whole period" in fail(capsys, "response", path, "--from", 15e-6, "--to", 24e-6)


# dcgain

def dcgain_wave(path, output_step, pin_share=0.99):
    # the source steps 200 mV, and the pin a share of it, as a switched input behind 5 kOhm does
    time = grid(28e-6)
    level = np.where(time < 14e-6, -1.0, 1.0)
    vinsrc = 0.45 + 0.1 * level
    vin = 0.45 + 0.1 * pin_share * level * (1 + away(time, P1E_FALL))
    vout = 0.45 + output_step / 2 * level * (1 + away(time, P2_FALL))
    return write_wave(path, {"time": time, "vinsrc": vinsrc, "vin": vin, "vout": vout, **phases(time)})


@pytest.mark.parametrize("output_step", [0.196, 0.2, 0.2046])
def test_dcgain(tmp_path, capsys, output_step):
    path = dcgain_wave(tmp_path / "wave.txt", output_step)
    figures = run(capsys, "dcgain", path, "--low", 4e-6, 12e-6, "--high", 16e-6, 26e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(output_step / 0.198), abs=1e-4)


@pytest.mark.parametrize("pin_share, resistance", [(0.99, 495.0), (0.995, 995.0)])
def test_dcgain_referred_to_the_source(tmp_path, capsys, pin_share, resistance):
    # the pin steps a share s of the source, so the input is 5 kOhm times s / (1 - s)
    path = dcgain_wave(tmp_path / "wave.txt", 0.198, pin_share=pin_share)
    figures = run(capsys, "dcgain", path, "--low", 4e-6, 12e-6, "--high", 16e-6, 26e-6, "--source-ohm", 5e3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.198 / (0.2 * pin_share)), abs=1e-4)
    assert figures["source_gain_db"] == pytest.approx(20 * math.log10(0.198 / 0.2), abs=1e-4)
    assert figures["input_resistance_kohm"] == pytest.approx(resistance, rel=1e-3)


@pytest.mark.parametrize("output_step", [0.196, 0.2046])
def test_dcgain_settling(tmp_path, capsys, output_step):
    # a short record, ringing from ready at the low level and again from the step
    time = grid(8e-6)
    level = np.where(time < 4e-6, -1.0, 1.0)
    vinsrc = 0.45 + 0.1 * level
    vin = 0.45 + 0.099 * level
    vout = (0.45 + output_step / 2 * level + ringing(time, 0.4e-6, -output_step / 2)
            + ringing(time, 4e-6, -output_step * (1 + 0.5j)))
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vinsrc": vinsrc, "vin": vin, "vout": vout, **phases(time)})
    figures = run(capsys, "dcgain", path, "--low", 1e-6, 4e-6, "--high", 4.6e-6, 8e-6, "--settling")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(output_step / 0.198), abs=1e-4)
    plain = run(capsys, "dcgain", path, "--low", 1e-6, 4e-6, "--high", 4.6e-6, 8e-6)
    assert abs(plain["gain_db"] - figures["gain_db"]) > 0.01


def test_dcgain_step_inside_a_settling_window_fails(tmp_path, capsys):
    time = grid(8e-6)
    level = np.where(time < 4e-6, -1.0, 1.0)
    columns = {"time": time, "vinsrc": 0.45 + 0.1 * level, "vin": 0.45 + 0.099 * level, "vout": 0.45 + 0.1 * level}
    path = write_wave(tmp_path / "wave.txt", {**columns, **phases(time)})
    message = fail(capsys, "dcgain", path, "--low", 1e-6, 5e-6, "--high", 5e-6, 8e-6, "--settling")
    assert "more than these" in message


def test_dcgain_pin_without_drop_fails(tmp_path, capsys):
    path = dcgain_wave(tmp_path / "wave.txt", 0.2, pin_share=1.0)
    assert "draws no current" in fail(capsys, "dcgain", path, "--low", 4e-6, 12e-6, "--high", 16e-6, 26e-6)


def test_dcgain_inverted_output_fails(tmp_path, capsys):
    path = dcgain_wave(tmp_path / "wave.txt", -0.2)
    assert "no value in dB" in fail(capsys, "dcgain", path, "--low", 4e-6, 12e-6, "--high", 16e-6, 26e-6)


# offset

def offset_wave(path, offset):
    time = grid(12e-6)
    vout = 0.45 + offset + 0.03 * away(time, P2_FALL)
    return write_wave(path, {"time": time, "vout": vout, "p2e": phases(time)["p2e"]})


@pytest.mark.parametrize("offset", [-0.013, 0.013, 0.0271])
def test_offset_sign_and_size(tmp_path, capsys, offset):
    path = offset_wave(tmp_path / "wave.txt", offset)
    figures = run(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6)
    assert figures["offset_mv"] == pytest.approx(1000 * offset, abs=1e-3)


@pytest.mark.parametrize("offset", [-0.0061, 0.0013])
@pytest.mark.parametrize("amplitude", [0.005, -0.004 + 0.003j])
def test_offset_settling(tmp_path, capsys, offset, amplitude):
    # the output leaves the preset at signal ground and reaches its offset with the slow mode
    time = grid(3e-6)
    vout = 0.45 + offset + ringing(time, 0.4e-6, amplitude - offset) + 0.03 * away(time, P2_FALL)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vout": vout, "p2e": phases(time)["p2e"]})
    figures = run(capsys, "offset", path, "--from", 1e-6, "--to", 3e-6, "--settling")
    assert figures["offset_mv"] == pytest.approx(1000 * offset, abs=1e-3)
    plain = run(capsys, "offset", path, "--from", 1e-6, "--to", 3e-6)
    assert abs(plain["offset_mv"] - 1000 * offset) > 0.1


def test_offset_settling_second_mode_fails(tmp_path, capsys):
    # a second ringing beside the slow mode is more than the fit holds
    time = grid(3e-6)
    vout = 0.45 + ringing(time, 0.4e-6, 0.005) + ringing(time, 0.4e-6, 0.003, pole=0.85 * np.exp(0.8j))
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vout": vout, "p2e": phases(time)["p2e"]})
    assert "more than these" in fail(capsys, "offset", path, "--from", 0.8e-6, "--to", 3e-6, "--settling")


def test_offset_settling_too_few_samples(tmp_path, capsys):
    path = offset_wave(tmp_path / "wave.txt", 0.0)
    assert "cannot fit" in fail(capsys, "offset", path, "--from", 4e-6, "--to", 4.8e-6, "--settling")


def test_offset_read_before_the_output_switch_releases(tmp_path, capsys):
    # a 20 mV dip that starts 2.5 ns after the early phase falls, where p2 falls in the macro
    time = grid(12e-6)
    phase = np.mod(time, PERIOD)
    dip = -0.02 * ((phase > 195e-9) & (phase < 199e-9))
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vout": 0.463 + dip, "p2e": phases(time)["p2e"]})
    figures = run(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6)
    assert figures["offset_mv"] == pytest.approx(13.0, abs=1e-3)


def test_offset_against_given_signal_ground(tmp_path, capsys):
    path = offset_wave(tmp_path / "wave.txt", 0.0)
    figures = run(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6, "--vsg", 0.46)
    assert figures["offset_mv"] == pytest.approx(-10.0, abs=1e-3)


def test_offset_too_few_samples(tmp_path, capsys):
    path = offset_wave(tmp_path / "wave.txt", 0.0)
    assert "at least 4 needed" in fail(capsys, "offset", path, "--from", 4e-6, "--to", 4.5e-6)


def test_offset_clock_stuck_high(tmp_path, capsys):
    time = grid(12e-6)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vout": 0.45 + 0 * time, "p2e": HIGH + 0 * time})
    assert "0 samples" in fail(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6)


def test_offset_clock_never_rises(tmp_path, capsys):
    time = grid(12e-6)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vout": 0.45 + 0 * time, "p2e": 1e-6 * np.sin(1e7 * time)})
    assert "p2e never rises" in fail(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6)


def preset_start_wave(path, ready_at, v1_start, v2_start):
    # each output holds a distinct level through the hold phase that it must be read in, and
    # other levels in the phases before and after, so a sample taken in the wrong phase reads wrong
    time = grid(12e-6)
    v2_read = P2_FALL + PERIOD * math.ceil((ready_at + PERIOD / 2 - P2_FALL) / PERIOD)
    v1_read = P1E_FALL + PERIOD * math.ceil((ready_at + PERIOD - P1E_FALL) / PERIOD)
    v1 = 0.45 + np.where(np.abs(time - v1_read) < PERIOD / 4, v1_start, -0.002)
    vout = 0.45 + np.where(np.abs(time - v2_read) < PERIOD / 4, v2_start, -0.15 * (time < v2_read) + 0.004)
    return write_wave(path, {"time": time, "vout": vout, "v1": v1, "ready": ramp(time, ready_at), **phases(time)})


@pytest.mark.parametrize("ready_at", [P2_FALL - 1e-9 + 2 * PERIOD, P2_FALL + 1e-9 + 2 * PERIOD])
@pytest.mark.parametrize("v1_start, v2_start", [(0.0003, -0.0017), (-0.0017, 0.0003)])
def test_offset_preset_start(tmp_path, capsys, ready_at, v1_start, v2_start):
    path = preset_start_wave(tmp_path / "wave.txt", ready_at, v1_start, v2_start)
    figures = run(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6, "--preset-start")
    assert figures["v1_start_mv"] == pytest.approx(1000 * v1_start, abs=1e-3)
    assert figures["v2_start_mv"] == pytest.approx(1000 * v2_start, abs=1e-3)
    assert figures["preset_start_mv"] == pytest.approx(1.7, abs=1e-3)


def test_offset_preset_start_needs_ready(tmp_path, capsys):
    path = offset_wave(tmp_path / "wave.txt", 0.0)
    assert "no column v1, ready, p1e" in fail(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6, "--preset-start")


def test_offset_preset_start_ready_at_the_end(tmp_path, capsys):
    path = preset_start_wave(tmp_path / "wave.txt", 11.95e-6, 0.0, 0.0)
    assert "one period after ready" in fail(capsys, "offset", path, "--from", 4e-6, "--to", 11e-6, "--preset-start")


# window

CLK_RISE = 50e-9
BAND_MV = 0.25


def early_phase(since_rise):
    # p2e rises 5 ns after clk falls and falls linearly from 3 to 4 ns after clk rises
    return HIGH * np.where(since_rise < PERIOD / 4, np.clip((4e-9 - since_rise) / 1e-9, 0, 1),
                           since_rise >= PERIOD / 2 + 5e-9)


def window_output(time, level, settle, step_mv, dip_at):
    # phase 2 starts as clk falls, with a 5 mV kick that decays with the given time constant; the
    # output steps down with p2e's fall, then dips by 3 mV over 1 ns from dip_at after the clk rise
    since_rise = np.mod(time - CLK_RISE, PERIOD)
    since_fall = since_rise - PERIOD / 2
    kick = np.where(since_fall >= 0, 0.005 * np.exp(-np.clip(since_fall, 0, None) / settle), 0.0)
    step = -1e-3 * step_mv * (1 - early_phase(since_rise) / HIGH) * (since_rise < PERIOD / 4)
    dip = -0.003 * np.clip((since_rise - dip_at) / 1e-9, 0, 1) * (since_rise < PERIOD / 2)
    return level + kick + step + dip


def window_wave(path, low, high, clk_lag=0.0):
    time = grid(6e-6, step=0.25e-9)
    since_rise = np.mod(time - CLK_RISE, PERIOD)
    clk = HIGH * (np.mod(time - CLK_RISE - clk_lag, PERIOD) < PERIOD / 2)
    p2e = early_phase(since_rise)
    return write_wave(path, {"time": time, "clk": clk, "vout_low": window_output(time, 0.25, *low),
                             "vout_high": window_output(time, 0.65, *high), "p2e_low": p2e, "p2e_high": p2e})


def expected_window(settle, step_mv, dip_at):
    # the held value is read where p2e has fallen a tenth, a tenth of the way down the step
    held = -0.1 * step_mv
    start = 1e9 * settle * math.log(5 / (BAND_MV + held))
    if 0.9 * step_mv > BAND_MV:
        end = 3 + (BAND_MV - held) / step_mv
    else:
        end = 1e9 * dip_at + (BAND_MV - 0.9 * step_mv) / 3
    return start, end, 100 - start + end


# the high end's step is larger than the band, so its window ends on p2e's edge; read halfway
# down that edge, its held value would lie outside the band
WINDOW_CASES = [((8e-9, 0.2, 7e-9), (12e-9, 0.6, 6e-9)), ((12e-9, 0.6, 6e-9), (8e-9, 0.2, 7e-9))]


@pytest.mark.parametrize("low, high", WINDOW_CASES)
def test_window(tmp_path, capsys, low, high):
    path = window_wave(tmp_path / "wave.txt", low, high)
    figures = run(capsys, "window", path, "--from", 2e-6, "--to", 6e-6)
    expected = {"low": expected_window(*low), "high": expected_window(*high)}
    for level, (start, end, length) in expected.items():
        assert figures[f"window_start_{level}_ns"] == pytest.approx(start, abs=0.2)
        # a clk that steps between samples places its edge within an eighth of a ns
        assert figures[f"window_end_{level}_ns"] == pytest.approx(end, abs=0.15)
        assert figures[f"window_length_{level}_ns"] == pytest.approx(length, abs=0.3)
    assert figures["window_start_ns"] == pytest.approx(max(value[0] for value in expected.values()), abs=0.2)
    assert figures["window_end_ns"] == pytest.approx(min(value[1] for value in expected.values()), abs=0.15)
    assert figures["window_length_ns"] == pytest.approx(min(value[2] for value in expected.values()), abs=0.3)


def test_window_clk_rise_just_after_the_held_instant(tmp_path, capsys):
    # clk rises 0.2 ns after p2e starts to fall, which still ends that phase 2
    path = window_wave(tmp_path / "wave.txt", *WINDOW_CASES[0], clk_lag=3.3e-9)
    figures = run(capsys, "window", path, "--from", 2e-6, "--to", 6e-6)
    start, end, length = expected_window(*WINDOW_CASES[0][1])
    assert figures["window_end_high_ns"] == pytest.approx(end - 3.3, abs=0.15)
    assert figures["window_start_high_ns"] == pytest.approx(start - 3.3, abs=0.2)


def test_window_output_that_never_leaves_the_band(tmp_path, capsys):
    time = grid(6e-6, step=0.25e-9)
    since_rise = np.mod(time - CLK_RISE, PERIOD)
    flat = 0.45 + 0 * time
    p2e = early_phase(since_rise)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "clk": HIGH * (since_rise < PERIOD / 2),
                                              "vout_low": flat, "vout_high": flat, "p2e_low": p2e, "p2e_high": p2e})
    assert "stays within 0.25 mV" in fail(capsys, "window", path, "--from", 2e-6, "--to", 6e-6)


def test_window_missing_level(tmp_path, capsys):
    path = window_wave(tmp_path / "wave.txt", *WINDOW_CASES[0])
    assert "no column vout_middle" in fail(capsys, "window", path, "--from", 2e-6, "--to", 6e-6, "--levels", "low", "middle")


# thd

HARMONICS = {2: (0.002, 0.3), 3: (0.001, 1.0), 62: (0.0005, 0.0)}


def thd_wave(path):
    time = grid(112e-6)
    frequency = 40e3
    vout = 0.45 + tone(time, frequency, 0.2)
    for order, (amplitude, phase) in HARMONICS.items():
        vout += tone(time, order * frequency, amplitude, phase)
    vout += tone(time, 2 * frequency, 0.02) * away(time, P2_FALL)
    vout += tone(time, 2 * frequency, 0.05) * ((time < 10e-6) | (time >= 110e-6))
    return write_wave(path, {"time": time, "vout": vout, "p2e": phases(time)["p2e"]})


def test_thd(tmp_path, capsys):
    path = thd_wave(tmp_path / "wave.txt")
    figures = run(capsys, "thd", path, "--from", 10e-6, "--f0", 40e3, "--periods", 4)
    harmonic_power = sum(amplitude**2 for amplitude, _ in HARMONICS.values())
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(harmonic_power / 0.2**2), abs=0.01)


@pytest.mark.parametrize("amplitude", [0.1 + 0.2j, -0.3j])
def test_thd_settling(tmp_path, capsys, amplitude):
    # the fundamental starts with the ringing of the filter's slow mode still on it
    time = grid(110e-6)
    vout = 0.45 + tone(time, 40e3, 0.2) + ringing(time, 0.4e-6, amplitude)
    for order, (harmonic, phase) in HARMONICS.items():
        vout += tone(time, order * 40e3, harmonic, phase)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "vout": vout, "p2e": phases(time)["p2e"]})
    harmonic_power = sum(harmonic**2 for harmonic, _ in HARMONICS.values())
    figures = run(capsys, "thd", path, "--from", 8e-6, "--settling")
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(harmonic_power / 0.2**2), abs=0.01)
    plain = run(capsys, "thd", path, "--from", 8e-6)
    assert abs(plain["thd_dbc"] - figures["thd_dbc"]) > 0.1


def test_thd_window_holds_500_samples(tmp_path):
    wave = measure.read_waveform(thd_wave(tmp_path / "wave.txt"), ["vout", "p2e"])
    times, _ = measure.window(wave, *measure.sampled(wave, "vout", "p2e"), 10e-6, 110e-6, "vout")
    assert times.size == 500


def test_thd_window_beyond_data(tmp_path, capsys):
    path = thd_wave(tmp_path / "wave.txt")
    assert "outside the data" in fail(capsys, "thd", path, "--from", 20e-6)


# settling

def settling_wave(path, vout_after, ready_start=2.0e-6, duration=25e-6):
    time = grid(duration)
    ready = ramp(time, ready_start, edge=5e-9)
    vout = np.where(time < ready_start, 0.45, vout_after(time - ready_start - 2.5e-9))
    columns = {
        "time": time,
        "vout": vout,
        "v1": 0.45 + 0.05 * time / 1e-6,
        "v2": 0.60 - 0.03 * time / 1e-6,
        "ready": ready,
        "p2e": phases(time)["p2e"],
    }
    return write_wave(path, columns)


@pytest.mark.parametrize("band", [0.002, 0.004])
def test_settling(tmp_path, capsys, band):
    tau = 1e-6
    path = settling_wave(tmp_path / "wave.txt", lambda elapsed: 0.65 - 0.2 * np.exp(-elapsed / tau))
    figures = run(capsys, "settling", path, "--band", band, "--final-span", 1e-6)

    ready = 2.0025e-6
    instants = np.arange(200) * PERIOD + P2_FALL
    expected = instants[instants >= ready + tau * math.log(0.2 / band)][0] - ready
    assert figures["settle_us"] == pytest.approx(1e6 * expected, abs=1e-3)
    assert figures["v1_ready_v"] == pytest.approx(0.45 + 0.05 * 2.0025, abs=1e-6)
    assert figures["v2_ready_v"] == pytest.approx(0.60 - 0.03 * 2.0025, abs=1e-6)


@pytest.mark.parametrize("band", [0.002, 0.004])
def test_settling_final_value_fitted(tmp_path, capsys, band):
    # a record that ends before the ringing dies, so its last microsecond is no final value
    ready_start = 0.4e-6
    path = settling_wave(tmp_path / "wave.txt", lambda elapsed: 0.65 + ringing(elapsed, 0, -0.2 * (1 + 0.5j)),
                         ready_start=ready_start, duration=13e-6)
    figures = run(capsys, "settling", path, "--band", band, "--final-from", 3e-6)

    instants = np.arange(65) * PERIOD + P2_FALL
    instants = instants[instants > ready_start + 2.5e-9]
    error = np.abs(ringing(instants - ready_start - 2.5e-9, 0, -0.2 * (1 + 0.5j)))
    expected = instants[np.nonzero(error > band)[0][-1] + 1] - (ready_start + 2.5e-9)
    assert figures["settle_us"] == pytest.approx(1e6 * expected, abs=1e-3)


def test_settling_fit_before_ready_fails(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", lambda elapsed: 0.55 + 0 * elapsed)
    assert "inside the fit" in fail(capsys, "settling", path, "--final-from", 1e-6)


def test_settling_inside_at_ready(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", lambda elapsed: 0.55 + 0 * elapsed)
    figures = run(capsys, "settling", path)
    assert figures["settle_us"] == 0


def test_settling_still_moving(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", lambda elapsed: 0.45 + 0.01 * elapsed / 1e-6)
    assert "still outside" in fail(capsys, "settling", path)


def test_settling_never_enters_band():
    times = np.arange(10) * PERIOD
    values = 0.5 + 0.01 * np.arange(10)
    with pytest.raises(measure.MeasureError, match="never enters"):
        measure.settling_time(times, values, 0.0, 0.6, 0.002)


def test_settling_ready_in_final_span(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", lambda elapsed: 0.55 + 0 * elapsed, ready_start=24.5e-6)
    assert "inside the final span" in fail(capsys, "settling", path)


def test_settling_ready_never_rises(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", lambda elapsed: 0.55 + 0 * elapsed, ready_start=30e-6)
    assert "ready never rises" in fail(capsys, "settling", path)


# wakeup

REFERENCE_CURRENTS = (-10e-6, -20e-6, 10e-6, -40e-6)
REFERENCE_OUTPUTS = (0.4512, 0.4487)
TAU = 300e-9
# preset starts to fall 50 ns before ready, and is read 1 ns before it has fallen a tenth of its 2 ns edge
LEAD = 50e-9 - 0.1 * 2e-9 + 1e-9


def wakeup_columns(time, macros, largest_current, largest_ota, current_sign=1.0):
    columns = {"time": time}
    for name, (enable, wake, scale) in macros.items():
        decay = scale * np.exp(-np.clip(time - enable, 0, None) / TAU)
        columns[f"en_{name}"] = ramp(time, enable)
        columns[f"ready_{name}"] = ramp(time, enable + wake)
        columns[f"preset_{name}"] = HIGH - ramp(time, enable + wake - 50e-9)
        for k in (1, 2):
            error = 0.004 if k == largest_ota else -0.001
            columns[f"ota{k}_{name}"] = REFERENCE_OUTPUTS[k - 1] + error * decay
        for k in range(1, 5):
            error = -0.02 if k == largest_current else 0.005
            columns[f"i{k}_{name}"] = current_sign * REFERENCE_CURRENTS[k - 1] * (1 + error * decay)

    columns["en_r"] = ramp(time, 0.0)
    columns["ready_r"] = 0 * time
    columns["preset_r"] = HIGH + 0 * time
    for k in (1, 2):
        columns[f"ota{k}_r"] = REFERENCE_OUTPUTS[k - 1] + 0 * time
    for k in range(1, 5):
        columns[f"i{k}_r"] = REFERENCE_CURRENTS[k - 1] + 0 * time
    return columns


def expected_errors(enable, wake, scale):
    decay = scale * math.exp(-(wake - LEAD) / TAU)
    return 100 * 0.02 * decay, 1000 * 0.004 * decay


SCENARIOS = {
    "a_later": {"a": (3000e-9, 800e-9, 1.0), "b": (3000e-9, 700e-9, 1.5)},
    "b_later": {"a": (3000e-9, 700e-9, 1.0), "b": (3000e-9, 800e-9, 1.5)},
    "a_later_reads_first": {"a": (3000e-9, 800e-9, 1.0), "b": (3300e-9, 700e-9, 1.5)},
}


@pytest.mark.parametrize("largest", [(1, 1), (2, 2), (3, 1), (4, 2)])
@pytest.mark.parametrize("scenario", SCENARIOS)
def test_wakeup(tmp_path, capsys, scenario, largest):
    macros = SCENARIOS[scenario]
    time = grid(4.5e-6, step=1e-9)
    path = write_wave(tmp_path / "wave.txt", wakeup_columns(time, macros, *largest))
    figures = run(capsys, "wakeup", path)

    early, late = sorted("ab", key=lambda name: macros[name][0] + macros[name][1])
    bias_early, ota_early = expected_errors(*macros[early])
    bias_late, ota_late = expected_errors(*macros[late])
    assert figures["wake_a_ns"] == pytest.approx(1e9 * macros["a"][1], abs=1e-3)
    assert figures["wake_b_ns"] == pytest.approx(1e9 * macros["b"][1], abs=1e-3)
    assert figures["wake_ns"] == pytest.approx(800, abs=1e-3)
    assert figures["bias_error_pct"] == pytest.approx(bias_early, rel=1e-4)
    assert figures["ota_error_mv"] == pytest.approx(ota_early, rel=1e-4)
    assert figures["bias_error_late_pct"] == pytest.approx(bias_late, rel=1e-4)
    assert figures["ota_error_late_mv"] == pytest.approx(ota_late, rel=1e-4)
    for name in "ab":
        bias, ota = expected_errors(*macros[name])
        assert figures[f"bias_error_{name}_pct"] == pytest.approx(bias, rel=1e-4)
        assert figures[f"ota_error_{name}_mv"] == pytest.approx(ota, rel=1e-4)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_wakeup_output_range(tmp_path, capsys, order):
    # each output sits at its own power-down level until enable, dips once after it, and one
    # excursion falls after ready, where it must not count
    macros = SCENARIOS["b_later"]
    time = grid(4.5e-6, step=1e-9)
    columns = wakeup_columns(time, macros, 1, 1)
    levels = dict(zip(order, [(1.20, 0.175, 0.70), (1.10, 0.21, 0.66)]))
    for name, (parked, low, high) in levels.items():
        enable, wake, _ = macros[name]
        after = time >= enable
        dip = np.where(np.abs(time - enable - 20e-9) < 2e-9, low, np.where(np.abs(time - enable - 100e-9) < 2e-9, high, 0.45))
        columns[f"ota2_{name}"] = np.where(after, dip, parked)
        columns[f"ota2_{name}"][time > enable + wake + 10e-9] = 0.9
    figures = run(capsys, "wakeup", write_wave(tmp_path / "wave.txt", columns))
    assert figures["vout_powerdown_low_v"] == pytest.approx(1.10, abs=1e-9)
    assert figures["vout_powerdown_high_v"] == pytest.approx(1.20, abs=1e-9)
    assert figures["vout_wake_low_v"] == pytest.approx(0.175, abs=1e-9)
    assert figures["vout_wake_high_v"] == pytest.approx(0.70, abs=1e-9)


def test_wakeup_compares_current_magnitudes(tmp_path, capsys):
    macros = SCENARIOS["b_later"]
    time = grid(4.5e-6, step=1e-9)
    path = write_wave(tmp_path / "wave.txt", wakeup_columns(time, macros, 3, 1, current_sign=-1.0))
    figures = run(capsys, "wakeup", path)
    assert figures["bias_error_pct"] == pytest.approx(expected_errors(*macros["a"])[0], rel=1e-4)


@pytest.mark.parametrize("column", ["preset_r", "ready_r"])
@pytest.mark.parametrize("macro", ["a", "b"])
def test_wakeup_reference_out_of_preset(tmp_path, capsys, column, macro):
    macros = SCENARIOS["b_later"]
    time = grid(4.5e-6, step=1e-9)
    columns = wakeup_columns(time, macros, 1, 1)
    enable, wake, _ = macros[macro]
    instant = enable + wake - LEAD
    glitch = np.abs(time - instant) < 5e-9
    columns[column] = np.where(glitch, HIGH - columns[column], columns[column])
    path = write_wave(tmp_path / "wave.txt", columns)
    assert "not held in preset" in fail(capsys, "wakeup", path)


def test_wakeup_ready_never_rises(tmp_path, capsys):
    time = grid(4.5e-6, step=1e-9)
    columns = wakeup_columns(time, SCENARIOS["a_later"], 1, 1)
    columns["ready_b"] = 0 * time
    path = write_wave(tmp_path / "wave.txt", columns)
    assert "ready_b never rises" in fail(capsys, "wakeup", path)


def test_wakeup_missing_column(tmp_path, capsys):
    time = grid(4.5e-6, step=1e-9)
    columns = wakeup_columns(time, SCENARIOS["a_later"], 1, 1)
    del columns["i3_b"]
    path = write_wave(tmp_path / "wave.txt", columns)
    assert "no column i3_b" in fail(capsys, "wakeup", path)


# adc load

POLE = 0.914 + 0.082j
CLK_FALL = 150e-9


def adc_sequence(count, settled, amplitude):
    return settled + (amplitude * POLE ** np.arange(count)).real


def adc_wave(path, held, read, pedestal, residual, track_inverted=False, ringing=0.05, drop=(), pmos_lead=1.5e-9):
    # per period from one clk fall to the next: the adc tracks from 20 ns to 98.5 ns, its pmos gate
    # starts to rise 1.5 ns before the nmos gate falls and kicks VOUT by 1 mV from 96.5 ns, 0.1 ns
    # before it passes a tenth of its swing, clk rises at 100 ns, p2e and p2v fall from 103.5 to
    # 104.5 ns and the capacitor is reset from 140 ns
    time = grid(8e-6, step=0.25e-9)
    since = np.mod(time - CLK_FALL, PERIOD)
    period = np.clip(np.floor((time - CLK_FALL) / PERIOD).astype(int), 0, None)
    ns = 1e-9

    clk = HIGH * ((since >= PERIOD / 2) | (time < CLK_FALL))
    track = HIGH * np.clip(np.minimum((since - 19.5 * ns) / ns, (99 * ns - since) / ns), 0, 1)
    trackb = HIGH - HIGH * np.clip(np.minimum((since - 19.5 * ns) / ns, (99 * ns - pmos_lead - since) / ns), 0, 1)
    if track_inverted:
        track, trackb = HIGH - track, HIGH - trackb
    p2 = HIGH * np.clip(np.minimum((since - 5 * ns) / ns, (104.5 * ns - since) / ns), 0, 1)

    unloaded = 0.65 + (ringing * POLE ** period).real
    difference = np.where(since >= 100 * ns, held[period], np.where(since >= 20 * ns, read[period], -500e-6))
    difference = difference + 1e-3 * ((since >= 96.5 * ns) & (since < 100 * ns))
    loaded = unloaded + difference
    hold = unloaded + read[period] + pedestal[period] * np.clip((since - 98.5 * ns) / (0.5 * ns), 0, 1)
    charged = np.clip((since - 19.5 * ns) / ns, 0, 1)
    sample = np.where(since < 98.5 * ns, charged * loaded, np.where(since < 140 * ns, hold, 0.0))
    n1 = 0.3 + np.where((since >= 100 * ns) & (since < 110 * ns), residual[period], 0.0)
    n1 = n1 + np.where((since >= 20 * ns) & (since < 30 * ns), 0.02, 0.0)

    columns = {"time": time, "clk": clk, "vout_loaded": loaded, "vout_unloaded": unloaded, "sample": sample,
               "track": track, "trackb": trackb, "p2e": p2, "p2v": p2, "n1_loaded": n1, "n1_unloaded": 0.3 + 0 * time}
    for name in drop:
        del columns[name]
    return write_wave(path, columns, digits=10)


def in_window(values, start=2e-6, stop=8e-6):
    # the periods whose p2e falls inside the window
    ends = CLK_FALL + np.arange(values.size) * PERIOD + 103.6e-9
    return values[(ends >= start) & (ends <= stop)]


ADC_COUNT = 40

# in the first case every worst lies among the samples (the reads of the last microsecond), in
# the second the read error's worst is its settled value and the other worsts change sign
ADC_CASES = [
    dict(held=(-30e-6, 40e-6 + 20e-6j), read=(-80e-6, 800e-6), pedestal=(3.3e-3, 30, -3.7e-3),
         residual=(10e-6, 25, -15e-6)),
    dict(held=(45e-6, -20e-6 + 3e-6j), read=(60e-6, 50e-6), pedestal=(-3.3e-3, 20, 3.7e-3),
         residual=(-10e-6, 35, 15e-6)),
]


def adc_case(case):
    held = adc_sequence(ADC_COUNT, *case["held"])
    read = adc_sequence(ADC_COUNT, *case["read"])
    pedestal = np.full(ADC_COUNT, case["pedestal"][0])
    pedestal[case["pedestal"][1]] = case["pedestal"][2]
    residual = np.full(ADC_COUNT, case["residual"][0])
    residual[case["residual"][1]] = case["residual"][2]
    return held, read, pedestal, residual


@pytest.mark.parametrize("case", ADC_CASES)
def test_adc(tmp_path, capsys, case):
    held, read, pedestal, residual = adc_case(case)
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual)
    figures = run(capsys, "adc", path, "--from", 2e-6)

    samples = np.append(in_window(read, start=7e-6), case["read"][0])
    assert figures["held_shift_uv"] == pytest.approx(1e6 * case["held"][0], abs=0.05)
    assert figures["held_shift_last_uv"] == pytest.approx(1e6 * in_window(held)[-1], abs=0.05)
    assert figures["read_error_uv"] == pytest.approx(1e6 * samples[np.argmax(np.abs(samples))], abs=0.05)
    assert figures["read_error_settled_uv"] == pytest.approx(1e6 * case["read"][0], abs=0.05)
    final = in_window(read, start=7e-6)
    assert figures["read_error_final_uv"] == pytest.approx(1e6 * final[np.argmax(np.abs(final))], abs=0.05)
    assert figures["pedestal_mv"] == pytest.approx(1e3 * case["pedestal"][2], abs=1e-4)
    assert figures["n1_residual_uv"] == pytest.approx(1e6 * case["residual"][2], abs=0.05)
    assert figures["pole_magnitude"] == pytest.approx(abs(POLE), abs=1e-5)
    assert figures["pole_angle_deg"] == pytest.approx(math.degrees(np.angle(POLE)), abs=1e-3)
    assert figures["fit_rms_uv"] < 0.01
    # a clk that steps between samples places its edge within an eighth of a ns
    assert figures["p2v_after_clk_ns"] == pytest.approx(4.0, abs=0.15)
    assert figures["open_before_p2v_ns"] == pytest.approx(7.9, abs=0.01)


def test_adc_worst_read_is_a_sample(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    figures = run(capsys, "adc", adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual), "--from", 2e-6)
    assert abs(figures["read_error_uv"]) > abs(figures["read_error_settled_uv"]) + 10


def test_adc_window_end(tmp_path, capsys):
    # the worst residual lies after the window's end, so it is not seen
    held, read, pedestal, residual = adc_case(ADC_CASES[1])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual)
    figures = run(capsys, "adc", path, "--from", 2e-6, "--to", 6.5e-6)
    assert figures["n1_residual_uv"] == pytest.approx(-10, abs=0.05)


def test_adc_switch_that_never_tracks(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual, track_inverted=True)
    assert "did not track" in fail(capsys, "adc", path, "--from", 2e-6)


def test_adc_gates_apart(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual, pmos_lead=5e-9)
    assert "gates start to move 5.0 ns apart" in fail(capsys, "adc", path, "--from", 2e-6)


def test_adc_scattered_differences_fail(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    held = held + 20e-6 * (-1) ** np.arange(held.size)
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual)
    assert "scatter by 20.0 uV rms" in fail(capsys, "adc", path, "--from", 2e-6)


def test_adc_large_shift_allows_a_share_of_scatter(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    held = held - 2e-3 + 20e-6 * (-1) ** np.arange(held.size)
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual)
    figures = run(capsys, "adc", path, "--from", 2e-6)
    assert figures["held_shift_uv"] == pytest.approx(-2030, abs=5)
    assert figures["fit_rms_uv"] == pytest.approx(20, abs=0.5)


def test_adc_output_without_ringing(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual, ringing=0.0)
    assert "does not ring" in fail(capsys, "adc", path, "--from", 2e-6)


def test_adc_too_few_periods(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual)
    assert "at least 12 needed" in fail(capsys, "adc", path, "--from", 6e-6)


def test_adc_missing_column(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual, drop=["n1_unloaded"])
    assert "no column n1_unloaded" in fail(capsys, "adc", path, "--from", 2e-6)


def test_adc_gate_never_rises(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("track")
    edited = [lines[0]] + [" ".join(field if k != column else "0" for k, field in enumerate(line.split()))
                           for line in lines[1:]]
    path.write_text("\n".join(edited) + "\n")
    assert "track never rises" in fail(capsys, "adc", path, "--from", 2e-6)


def test_adc_garbled_file(tmp_path, capsys):
    held, read, pedestal, residual = adc_case(ADC_CASES[0])
    path = adc_wave(tmp_path / "wave.txt", held, read, pedestal, residual)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000] + [lines[5000].replace("e", "x", 1)] + lines[5001:]) + "\n")
    assert "line 5001: not a number" in fail(capsys, "adc", path, "--from", 2e-6)


# broken input

def test_missing_file(tmp_path, capsys):
    assert "cannot read" in fail(capsys, "offset", tmp_path / "absent.txt", "--from", 0, "--to", 1e-6)


def edited_offset_wave(tmp_path, edit):
    path = offset_wave(tmp_path / "wave.txt", 0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def with_field(lines, number, index, text):
    fields = lines[number - 1].split()
    fields[index] = text
    return lines[: number - 1] + [" ".join(fields)] + lines[number:]


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda lines: with_field(lines, 101, 1, "4.5x-01"), "line 101: not a number"),
        (lambda lines: lines[:100] + [lines[100].rsplit(None, 1)[0]] + lines[101:], "line 101: 2 fields"),
        (lambda lines: lines[:-1] + [lines[-1].rsplit(None, 1)[0]], "fields, header has 3"),
        (lambda lines: lines[:2], "holds 1 time points"),
        (lambda lines: [], "is empty"),
        (lambda lines: with_field(lines, 51, 1, "nan"), "line 51: vout is nan"),
        (lambda lines: with_field(lines, 51, 0, "1.0e-9"), "line 51: time runs backwards"),
        (lambda lines: [lines[0].replace("time", "frequency")] + lines[1:], "does not start with time"),
        (lambda lines: [lines[0].replace("p2e", "vout")] + lines[1:], "appears twice"),
        (lambda lines: [lines[0].replace("p2e", "p1")] + lines[1:], "no column p2e"),
    ],
)
def test_broken_file(tmp_path, capsys, edit, message):
    path = edited_offset_wave(tmp_path, edit)
    assert message in fail(capsys, "offset", path, "--from", 4e-6, "--to", 12e-6)


def test_bad_option_is_refused(tmp_path):
    path = thd_wave(tmp_path / "wave.txt")
    with pytest.raises(SystemExit) as refusal:
        measure.main(["thd", str(path), "--from", "10e-6", "--f0", "-40e3"])
    assert refusal.value.code != 0


# command line and ngspice layout

def test_module_command(tmp_path):
    path = offset_wave(tmp_path / "wave.txt", -0.013)
    command = [sys.executable, "-m", "coobiq.measure", "offset", str(path), "--from", "4e-6", "--to", "12e-6"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "offset_mv = -13\n"

    command[4] = str(tmp_path / "absent.txt")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot read" in done.stderr


NGSPICE_DECK = """wrdata layout
vin in 0 pwl(0 0.45 1u 0.65)
vclock clock 0 pulse(0 1.2 0 1n 1n 99n 200n)
rin in 0 1k
rclock clock 0 1k
.control
set num_threads=1
tran 10n 1u
let vin = v(in)
let p2 = v(clock)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin p2
.endc
.end
"""


def test_reads_ngspice_wrdata(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "layout.sp").write_text(NGSPICE_DECK)
    subprocess.run([ngspice, "-b", "layout.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)

    wave = measure.read_waveform(tmp_path / "wave.txt", ["vin", "p2"])
    assert wave["time"][-1] == pytest.approx(1e-6)
    assert np.allclose(wave["vin"], 0.45 + 0.2 * wave["time"] / 1e-6, atol=1e-9)
    falling = measure.edges(wave, "p2", "falling")
    assert np.allclose(falling, np.arange(5) * 200e-9 + 100.5e-9, atol=1e-12)
