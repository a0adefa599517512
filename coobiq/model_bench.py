import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from coobiq import measure
from coobiq.model import (BANK, FilterModel, ModelError, Ota, ratio_spread_db, read_loop, read_text, settling_time,
                          unit_mismatch)

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "coobiq.toml"
BENCH = "model"

TONE_HZ = 50e3
TONE_AMPLITUDE = 0.1
# one whole period of the tone, fitted with the filter's slow mode from shortly after ready
TONE_FROM = 1e-6
TONE_TO = 21e-6

# the model against the transistors from the preset state, over the first samples after READY
START_SPAN = 2e-6

STEP_V = 0.2
STEP_BAND = 0.002
STEP_SPAN = 40e-6
NOISE_TOP_HZ = 500e3
RESPONSE_HZ = np.geomspace(1e3, 2.5e6, 121)
RATIO_HZ = [0.0, TONE_HZ, 100e3]

OTA_LOAD = "1p"
SLEW_STEP_V = 0.35
SLEW_RISE_AT = 50e-9
SLEW_HOLD = 300e-9
UNIT_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# setting
def environment():
    names = ["CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST", "VSG", "VREF", "IREF", "FCLK"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise ModelError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is unset")
    setting = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    setting["pdk"] = Path(os.environ["PDK_ROOT"])
    return setting


def bench_entry(config=CONFIG):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    for bench in settings.get("bench", []):
        if bench.get("name") == BENCH:
            cells = bench.get("cell")
            cells = [cells] if isinstance(cells, str) else cells
            if not cells:
                raise ModelError(f"{config}: bench {BENCH} lists no cells")
            return cells, settings.get("spice", {}).get("options", "")
    raise ModelError(f"{config} has no bench {BENCH}")


# single definitions
def expanded(path, seen=()):
    path = Path(path).resolve()
    if path in seen:
        raise ModelError(f"{path} includes itself")
    for line in read_text(path).splitlines():
        found = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line, re.I)
        if found:
            yield from expanded(path.parent / found[1], seen + (path,))
        else:
            yield path, line


def check_definitions(deck, netlist, cells):
    # every listed cell must come from signoff's netlist alone, or the deck runs another copy
    netlist = Path(netlist).resolve()
    found = {cell: [] for cell in cells}
    for path, line in expanded(deck):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in found:
            found[words[1]].append(path)
    for cell, places in found.items():
        if len(places) != 1:
            where = ", ".join(str(place) for place in places) or "nowhere"
            raise ModelError(f"{deck}: cell {cell} is defined {len(places)} times ({where}), not once")
        if places[0] != netlist:
            raise ModelError(f"{deck}: cell {cell} comes from {places[0]}, not from {netlist}")


# block results
def read_figures(path, names):
    text = read_text(path)
    failed = re.findall(r"^\s*(?:Error|error)\b.*$|simulation\(s\) aborted|^.*\bfailed\b.*$", text, re.M)
    if failed:
        raise ModelError(f"{path}: {failed[0].strip()}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ModelError(f"{path} gives no {name}")
        if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
            raise ModelError(f"{path}: {name} reads {found[-1]!r}, not a number")
        figures[name] = float(found[-1])
    return figures


def read_spectrum(path, names):
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", *names]:
        raise ModelError(f"{path} line 1: header is not 'frequency {' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line]
        except ValueError:
            values = []
        if len(values) != 1 + len(names) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path} line {number}: not {1 + len(names)} finite numbers")
        rows.append(values)
    data = np.array(rows).reshape(-1, 1 + len(names))
    frequency = data[:, 0]
    if frequency.size < 10 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies are not a rising positive sweep of ten points or more")
    return frequency, data[:, 1:]


def measure_waveform(path, names):
    try:
        return measure.read_waveform(path, names)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def run(deck, directory):
    log = directory / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise ModelError(f"ngspice stopped on {deck.name} with status {status}, see {log}")
    return log


# decks
def preamble(title, setting, options, extra=()):
    lines = [f"* {title}", f".include {setting['header']}", f".include {setting['netlist']}"]
    lines += [f".include {path}" for path in extra]
    lines += [f".options {options}" if options else "", ""]
    return lines


OTA_FIXTURE = [
    "vdd vdd 0 {vdd}",
    "vref inp 0 {vref}",
    "iiref iref 0 {iref}",
    "xbias vdd 0 iref vbp bias",
    "xota vdd 0 vbp inp inn out vdd ota",
    f"cload out 0 {OTA_LOAD}",
]


def ota_deck(setting, options, unit):
    return "\n".join(preamble("model: ota open-loop gain, bandwidth, noise and input capacitance", setting, options) + [
        *OTA_FIXTURE,
        "* the servo holds the output at signal ground at dc only, so inn carries the ac drive alone",
        "rservo out slow 1g",
        "cservo slow 0 1",
        "eservo inn shifted slow 0 1",
        "vac shifted 0 dc {vref-vsg} ac 1",
        "* one capacitor unit, for its value at this corner",
        "vunit unit 0 dc 0 ac 1",
        f"xunit unit 0 cap_cmim w={unit[0]}u l={unit[1]}u",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "ac dec 20 1 1g",
        "meas ac ota_gain_db find vdb(out) at=1",
        "meas ac gbw_hz when vdb(out)=0",
        "let input_capacitance = abs(imag(vac#branch)) / (2 * pi * frequency)",
        "let unit_capacitance = abs(imag(vunit#branch)) / (2 * pi * frequency)",
        "meas ac input_cap_f find input_capacitance at=1e6",
        "meas ac unit_cap_f find unit_capacitance at=1e6",
        "print ota_gain_db gbw_hz input_cap_f unit_cap_f",
        "* inn is the inverting input, so the open-loop gain is the output with its sign turned",
        "let gain_real = -real(v(out))",
        "let gain_imag = -imag(v(out))",
        "wrdata ota_gain.txt gain_real gain_imag",
        "noise v(out) vac dec 20 10 1g",
        "setplot noise1",
        "wrdata ota_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def slew_deck(setting, options):
    return "\n".join(preamble("model: ota slew rate in an integrator step", setting, options) + [
        *OTA_FIXTURE,
        "* equal input and feedback arrays, ca of two banks: the output steps up by 0.35 V and back",
        "xbankf inn out 0 0 0 0 0 0 0 0 0 0 0 capbank",
        "xbankin inn drive 0 0 0 0 0 0 0 0 0 0 0 capbank",
        "rdc inn out 1g",
        f"vdrive drive 0 pulse({{vsg}} {{vsg-{SLEW_STEP_V}}} {SLEW_RISE_AT * 1e9:g}n 1n 1n {SLEW_HOLD * 1e9:g}n 1u)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.1n 700n",
        "let out = v(out)",
        "wrdata slew.txt out",
        ".endc",
        ".end",
    ]) + "\n"


def slew_rates(path):
    # timed between 20 and 80 % of the output's own swing, because leakage at 105 C moves its
    # starting level away from vref through the 1 GOhm that sets it
    wave = measure_waveform(path, ["out"])
    time, out = wave["time"], wave["out"]
    start = out[(time > SLEW_RISE_AT - 20e-9) & (time < SLEW_RISE_AT - 2e-9)]
    top = out[(time > SLEW_RISE_AT + SLEW_HOLD - 20e-9) & (time < SLEW_RISE_AT + SLEW_HOLD - 2e-9)]
    if not start.size or not top.size:
        raise ModelError(f"{path} does not cover the slew step")
    swing = top.mean() - start.mean()
    if swing < 0.5 * SLEW_STEP_V:
        raise ModelError(f"{path}: the output swings {swing * 1e3:.0f} mV, less than half the {SLEW_STEP_V * 1e3:g} mV step")
    rates = []
    for edge, first, last in (("rising", 0.2, 0.8), ("falling", 0.8, 0.2)):
        times = [measure.crossings(time, out, start.mean() + fraction * swing, edge) for fraction in (first, last)]
        if not times[0].size or not times[1].size:
            raise ModelError(f"{path}: the output has no {edge} edge through 20 and 80 % of its swing")
        rates.append(0.6 * swing / (times[1][0] - times[0][0]))
    return min(rates)


def macro_deck(setting, options):
    circuits = ROOT / "circuits"
    # the rtl sequencer's file names its vvp under $ROOT, which only plain decks get from signoff
    sequencer = (circuits / "sequencer_rtl.spice").read_text().replace("$ROOT", str(ROOT))
    sequencer_copy = Path(setting["dir"]) / "sequencer_rtl.spice"
    sequencer_copy.write_text(sequencer)
    extra = [setting["pdk"] / STANDARD_CELLS, circuits / "biquad.spice",
             circuits / "coobiq.spice", sequencer_copy, ROOT / "benches" / "fixture.spice"]
    return "\n".join(preamble("model: macro gain at 50 kHz on transistors", setting, options, extra) + [
        "vensrc ensrc 0 pwl(0 0 60n 0 61n {vdd})",
        f"vinsrc vinsrc 0 dc {{vsg}} sin({{vsg}} {TONE_AMPLITUDE} {TONE_HZ:g})",
        "xdut vdd 0 clk en ready iref vsg vref vin vout coobiq_rtl",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vin) v(vout) v(ready) v(xdut.xcore.p1e) v(xdut.xcore.p2e) v(xdut.xcore.p2v)",
        f"tran 5n {TONE_TO * 1e6:g}u",
        "rusage all",
        "let vin = v(vin)",
        "let vout = v(vout)",
        "let ready = v(ready)",
        "let p1e = v(xdut.xcore.p1e)",
        "let p2e = v(xdut.xcore.p2e)",
        "let p2v = v(xdut.xcore.p2v)",
        "wrdata macro_wave.txt vin vout ready p1e p2e p2v",
        ".endc",
        ".end",
    ]) + "\n"


def unit_size(path=ROOT / "circuits" / "capbank.spice"):
    found = re.search(r"cap_cmim w=([0-9.]+)u l=([0-9.]+)u", read_text(path))
    if not found:
        raise ModelError(f"{path} holds no cap_cmim unit")
    return float(found[1]), float(found[2])


# transistor results
def tone_gain(path):
    wave = measure_waveform(path, ["vin", "vout", "p1e", measure.OUTPUT_PHASE, "p2v"])
    amplitudes = {}
    try:
        for signal, phase in (("vin", "p1e"), ("vout", measure.OUTPUT_PHASE)):
            times, values = measure.window(wave, *measure.sampled(wave, signal, phase), TONE_FROM, TONE_TO, signal)
            amplitudes[signal] = measure.fit_tones(times, values, [TONE_HZ], settling=signal == "vout")[1][0]
        ratio = amplitudes["vout"] / amplitudes["vin"] if amplitudes["vin"] > 0 else 0.0
        gain = measure.decibels(ratio, f"output over input at {TONE_HZ:g} Hz")

        # transfer time, the width of the virtual-ground switch phase
        rises = measure.edges(wave, "p2v", "rising")
        falls = measure.edges(wave, "p2v", "falling")
    except measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None
    rises = rises[(rises > TONE_FROM) & (rises < TONE_TO)]
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(widths) < 10:
        raise ModelError(f"{path}: {len(widths)} p2v pulses in the tone window")
    return gain, float(np.median(widths))


def start_samples(path, span=START_SPAN):
    # each output sample one period or more after READY, with the input that C1 took in the same period
    wave = measure_waveform(path, ["vin", "vout", "ready", "p1e", measure.OUTPUT_PHASE])
    try:
        ready = measure.first_edge(wave, "ready", "rising")
        outputs = measure.edges(wave, measure.OUTPUT_PHASE, "falling")
        first = measure.first_period_after(outputs, ready)
        outputs = outputs[(outputs >= first) & (outputs <= ready + span)]
        inputs = measure.edges(wave, "p1e", "falling")
        taken = []
        for instant in outputs:
            before = inputs[(inputs > ready) & (inputs < instant)]
            if not before.size:
                raise measure.MeasureError(f"no p1e fall between ready and the output sample at {instant * 1e9:.1f} ns")
            taken.append(before[-1])
        if len(outputs) < 2 or len(set(taken)) != len(taken):
            raise measure.MeasureError("the output samples after ready do not each follow their own p1e fall")
        return (measure.sample_at(wave["time"], wave["vin"], taken),
                measure.sample_at(wave["time"], wave["vout"], outputs))
    except measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def simulate_blocks(setting, cells, options):
    directory = Path(setting["dir"])
    unit = unit_size()
    decks = {
        "ota": ota_deck(setting, options, unit),
        "slew": slew_deck(setting, options),
        "macro": macro_deck(setting, options),
    }
    results = {}
    for name, text in decks.items():
        deck = directory / f"{name}.sp"
        deck.write_text(text)
        check_definitions(deck, setting["netlist"], cells)
    for name in decks:
        results[name] = run(directory / f"{name}.sp", directory)

    ota = read_figures(results["ota"], ["ota_gain_db", "gbw_hz", "input_cap_f", "unit_cap_f"])
    slew = slew_rates(directory / "slew.txt")
    frequency, density = read_spectrum(directory / "ota_noise.txt", ["inoise_spectrum"])
    if np.any(density <= 0):
        raise ModelError(f"{directory / 'ota_noise.txt'}: a noise density that is not positive")
    gain_frequency, open_loop = read_spectrum(directory / "ota_gain.txt", ["gain_real", "gain_imag"])
    gain, transfer = tone_gain(directory / "macro_wave.txt")
    start_inputs, start_outputs = start_samples(directory / "macro_wave.txt")
    return {
        "ota": Ota(dc_gain=10 ** (ota["ota_gain_db"] / 20), gbw_hz=ota["gbw_hz"],
                   slew_v_per_s=slew, input_cap_f=ota["input_cap_f"],
                   noise_frequency_hz=frequency, noise_v_per_rthz=density[:, 0],
                   gain_frequency_hz=gain_frequency, open_loop_gain=open_loop[:, 0] + 1j * open_loop[:, 1]),
        "ota_gain_db": ota["ota_gain_db"],
        "unit_cap_f": ota["unit_cap_f"],
        "unit_sigma": unit_mismatch(setting["pdk"] / UNIT_LIBRARY, *unit),
        "transistor_gain_50k_db": gain,
        "transfer_s": transfer,
        "start_inputs_v": start_inputs,
        "start_outputs_v": start_outputs,
    }


# model at the corner
def evaluate(blocks, fclk, temperature_c, vsg, vref, biquad=ROOT / "circuits" / "biquad.spice", bank=BANK):
    # the bank from the run's own netlist, so that its extracted wiring loads the integrators
    loop = read_loop(biquad, bank_path=bank)
    options = {"transfer_time_s": blocks["transfer_s"], "temperature_k": temperature_c + 273.15}
    model = FilterModel(loop, blocks["ota"], blocks["unit_cap_f"], fclk, **options)

    gain_50k, gain_dc, gain_100k = (float(value) for value in model.gain_db([TONE_HZ, 0.0, 100e3]))
    times, values = model.step(STEP_V, STEP_SPAN, vref - vsg)
    start = vsg + model.run(blocks["start_inputs_v"] - vsg, vref - vsg)
    start_difference = np.abs(start - blocks["start_outputs_v"])
    settle = settling_time(times, values, values[-1], STEP_BAND)
    noise = model.noise(top_hz=NOISE_TOP_HZ)
    spread = ratio_spread_db(loop, blocks["ota"], blocks["unit_cap_f"], fclk, blocks["unit_sigma"], RATIO_HZ, **options)

    ota = blocks["ota"]
    figures = {
        "gain_error_50k_db": abs(gain_50k - blocks["transistor_gain_50k_db"]),
        "settle_us": 1e6 * settle,
        "start_difference_mv": 1e3 * float(start_difference.max()),
        "noise_uvrms": 1e6 * noise["total_vrms"],
        "model_gain_50k_db": gain_50k,
        "transistor_gain_50k_db": blocks["transistor_gain_50k_db"],
        "model_dc_gain_db": gain_dc,
        "model_gain_100k_db": gain_100k,
        "ktc_uvrms": 1e6 * noise["ktc_vrms"],
        "ota_noise_uvrms": 1e6 * noise["ota_vrms"],
        "ota_gain_db": blocks["ota_gain_db"],
        "ota_gbw_mhz": ota.gbw_hz / 1e6,
        "ota_slew_v_per_us": ota.slew_v_per_s / 1e6,
        "transfer_ns": 1e9 * blocks["transfer_s"],
        "unit_cap_ff": 1e15 * blocks["unit_cap_f"],
        "ratio_sigma_dc_db": float(spread[0]),
        "ratio_sigma_100k_db": float(spread[2]),
    }
    record = {
        "ota": {"dc_gain_db": blocks["ota_gain_db"], "gbw_hz": ota.gbw_hz, "slew_v_per_us": ota.slew_v_per_s / 1e6,
                "input_cap_f": ota.input_cap_f, "noise_frequency_hz": ota.noise_frequency_hz.tolist(),
                "noise_v_per_rthz": ota.noise_v_per_rthz.tolist()},
        "transistor": {"gain_50k_db": blocks["transistor_gain_50k_db"],
                       "start_output_v": blocks["start_outputs_v"].tolist()},
        "model": {
            "gain_50k_db": gain_50k,
            "start_output_v": start.tolist(),
            "response": {"frequency_hz": RESPONSE_HZ.tolist(), "gain_db": model.gain_db(RESPONSE_HZ).tolist()},
            # the model works about signal ground
            "step": {"time_us": (1e6 * times).tolist(), "output_v": (vsg + values).tolist()},
            "noise": {"ktc_uvrms": figures["ktc_uvrms"], "ota_uvrms": figures["ota_noise_uvrms"],
                      "total_uvrms": figures["noise_uvrms"], "frequency_hz": noise["frequency_hz"].tolist(),
                      "density_v_per_rthz": noise["density_v_per_rthz"].tolist()},
        },
        "figures": figures,
    }
    return figures, record


def main():
    try:
        setting = environment()
        cells, options = bench_entry()
        blocks = simulate_blocks(setting, cells, options)
        figures, record = evaluate(blocks, float(setting["fclk"]), float(setting["temp"]), float(setting["vsg"]),
                                   float(setting["vref"]), bank=setting["netlist"])
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record["corner"] = setting["corner"]
    Path(setting["dir"], "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
