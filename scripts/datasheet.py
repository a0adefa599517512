#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from coobiq import measure  # noqa: E402

TYPICAL = "tt"
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
TABLE_FIELDS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# signoff labels every row of a models configuration "schematic" in table.md and values.csv, even where
# its run simulated a drawn cell from its extraction, so each figure's source is read from the cells.spice
# that signoff handed each run of its bench
NETLIST = "cells.spice"

# benches whose figures are not plainly those of the cells they simulate
STATED = {
    "model": "model",
    "logic": "logic simulation",
    "flow": "OpenROAD flow",
}

# half an LSB of a 12-bit ADC over the 0.4 V output range
HALF_LSB = 0.4 / 4096 / 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

STATISTICS = {"3sigma": "mean ± 3 sigma", "sigma": "sigma", "mean": "mean", "sigma/mean": "sigma over mean"}

PORTS = """\
| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| CLK | input | rail to rail | 5 MHz clock, 50 % duty |
| EN | input | rail to rail | high enables, low powers down and resets the sequencer, asynchronous to CLK |
| READY | output | rail to rail | high once preset has ended |
| IREF | input | about VDD - 0.55 V | 10 uA reference current drawn out of the pin, present in power-down |
| VSG | input | 0.45 V | signal ground |
| VREF | input | 0.30 V | OTA input reference |
| VIN | input | 0.25 to 0.65 V | signal, through the off-macro prefilter |
| VOUT | output | 0.25 to 0.65 V | filtered signal, held in phase 2, valid from some tens of ns after CLK falls until a few ns after CLK rises (see Output window) |"""

DC_PLOT_HZ = 1e3
BIAS_COLUMNS = ("i1", "i2", "i3", "i4")
WAKE_MACRO = "a"
WAKE_MARGIN = (0.1e-6, 0.2e-6)
SETTLE_BAND_MV = 2.0


class DatasheetError(Exception):
    pass


# configuration

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    main = load_toml(path)
    included = main.get("include", [])
    if isinstance(included, str):
        included = [included]

    parts = [(load_toml(ROOT / name), False) for name in included] + [(main, bool(included))]
    corners, rows, cells, benches = [], {}, {}, {}
    for part, own in parts:
        corners += part.get("corner", [])
        for row in part.get("spec", []):
            if row["name"] in rows:
                raise DatasheetError(f"{path}: row {row['name']} is defined twice")
            rows[row["name"]] = dict(row, own=own)
        for kind, found in (("cell", cells), ("bench", benches)):
            for entry in part.get(kind, []):
                if entry["name"] in found:
                    raise DatasheetError(f"{path}: {kind} {entry['name']} is defined twice")
                found[entry["name"]] = entry
    if not any(corner["name"] == TYPICAL for corner in corners):
        raise DatasheetError(f"{path} has no corner {TYPICAL}")
    for name, row in rows.items():
        if bench_of(row) not in benches:
            raise DatasheetError(f"{path}: row {name} names bench {bench_of(row)}, which the configuration lacks")
    return corners, rows, cells, benches


def bench_of(row):
    return row["figure"].split(".")[0]


def listed(entry, key):
    value = entry.get(key, [])
    return [value] if isinstance(value, str) else list(value)


# run folder

def read_values(run, rows, corner_names):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so {run} is not a finished sign-off run")

    values = {name: {"corners": {}, "samples": {}, "statistic": None, "statistic_values": []} for name in rows}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_FIELDS:
            raise DatasheetError(f"{path} line 1: header {header} is not {VALUE_FIELDS}")
        for fields in reader:
            where = f"{path} line {reader.line_num}"
            if len(fields) != len(VALUE_FIELDS):
                raise DatasheetError(f"{where}: {len(fields)} fields, {len(VALUE_FIELDS)} expected")
            name, place, text, unit, _ = fields
            if name not in rows:
                raise DatasheetError(f"{where}: row {name!r} is not in the configuration")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{where}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{where}: value is {text}")
            if unit != rows[name].get("unit", ""):
                raise DatasheetError(f"{where}: unit {unit!r}, the configuration gives {rows[name].get('unit', '')!r}")
            place_value(values[name], rows[name], place, value, corner_names, where)
    return values


def place_value(found, row, place, value, corner_names, where):
    sample = re.fullmatch(rf"{TYPICAL} sample (\d+)", place)
    statistic = re.fullmatch(rf"{TYPICAL}, (\S+) of (\d+) samples", place)
    if "samples" not in row:
        if place not in corner_names:
            raise DatasheetError(f"{where}: {place!r} is not a corner of the configuration")
        if place in found["corners"]:
            raise DatasheetError(f"{where}: second value of {row['name']} at {place}")
        found["corners"][place] = value
    elif sample and "statistic" not in row:
        number = int(sample.group(1))
        if number in found["samples"]:
            raise DatasheetError(f"{where}: second value of {row['name']} for sample {number}")
        found["samples"][number] = value
    elif statistic and statistic.group(1) == row.get("statistic"):
        found["statistic"] = (statistic.group(1), int(statistic.group(2)))
        found["statistic_values"].append(value)
    else:
        raise DatasheetError(f"{where}: {place!r} does not fit row {row['name']}")


def read_table(run, rows):
    path = Path(run) / "spec" / "table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    if not lines or cells(lines[0]) != TABLE_FIELDS:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_FIELDS)}")
    by_about = {row.get("about", name): name for name, row in rows.items()}
    status = {}
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_FIELDS):
            raise DatasheetError(f"{path}: {len(fields)} cells in {line!r}")
        name = by_about.get(fields[0])
        if name is None:
            raise DatasheetError(f"{path}: row {fields[0]!r} is not in the configuration")
        status[name] = fields[-1].replace("(stretch)", "").split(" on the ")[0].strip()
    missing = [name for name in rows if name not in status]
    if missing:
        raise DatasheetError(f"{path} has no row {', '.join(missing)}")
    return status


def check_status(status, values):
    for name, word in status.items():
        found = values[name]
        measured = bool(found["corners"] or found["samples"] or found["statistic_values"])
        if word == "not measured" and measured:
            raise DatasheetError(f"table.md gives {name} as not measured, but values.csv holds its values")
        if word in ("met", "missed") and not measured:
            raise DatasheetError(f"table.md gives {name} as {word}, but values.csv holds no value of it")


def lookup(data, path, source):
    node = data
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise DatasheetError(f"{source} has no key {path}")
        node = node[key]
    return node


def number(data, path, source):
    value = lookup(data, path, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{source}: {path} is {value!r}, not a finite number")
    return float(value)


def series(data, path, source, length=None):
    value = lookup(data, path, source)
    if not isinstance(value, list) or len(value) < 2:
        raise DatasheetError(f"{source}: {path} is not a list of at least two numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise DatasheetError(f"{source}: {path} holds something other than numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise DatasheetError(f"{source}: {path} holds a value that is not a finite number")
    if length is not None and array.size != length:
        raise DatasheetError(f"{source}: {path} holds {array.size} values, its axis {length}")
    return array


def read_model(run, corner):
    path = Path(run) / "spec" / "model" / corner / "model.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, though values.csv lists the corner {corner}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.get("corner") != corner:
        raise DatasheetError(f"{path} is for corner {data.get('corner')!r}, not {corner}")

    frequency = series(data, "model.response.frequency_hz", path)
    time = series(data, "model.step.time_us", path)
    noise_frequency = series(data, "model.noise.frequency_hz", path)
    for axis, label in ((frequency, "model.response.frequency_hz"), (noise_frequency, "model.noise.frequency_hz")):
        if axis.min() < 0 or np.any(np.diff(axis) <= 0):
            raise DatasheetError(f"{path}: {label} is not rising from zero or above")
    if frequency.min() <= 0:
        raise DatasheetError(f"{path}: model.response.frequency_hz is not positive")

    # the noise density starts at 0 Hz, which a logarithmic axis cannot show
    density = series(data, "model.noise.density_v_per_rthz", path, noise_frequency.size)
    shown = noise_frequency > 0
    return {
        "transistor_gain_50k_db": number(data, "transistor.gain_50k_db", path),
        "frequency_hz": frequency,
        "gain_db": series(data, "model.response.gain_db", path, frequency.size),
        "time_us": time,
        "output_v": series(data, "model.step.output_v", path, time.size),
        "noise_frequency_hz": noise_frequency[shown],
        "density_v_per_rthz": density[shown],
        "ktc_uvrms": number(data, "model.noise.ktc_uvrms", path),
        "ota_uvrms": number(data, "model.noise.ota_uvrms", path),
        "total_uvrms": number(data, "model.noise.total_uvrms", path),
    }


def read_ota(folder):
    path = Path(folder) / "report.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures = data.get("figures", {})
    result = {"verdict": data.get("verdict", "unknown")}
    for key, label in (("ota.area_um2", "area_um2"), ("ota.wiring_fF", "wiring_ff")):
        value = figures.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path} has no figure {key}")
        result[label] = float(value)
    return result


def read_printed(run, bench, corner):
    # the figures that a bench's post script printed at one corner, rows or not
    path = Path(run) / "spec" / bench / corner / "post.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        found = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not found:
            raise DatasheetError(f"{path}: cannot read {line!r}")
        figures[found[1]] = float(found[2])
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def printed(run, bench, corners, names):
    table = {}
    for corner in corners:
        figures = read_printed(run, bench, corner)
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{bench} at {corner} printed no {', '.join(missing)}")
        table[corner] = figures
    return table


def rows_by_figure(rows, figure):
    return [name for name, row in rows.items() if row["figure"] == figure and "samples" not in row]


def corner_value(rows, values, figure, corner):
    for name in rows_by_figure(rows, figure):
        if corner in values[name]["corners"]:
            return values[name]["corners"][corner]
    return None


def check_model_figures(rows, values, models):
    for corner, model in models.items():
        value = corner_value(rows, values, "model.noise_uvrms", corner)
        if value is not None and not math.isclose(value, model["total_uvrms"], rel_tol=1e-3, abs_tol=1e-9):
            raise DatasheetError(
                f"model.json at {corner} gives {model['total_uvrms']:g} uVrms of noise, values.csv {value:g}, "
                f"so they come from different runs"
            )


# sources

def statements(lines):
    # ngspice ignores case, and signoff drops the inline comments that follow a dollar sign
    found = []
    for line in lines:
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return [" ".join(line.lower().split()) for line in found]


def read_netlist(path, bench):
    # signoff heads each subcircuit with a comment line: "* ota, extracted by Magic" over Magic's devices
    # (X0, X1 and on, with Cw wiring capacitors), "* bias" over the schematic's lines less their comments.
    # the body is also held against the schematic, so that neither view can pass for the other
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}, so the source of bench {bench}"
                             f" is unknown") from None

    title = f"* The cells of bench {bench}"
    titled, views, inside, previous = False, {}, None, ""
    for number, line in enumerate(lines, start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if inside is not None:
            if keyword == ".subckt":
                raise DatasheetError(f"{path} line {number}: a subcircuit opens inside {inside[0].split()[1]}")
            inside.append(line)
            if keyword == ".ends":
                inside = None
        elif keyword == ".subckt" and len(words) > 1:
            name = words[1]
            header = re.fullmatch(rf"\*\s*{re.escape(name)}(, extracted by \S.*)?", previous.strip())
            if not titled:
                raise DatasheetError(f"{path} line {number}: no title line '{title}' above the first subcircuit")
            if header is None:
                raise DatasheetError(f"{path} line {number}: subcircuit {name} is not headed '* {name}' or"
                                     f" '* {name}, extracted by ...', so its source is unknown")
            if name in views:
                raise DatasheetError(f"{path} line {number}: second subcircuit {name}")
            inside = [line]
            views[name] = {"extracted": header.group(1) is not None, "lines": inside}
        elif line.strip() == title:
            titled = True
        elif keyword and not keyword.startswith("*"):
            raise DatasheetError(f"{path} line {number}: {line.strip()!r} lies outside every subcircuit")
        previous = line
    if inside is not None:
        raise DatasheetError(f"{path}: subcircuit {inside[0].split()[1]} has no .ends")
    if not titled:
        raise DatasheetError(f"{path} has no title line '{title}'")
    for view in views.values():
        view["statements"] = statements(view.pop("lines"))
    return views


def schematic_of(cell, cache):
    if cell["name"] not in cache:
        path = ROOT / cell["schematic"]
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
        body, inside = [], False
        for line in lines:
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt" and words[1:2] == [cell["name"]]:
                inside = True
            if inside:
                body.append(line)
                if words[:1] and words[0].lower() == ".ends":
                    break
        if not body:
            raise DatasheetError(f"{path} defines no subcircuit {cell['name']}")
        cache[cell["name"]] = statements(body)
    return cache[cell["name"]]


def check_view(name, view, cells, cache, where):
    cell = cells[name]
    if "schematic" in cell:
        same = view["statements"] == schematic_of(cell, cache)
        if view["extracted"] and same:
            raise DatasheetError(f"{where}: {name} is headed as extracted but holds the lines of its schematic")
        if not view["extracted"] and not same:
            raise DatasheetError(f"{where}: {name} is headed as a schematic but differs from {cell['schematic']},"
                                 f" so the run is not of the present schematic")
    # signoff simulates a cell from its layout, or from the project's own extraction, once either key is set
    drawn = bool(cell.get("layout") or cell.get("extracted"))
    if drawn and not view["extracted"]:
        raise DatasheetError(f"{where} holds the schematic of {name}, but the configuration gives {name} a layout,"
                             f" so its figures are not of the drawn cell")
    if view["extracted"] and not drawn:
        raise DatasheetError(f"{where} holds an extraction of {name}, but the configuration gives {name} no layout")


def netlist_source(views, cells):
    extracted = [name for name in cells if name in views and views[name]["extracted"]]
    schematic = [name for name in cells if name in views and not views[name]["extracted"]]
    kit = {True: 0, False: 0}
    for name, view in views.items():
        if name not in cells:
            kit[view["extracted"]] += 1
    for flag, names in ((True, extracted), (False, schematic)):
        if kit[flag]:
            names.append(f"{kit[flag]} kit cell" + ("s" if kit[flag] > 1 else ""))
    return {"extracted": extracted, "schematic": schematic}


def bench_sources(run, rows, values, cells, benches):
    measured = {bench_of(row) for name, row in rows.items()
                if values[name]["corners"] or values[name]["samples"] or values[name]["statistic_values"]}
    held = {}
    for name, row in rows.items():
        held.setdefault(bench_of(row), set()).update(listed(row, "cell"))

    sources, cache = {}, {}
    for bench, needed in held.items():
        folder = Path(run) / "spec" / bench
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            if bench in measured:
                raise DatasheetError(f"values.csv holds figures of bench {bench}, but {folder} holds no run folder")
            sources[bench] = None
            continue

        command_cells = listed(benches[bench], "cell") if "command" in benches[bench] else None
        found = None
        for folder in runs:
            where = str(folder / NETLIST)
            views = read_netlist(folder / NETLIST, bench)
            for name, view in views.items():
                if name in cells:
                    check_view(name, view, cells, cache, where)
            if command_cells is not None and set(views) != set(command_cells):
                raise DatasheetError(f"{where} holds {', '.join(views) or 'no cell'}, but the configuration gives bench"
                                     f" {bench} the cells {', '.join(command_cells) or 'none'}")
            if not views and bench not in STATED:
                raise DatasheetError(f"{where} holds no cell, and no source is stated for bench {bench}")
            missing = sorted(needed - set(views))
            if missing:
                raise DatasheetError(f"{where} lacks {', '.join(missing)}, which a row of bench {bench} needs")
            source = netlist_source(views, cells)
            if found is not None and source != found[1]:
                raise DatasheetError(f"the runs of bench {bench} disagree on their cells: {found[0]} and {where}")
            found = (where, source)
        sources[bench] = found[1]
    return sources


def source_label(bench, sources):
    if bench in STATED:
        return STATED[bench]
    if sources.get(bench) is None:
        return "not run"
    extracted = sources[bench]["extracted"]
    return f"extracted {', '.join(extracted)}" if extracted else "schematic"


def netlist_text(bench, sources):
    source = sources.get(bench)
    if source is None:
        return "not run"
    parts = [f"{view}: {', '.join(source[view])}" for view in ("extracted", "schematic") if source[view]]
    return "; ".join(parts) or "no cell"


# plots

def corner_colours(corners):
    palette = plt.get_cmap("tab10")
    return {corner: palette(index % 10) for index, corner in enumerate(corners)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_response(path, rows, values, models):
    colours = corner_colours(models)
    tones = []
    for name, row in rows.items():
        match = re.fullmatch(r"response\.gain_(\d+(?:\.\d+)?)k_db", row["figure"])
        if match and "samples" not in row:
            tones.append((name, 1e3 * float(match.group(1))))

    figure, (full, passband) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, model in models.items():
        points = []
        dc = corner_value(rows, values, "dcgain.gain_db", corner)
        if dc is not None:
            points.append((DC_PLOT_HZ, dc))
        points.append((50e3, model["transistor_gain_50k_db"]))
        points += [(frequency, values[name]["corners"][corner]) for name, frequency in tones
                   if corner in values[name]["corners"]]
        for axes in (full, passband):
            axes.semilogx(model["frequency_hz"], model["gain_db"], lw=1, color=colours[corner],
                          label=f"{corner} model")
            axes.semilogx(*zip(*points), "o", ms=4, mfc="none", color=colours[corner],
                          label=f"{corner} transistors")

    for axes in (full, passband):
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain (dB)")
        axes.grid(alpha=0.3, which="both")
    passband.set_xlim(DC_PLOT_HZ / 2, 200e3)
    passband.set_ylim(-5, 0.5)
    full.set_title("Gain, VOUT over VIN pin", fontsize=10)
    passband.set_title("Passband", fontsize=10)
    passband.legend(fontsize=7, loc="lower left", ncol=2)
    save(figure, path)


def plot_step(path, run, rows, values, model):
    wave = measure.read_waveform(Path(run) / "spec" / "settling" / TYPICAL / "wave.txt",
                                 ["vout", "ready", measure.OUTPUT_PHASE])
    ready = measure.first_edge(wave, "ready", "rising")
    instants, samples = measure.sampled(wave, "vout", measure.OUTPUT_PHASE)
    after = instants >= ready
    instants, samples = 1e6 * (instants[after] - ready), samples[after]
    final = read_printed(run, "settling", TYPICAL).get("final_v")
    if final is None:
        raise DatasheetError(f"settling at {TYPICAL} printed no final_v")
    trace = wave["time"] >= ready

    def label(what, figure):
        settle = corner_value(rows, values, figure, TYPICAL)
        return what if settle is None else f"{what}, settles in {settle:.1f} us"

    figure, (step, error) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True, height_ratios=[3, 2])
    step.plot(1e6 * (wave["time"][trace] - ready), wave["vout"][trace], lw=0.5, color="0.7", label="VOUT")
    step.plot(instants, samples, ".", ms=3, color="C0", label=label("transistors, where P2E falls", "settling.settle_us"))
    step.plot(model["time_us"], model["output_v"], lw=1.2, color="C3", label=label("model", "model.settle_us"))
    error.plot(instants, 1e3 * (samples - final), ".", ms=3, color="C0")
    error.plot(model["time_us"], 1e3 * (model["output_v"] - model["output_v"][-1]), lw=1.2, color="C3")
    for level in (-SETTLE_BAND_MV, SETTLE_BAND_MV):
        error.axhline(level, color="0.4", lw=0.8, ls="--")

    step.set_ylabel("VOUT (V)")
    step.set_title(f"Step response from READY, input 200 mV above VSG, {TYPICAL}", fontsize=10)
    step.legend(fontsize=8, loc="lower right")
    error.set_ylim(-4 * SETTLE_BAND_MV, 4 * SETTLE_BAND_MV)
    error.set_ylabel("from final (mV)")
    error.set_xlabel("time from READY (us)")
    for axes in (step, error):
        axes.grid(alpha=0.3)
    save(figure, path)


def plot_wakeup(path, run):
    macro = WAKE_MACRO
    names = [f"{column}_{macro}" for column in ("en", "preset", "ready", "ota1")]
    names += [f"{column}_{side}" for side in (macro, "r") for column in BIAS_COLUMNS]
    wave = measure.read_waveform(Path(run) / "spec" / "wakeup" / TYPICAL / "wave.txt", names)
    enable, ready, _ = measure.wake_events(wave, macro)
    shown = (wave["time"] >= enable - WAKE_MARGIN[0]) & (wave["time"] <= ready + WAKE_MARGIN[1])
    time = 1e6 * wave["time"][shown]

    errors = []
    for column in BIAS_COLUMNS:
        reference = np.abs(wave[f"{column}_r"][shown])
        tested = np.abs(wave[f"{column}_{macro}"][shown])
        if not np.all(reference > 0):
            raise DatasheetError(f"wakeup wave at {TYPICAL}: {column}_r reaches zero before READY")
        errors.append(100 * np.abs(tested - reference) / reference)
    bias_error = np.max(errors, axis=0)

    figure, (levels, bias) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True)
    for column, label in (("en", "EN"), ("preset", "PRESET"), ("ready", "READY"), ("ota1", "OTA1 output")):
        levels.plot(time, wave[f"{column}_{macro}"][shown], lw=1, label=label)
    bias.semilogy(time, bias_error, lw=1, color="C4", label="largest bias current error")
    bias.axhline(1.0, color="0.4", lw=0.8, ls="--", label="limit at READY")
    for axes in (levels, bias):
        axes.axvline(1e6 * ready, color="0.4", lw=0.8, ls=":")
        axes.grid(alpha=0.3)

    levels.set_ylabel("voltage (V)")
    levels.set_title(f"Wake-up at {TYPICAL}, enable 10 ns after a clock edge", fontsize=10)
    levels.legend(fontsize=8, loc="center left")
    bias.set_ylabel("error (%)")
    bias.set_xlabel("time (us)")
    bias.legend(fontsize=8, loc="upper right")
    save(figure, path)


def plot_noise(path, models):
    colours = corner_colours(models)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, model in models.items():
        axes.loglog(model["noise_frequency_hz"], model["density_v_per_rthz"], lw=1, color=colours[corner],
                    label=f"{corner}, {model['total_uvrms']:.0f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"density (V/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title("Input-referred noise, model estimate, first Nyquist band", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, title="integrated (estimate)", title_fontsize=8)
    save(figure, path)


# document

def show(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def row_label(name, row):
    marks = [mark for mark, flag in (("stretch", row.get("stretch")), ("own", row["own"])) if flag]
    return f"{name} ({', '.join(marks)})" if marks else name


def row_status(name, status, row, corners):
    text = status[name]
    if row.get("stretch"):
        text += ", stretch"
    if corners:
        text += f", no value at {', '.join(corners)}"
    return text


def corner_table(rows, values, status, corners, sources):
    names = [corner["name"] for corner in corners]
    lines = [
        "| Row | Parameter | Limit | Min | Typ | Max | Unit | Corners | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in rows.items():
        if "samples" in row:
            continue
        expected = row.get("corners", names)
        found = values[name]["corners"]
        if found:
            low, high = show(min(found.values())), show(max(found.values()))
            typical = show(found[TYPICAL]) if TYPICAL in found else (
                "not measured" if TYPICAL in expected else "–")
            missing = [corner for corner in expected if corner not in found]
        else:
            low, high, typical, missing = "", "", "not measured", []
        where = "all" if list(expected) == names else ", ".join(expected)
        lines.append(
            f"| {row_label(name, row)} | {row.get('about', '')} | {limit_text(row)} | {low} | {typical} | {high}"
            f" | {row.get('unit', '')} | {where} | {source_label(bench_of(row), sources)}"
            f" | {row_status(name, status, row, missing)} |"
        )
    return lines


def mismatch_table(rows, values, status, sources):
    lines = [
        "| Row | Parameter | Limit | Samples | Statistic | Least | Greatest | Unit | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in rows.items():
        if "samples" not in row:
            continue
        found = values[name]
        if "statistic" in row:
            statistic = STATISTICS.get(row["statistic"], row["statistic"])
            measured = found["statistic_values"]
            count = found["statistic"][1] if found["statistic"] else row["samples"]
        else:
            statistic = "every sample"
            measured = list(found["samples"].values())
            count = len(measured) if measured else row["samples"]
        if measured:
            low, high = show(min(measured)), show(max(measured))
        else:
            low, high = "not measured", "not measured"
        lines.append(
            f"| {row_label(name, row)} | {row.get('about', '')} | {limit_text(row)} | {count} at {TYPICAL}"
            f" | {statistic} | {low} | {high} | {row.get('unit', '')}"
            f" | {source_label(bench_of(row), sources)} | {row_status(name, status, row, [])} |"
        )
    return lines


def corners_table(corners):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(corner[key] for key in ("res", "cap") if key in corner) or "typical"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | {passives} |")
    return lines


def sources_table(rows, sources):
    benches = {}
    for name, row in rows.items():
        benches.setdefault(bench_of(row), []).append(name)
    lines = ["| Bench | Source | Netlist | Rows |", "|---|---|---|---|"]
    for bench, names in benches.items():
        lines.append(f"| {bench} | {source_label(bench, sources)} | {netlist_text(bench, sources)}"
                     f" | {', '.join(names)} |")
    return lines


def noise_table(models):
    lines = ["| Corner | kT/C (uVrms) | OTA (uVrms) | Total (uVrms) |", "|---|---|---|---|"]
    for corner, model in models.items():
        lines.append(f"| {corner} | {model['ktc_uvrms']:.1f} | {model['ota_uvrms']:.1f} | {model['total_uvrms']:.1f} |")
    return lines


def interface(run, corners):
    names = [corner["name"] for corner in corners]
    window = printed(run, "window", names, ["window_start_ns", "window_end_ns", "window_length_ns"])
    dcgain = printed(run, "dcgain", names, ["gain_db", "source_gain_db", "input_resistance_kohm"])
    wakeup = printed(run, "wakeup", names, ["vout_powerdown_low_v", "vout_powerdown_high_v", "vout_wake_low_v",
                                             "vout_wake_high_v"])
    clock = {corner["name"]: corner.get("params", {}).get("fclk") for corner in corners}
    if any(not value for value in clock.values()):
        raise DatasheetError("a corner of the configuration gives no fclk")

    lines = [
        "## Interface",
        "",
        "### Output window",
        "",
        "VOUT is held in phase 2 and must be sampled inside the window in which it stays within 0.25 mV of its"
        " held value, read where P2E starts to fall. The window is given from the CLK pin's falling edge, which"
        " starts phase 2, to its rising edge, which ends it. Each figure is the worst over the periods of the"
        " window bench at both ends of the output range (0.25 and 0.65 V).",
        "",
        "| Corner | Start after CLK falls | End after CLK rises | Length |",
        "|---|---|---|---|",
    ]
    for name in names:
        figures = window[name]
        lines.append(f"| {name} | {figures['window_start_ns']:.1f} ns | {figures['window_end_ns']:.2f} ns"
                     f" | {figures['window_length_ns']:.1f} ns |")
    latest = max(figures["window_start_ns"] for figures in window.values())
    earliest = min(figures["window_end_ns"] for figures in window.values())
    lines += [
        "",
        f"An ADC that samples between {latest:.0f} ns after the CLK fall and {earliest:.1f} ns after the CLK rise"
        " reads the held value at every corner, for example on the rising CLK edge with up to"
        f" {math.floor(10 * earliest) / 10:.1f} ns of delay of its own.",
        "",
        "### Input",
        "",
        "The input is a switched capacitor. C1 takes its charge from the pin once a period, which the off-macro"
        " prefilter's 20 pF supplies, so the pin draws a mean current as through a resistance to signal ground."
        " The gains of the specification are taken at the pin. Referred to the source behind the 5 kOhm, the DC"
        " gain is lower by the divider of the prefilter's resistance and the input's. The charge is the one"
        " that C1 takes each period at the ends of the input range, 0.2 V from signal ground.",
        "",
        "| Corner | Equivalent input resistance | Charge a period at 0.2 V | DC gain at the pin | DC gain from the source |",
        "|---|---|---|---|---|",
    ]
    for name in names:
        figures = dcgain[name]
        charge = 0.2 / (1e3 * figures["input_resistance_kohm"] * clock[name])
        lines.append(f"| {name} | {figures['input_resistance_kohm']:.0f} kOhm | {1e15 * charge:.0f} fC"
                     f" | {figures['gain_db']:.3f} dB | {figures['source_gain_db']:.3f} dB |")
    lines += [
        "",
        "### Output in power-down and through wake-up",
        "",
        "In power-down the second OTA's current source stays on while its low side is cut, so VOUT sits near"
        " VDD. Between EN and READY it passes through the levels below before the preset holds it at VREF, and"
        " it leaves the signal range of 0.25 to 0.65 V on the way. The next stage must ignore VOUT until READY"
        " and the filter's settling after it.",
        "",
        "| Corner | VOUT in power-down | Lowest from EN to READY | Highest from EN to READY |",
        "|---|---|---|---|",
    ]
    for name in names:
        figures = wakeup[name]
        lines.append(f"| {name} | {figures['vout_powerdown_low_v']:.3f} to {figures['vout_powerdown_high_v']:.3f} V"
                     f" | {figures['vout_wake_low_v']:.3f} V | {figures['vout_wake_high_v']:.3f} V |")
    return lines


def rejection(run, rows):
    names = ["psrr_vdd_inband_db", "psrr_vdd_clock_db", "rejection_vref_db", "rejection_vsg_db"]
    corners = []
    for row in rows.values():
        if bench_of(row) == "rejection":
            corners += [corner for corner in listed(row, "corners") if corner not in corners]
    if not corners:
        raise DatasheetError("no row of the configuration runs the rejection bench")
    figures = printed(run, "rejection", corners, names)
    clock = min(figures[corner]["psrr_vdd_clock_db"] for corner in corners)
    lines = [
        "### Supply and reference rejection",
        "",
        "The rejection bench puts 10 mV of ripple on VDD at 25 kHz and at 5.05 MHz, which the sampling folds to"
        " 50 kHz, and 2 mV on VREF at 100 kHz and on VSG at 75 kHz, with the input held at the DC level of VSG."
        " Each figure is the ripple at the pin over the ripple at VOUT, in dB.",
        "",
        "| Corner | VDD, 25 kHz | VDD, 5.05 MHz | VREF, 100 kHz | VSG, 75 kHz |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        values = figures[corner]
        lines.append(f"| {corner} | " + " | ".join(f"{values[name]:.2f} dB" for name in names) + " |")
    lines += [
        "",
        f"The ADC's half LSB (48.8 uV over 0.4 V at 12 bits) allows {HALF_LSB * 10 ** (clock / 20) * 1e3:.2f} mV"
        " of supply ripple near the clock frequency, from the worst figure above, against the 10 mV that holds"
        " in band. VREF is in series with both OTAs' inputs and VSG reaches VOUT through the switched plates, so"
        " neither is rejected. To keep VOUT within half an LSB, VREF may carry at most 24.4 uV and VSG 64.3 uV"
        " of ripple in band, and at most 47.9 nV/rtHz (VREF) and 152 nV/rtHz (VSG) of noise, white up to"
        " 2.5 MHz, each of which adds half an LSB rms to VOUT over 0 to 500 kHz. These limits follow from the"
        " charge equations of the capacitor ratio set, which the VREF and VSG figures above hold to within"
        " 0.4 dB (doc/notes/supply-reference-rejection.md).",
    ]
    return lines


def document(arguments, corners, rows, values, status, sources, models, ota, plots):
    def plot(name):
        return Path(os.path.relpath(plots / name, arguments.out.parent)).as_posix()

    command = f"`signoff run {arguments.config}`"
    lines = [
        "# Coobiq datasheet",
        "",
        f"Generated by scripts/datasheet.py from the run folder {arguments.run} ({command}).",
        "",
        "Coobiq is a switched-capacitor second-order Butterworth low-pass filter with a 100 kHz corner, built as a"
        " hard macro on IHP SG13G2 with sg13_lv devices only. It runs from 1.08 to 1.32 V over -20 to 105 C with a"
        " 5 MHz clock and serves as the anti-alias filter in front of a telemetry ADC. On enable its sequencer"
        " releases the bias and the clock generator, presets both integrators and then raises READY.",
        "",
        "## Ports",
        "",
        PORTS,
        "",
        "VOUT steps by a fraction of a millivolt as P2E falls and dips by a few millivolts for about 3 ns after"
        " P2 falls, so the next stage must sample it inside the window given under Interface. Every bench reads"
        " it where P2E falls.",
        "",
        "## Characteristics",
        "",
        f"Every figure in the tables below comes from the sign-off run in {arguments.run} ({command}). The rows"
        f" are judged at the corners below, and the typical value is the one at {TYPICAL}.",
        "",
        *corners_table(corners),
        "",
        *corner_table(rows, values, status, corners, sources),
        "",
        "Rows marked stretch are goals beyond the specification and gate nothing. Rows marked own are the"
        " project's additions to the specification. A dash marks a typical value that the row does not"
        " specify.",
        "",
        "### Mismatch",
        "",
        f"Mismatch rows are simulated with fixed seeds at {TYPICAL}.",
        "",
        *mismatch_table(rows, values, status, sources),
        "",
        "### Sources",
        "",
        f"The source of each figure is read from the netlists ({NETLIST}) that signoff handed the runs of its"
        " bench. A cell with a layout in the configuration is simulated from its extraction and every other"
        " listed cell from its schematic. Kit cells are the kit's standard cells. The model figures are"
        " estimates.",
        "",
        *sources_table(rows, sources),
        "",
        *interface(arguments.run, corners),
        "",
        *rejection(arguments.run, rows),
        "",
        "## Frequency response",
        "",
        f"![Gain at each corner]({plot('datasheet_response.png')})",
        "",
        "The lines are the model's response at each corner. The circles are the transistor figures at the same"
        f" corner: DC gain (drawn at {DC_PLOT_HZ / 1e3:g} kHz), the model bench's transistor gain at 50 kHz and the"
        " gain at the tones of the response bench.",
        "",
        "## Step response",
        "",
        f"![Step response at tt]({plot('datasheet_step.png')})",
        "",
        f"The transistor waveform is the settling bench at {TYPICAL}, with VOUT sampled where P2E falls. The model"
        f" starts from the preset state at READY. The dashed lines mark the {SETTLE_BAND_MV:g} mV settling band"
        " around each final value.",
        "",
        "## Wake-up",
        "",
        f"![Wake-up at tt]({plot('datasheet_wakeup.png')})",
        "",
        f"The waveforms are those of the wake-up bench at {TYPICAL} for the macro enabled 10 ns after a clock edge,"
        " which raises READY last. The error is the largest of the four OTA bias current errors against a"
        " reference macro held in preset. The dotted line marks READY and the dashed line the 1 % limit that"
        " holds there.",
        "",
        "## Noise",
        "",
        f"![Noise density estimate]({plot('datasheet_noise.png')})",
        "",
        "The noise is a model estimate, referred to the input and folded into the first Nyquist band. The model"
        " adds the kT/C noise of the sampling capacitors to the OTA noise.",
        "",
        *noise_table(models),
        "",
        "## Layout",
        "",
        f"The drawn OTA measures {ota['area_um2']:.0f} um2 and carries {ota['wiring_ff']:.0f} fF of extracted wiring"
        f" capacitance, from the run folder {arguments.ota_run} (`signoff run signoff/ota.toml`, verdict"
        f" {ota['verdict']}).",
        "",
        f"![The drawn OTA]({plot('ota_layout.png')})",
    ]
    return "\n".join(lines) + "\n"


def generate(arguments):
    corners, rows, cells, benches = load_config(arguments.config)
    corner_names = [corner["name"] for corner in corners]

    values = read_values(arguments.run, rows, corner_names)
    status = read_table(arguments.run, rows)
    check_status(status, values)
    sources = bench_sources(arguments.run, rows, values, cells, benches)

    listed = {corner for found in values.values() for corner in found["corners"]}
    if not listed:
        raise DatasheetError(f"{arguments.run}: values.csv holds no corner value")
    models = {corner: read_model(arguments.run, corner) for corner in corner_names if corner in listed}
    if TYPICAL not in models:
        raise DatasheetError(f"values.csv lists no value at {TYPICAL}")
    check_model_figures(rows, values, models)
    ota = read_ota(arguments.ota_run)

    plots = arguments.plots
    plots.mkdir(parents=True, exist_ok=True)
    plot_response(plots / "datasheet_response.png", rows, values, models)
    plot_step(plots / "datasheet_step.png", arguments.run, rows, values, models[TYPICAL])
    plot_wakeup(plots / "datasheet_wakeup.png", arguments.run)
    plot_noise(plots / "datasheet_noise.png", models)

    text = document(arguments, corners, rows, values, status, sources, models, ota, plots)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and its plots from one sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/coobiq", help="run folder of signoff/coobiq.toml")
    parser.add_argument("--ota-run", default="build/signoff/ota", help="run folder of signoff/ota.toml")
    parser.add_argument("--config", default="signoff/coobiq.toml")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args(argv)

    try:
        generate(arguments)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
