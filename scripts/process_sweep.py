#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

CORNERS = {
    "tt": ("mos_tt", 27.0, 1.20),
    "ss_cold": ("mos_ss", -20.0, 1.08),
    "ss_hot": ("mos_ss", 105.0, 1.08),
    "ff_hot": ("mos_ff", 105.0, 1.32),
}
PASSIVE_CORNERS = {"tt": "typ", "ss_cold": "wcs", "ss_hot": "wcs", "ff_hot": "bcs"}
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 5.0
VDS = 0.4
FIT_WINDOW = (0.10, 0.25)
CGG_OVERDRIVE = 0.15
LAMBDA_OVERDRIVES = (0.08, 0.10, 0.12, 0.15, 0.20, 0.25, 0.30, 0.35)
LAMBDA_DRAIN_VOLTAGES = (0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8)
SWITCH_VDS = 0.02
PROBES = ("ids", "vth", "gds", "cgg", "vdss")
DENSITIES = tuple(float(f"{value:.3g}") for value in np.geomspace(2e-7, 2e-5, 21))
VGS_STEP = 0.002
VGS_STOP = 1.5
VDS_STEP = 0.05
VDS_STOP = 0.8

RESISTOR_WIDTH_UM = 0.5
RESISTOR_LENGTHS_UM = (2.0, 8.0)
CAPACITOR_SIDES_UM = (5.0, 20.0)

# one device a type at the geometry and current density of the ota's pair (pmos) and mirror (nmos)
NOISE_WIDTH_UM = 10.0
NOISE_LENGTHS_UM = {"nmos": 2.0, "pmos": 1.0}
NOISE_CURRENTS_PER_UM = {"nmos": 1.5e-6, "pmos": 0.5e-6}
NOISE_VDS = 0.3
NOISE_SPAN_HZ = (10.0, 100e6)
NOISE_FIT_HZ = (10.0, 10e6)
FLICKER_CHECK_HZ = (10.0, 100e3)
FLICKER_FIT_TOLERANCE = 0.02
FLICKER_EXPONENT_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23

DEFAULT_OUTPUT = Path(__file__).resolve().parent.parent / "coobiq" / "sg13_lv_process.toml"


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("process_sweep: PDK_ROOT is not set")
    base = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models, osdi = base / "models", base / "osdi"
    for path in (models / "cornerMOSlv.lib", models / "sg13g2_moslv_mismatch.lib", osdi / "psp103.osdi"):
        if not path.is_file():
            sys.exit(f"process_sweep: kit file missing: {path}")
    return models, osdi


def deck_text(models, corner, device):
    library, temp, _ = CORNERS[corner]
    sign = 1.0 if device == "nmos" else -1.0
    lines = [
        f"sg13_lv_{device} sweep at {corner}",
        f".lib {models}/cornerMOSlv.lib {library}",
        f".temp {temp}",
        ".option reltol=1e-5",
        "vg g 0 0",
        f"vd d 0 {sign * VDS}",
    ]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1")
        probe = f"@n.xm{index}.nsg13_lv_{device}"
        saves += [f"{probe}[{name}]" for name in PROBES]
    lines += [
        ".control",
        "save v(d) " + " ".join(saves),
        f"dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP} vd {sign * VDS_STEP} {sign * VDS_STOP} {sign * VDS_STEP}",
        "set wr_singlescale",
        "wrdata sweep.txt v(d) " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def drain_deck(models, corner, device, thresholds):
    library, temp, vdd = CORNERS[corner]
    sign = 1.0 if device == "nmos" else -1.0
    lines = [
        f"sg13_lv_{device} drain capacitance at {corner}",
        f".lib {models}/cornerMOSlv.lib {library}",
        f".temp {temp}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        gate = sign * (thresholds[length] + CGG_OVERDRIVE)
        lines += [
            f"xm{index} d{index} g{index} 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1",
            f"vg{index} g{index} 0 {gate}",
            f"vd{index} d{index} 0 dc {sign * VDS} ac 1",
            f"xs{index} s{index} gs 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1",
            f"vs{index} s{index} 0 {sign * SWITCH_VDS}",
        ]
    lines += [f"vgs gs 0 {sign * vdd}", ".control", "op"]
    lines += [f"let ron{index} = {sign * SWITCH_VDS} / -i(vs{index})" for index in range(len(LENGTHS_UM))]
    lines += ["echo switch " + " ".join(f"$&ron{index}" for index in range(len(LENGTHS_UM))), "ac lin 1 1e6 1e6"]
    lines += [f"let cdrain{index} = imag(-i(vd{index})) / (2 * pi * 1e6)" for index in range(len(LENGTHS_UM))]
    lines += ["echo drain " + " ".join(f"$&cdrain{index}" for index in range(len(LENGTHS_UM))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(osdi, name, text, libraries=("psp103.osdi", "psp103_nqs.osdi")):
    with tempfile.TemporaryDirectory(prefix="process_sweep_") as folder:
        folder = Path(folder)
        init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi}/{library}" for library in libraries]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        (folder / name).write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
        table = folder / "sweep.txt"
        data = np.loadtxt(table) if table.is_file() else None
    if result.returncode != 0:
        sys.exit(f"process_sweep: ngspice failed on {name}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout, data


def drain_figures(models, osdi, corner, device, thresholds):
    stdout, _ = ngspice(osdi, "drain.sp", drain_deck(models, corner, device, thresholds))
    drain = re.search(r"^drain (.*)$", stdout, re.M)
    switch = re.search(r"^switch (.*)$", stdout, re.M)
    if not drain or not switch:
        sys.exit(f"process_sweep: no drain capacitance or on-resistance at {corner} {device}")
    capacitances = [float(value) / (WIDTH_UM * 1e-6) for value in drain.group(1).split()]
    resistances = [float(value) * WIDTH_UM * 1e-6 for value in switch.group(1).split()]
    return {length: (capacitance, resistance)
            for length, capacitance, resistance in zip(LENGTHS_UM, capacitances, resistances)}


def run_sweep(models, osdi, corner, device):
    _, data = ngspice(osdi, "sweep.sp", deck_text(models, corner, device))
    if data is None:
        sys.exit(f"process_sweep: ngspice wrote no sweep table at {corner} {device}")
    expected = 2 + len(PROBES) * len(LENGTHS_UM)
    if data.ndim != 2 or data.shape[1] != expected:
        sys.exit(f"process_sweep: unexpected sweep table shape {data.shape} at {corner} {device}")
    return data


def passive_deck(models, corner):
    _, temp, _ = CORNERS[corner]
    lines = [
        f"rppd and cap_cmim at {corner}",
        f".lib {models}/cornerRES.lib res_{PASSIVE_CORNERS[corner]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVE_CORNERS[corner]}",
        f".temp {temp}",
    ]
    for index, length in enumerate(RESISTOR_LENGTHS_UM):
        lines += [f"xr{index} r{index} 0 0 rppd w={RESISTOR_WIDTH_UM}u l={length}u", f"vr{index} r{index} 0 dc 0 ac 1"]
    for index, side in enumerate(CAPACITOR_SIDES_UM):
        lines += [f"xc{index} c{index} 0 cap_cmim w={side}u l={side}u", f"vc{index} c{index} 0 dc 0 ac 1"]
    currents = [f"i(vr{index})" for index in range(len(RESISTOR_LENGTHS_UM))]
    currents += [f"i(vc{index})" for index in range(len(CAPACITOR_SIDES_UM))]
    lines += [
        ".control",
        "ac lin 1 1e6 1e6",
        "let resistances = vector(" + str(len(RESISTOR_LENGTHS_UM)) + ")",
        *[f"let resistances[{index}] = 1 / real(-i(vr{index}))" for index in range(len(RESISTOR_LENGTHS_UM))],
        "let capacitances = vector(" + str(len(CAPACITOR_SIDES_UM)) + ")",
        *[f"let capacitances[{index}] = imag(-i(vc{index})) / (2 * pi * 1e6)" for index in range(len(CAPACITOR_SIDES_UM))],
        "echo passives $&resistances $&capacitances",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_passives(models, osdi, corner):
    stdout, _ = ngspice(osdi, "passives.sp", passive_deck(models, corner), libraries=("r3_cmc.osdi",))
    match = re.search(r"^passives (.*)$", stdout, re.M)
    if not match:
        sys.exit("process_sweep: no passive values in the ngspice output")
    values = [float(value) for value in match.group(1).split()]
    resistances = values[:len(RESISTOR_LENGTHS_UM)]
    capacitances = values[len(RESISTOR_LENGTHS_UM):]

    # two lengths give the sheet and end resistance, two squares the area and perimeter capacitance
    squares = [length / RESISTOR_WIDTH_UM for length in RESISTOR_LENGTHS_UM]
    sheet = (resistances[1] - resistances[0]) / (squares[1] - squares[0])
    ends = resistances[0] - sheet * squares[0]
    (side_small, side_large), (cap_small, cap_large) = CAPACITOR_SIDES_UM, capacitances
    perimeter = (cap_large / side_large**2 - cap_small / side_small**2) / (4 / side_large - 4 / side_small)
    area = cap_small / side_small**2 - 4 * perimeter / side_small
    return {"rppd_sheet": sheet, "rppd_ends": ends, "cmim_area": area * 1e12, "cmim_perimeter": perimeter * 1e6}


def extract(table, length_um):
    vgs, vds, ids, vth, gds, cgg, vdss = table.T

    # square-law fit of sqrt(ID) over the overdrive window that the sizer works in
    reference = np.isclose(vds, VDS)
    threshold = vth[reference][0]
    window = reference & (vgs >= threshold + FIT_WINDOW[0]) & (vgs <= threshold + FIT_WINDOW[1])
    if window.sum() < 10:
        raise ValueError("too few points in the fit window")
    slope, intercept = np.polyfit(vgs[window], np.sqrt(ids[window]), 1)
    vt = -intercept / slope
    kp = 2.0 * slope**2 * length_um / WIDTH_UM
    cgg_area = np.interp(vt + CGG_OVERDRIVE, vgs[reference], cgg[reference]) / (WIDTH_UM * length_um * 1e-12)

    # gds/ID and the model's saturation voltage on an overdrive by drain-voltage grid
    lambdas, saturation = [], []
    for overdrive in LAMBDA_OVERDRIVES:
        row, vdss_row = [], []
        for drain in LAMBDA_DRAIN_VOLTAGES:
            rows = np.isclose(vds, drain)
            if rows.sum() < 10:
                raise ValueError(f"no sweep rows at VDS {drain}")
            row.append(float(np.interp(vt + overdrive, vgs[rows], gds[rows] / ids[rows])))
            vdss_row.append(float(np.interp(vt + overdrive, vgs[rows], vdss[rows])))
        lambdas.append(row)
        saturation.append(vdss_row)

    # overdrive above vt that carries each current per square (ID L / W), for node voltages
    conducting = reference & (ids > 0)
    density = ids[conducting] * length_um / WIDTH_UM
    if density.max() < DENSITIES[-1] or density.min() > DENSITIES[0]:
        raise ValueError("the sweep does not span the current densities")
    overdrives = np.interp(np.log(DENSITIES), np.log(density), vgs[conducting] - vt)
    return {"vt": vt, "kp": kp, "cgg": cgg_area, "lambda": lambdas, "vdss": saturation,
            "overdrive": [float(value) for value in overdrives]}


def noise_deck(models, corner, device):
    library, temp, _ = CORNERS[corner]
    sign = 1.0 if device == "nmos" else -1.0
    length = NOISE_LENGTHS_UM[device]
    current = NOISE_CURRENTS_PER_UM[device] * NOISE_WIDTH_UM
    probe = f"@n.xm.nsg13_lv_{device}"
    lines = [
        f"sg13_lv_{device} gate noise at {corner}",
        f".lib {models}/cornerMOSlv.lib {library}",
        f".temp {temp}",
        "vg g 0 dc 0 ac 1",
        f"vd d 0 {sign * NOISE_VDS}",
        "* the drain current through vd, read as a voltage across one ohm",
        "hout out 0 vd 1",
        f"xm d g 0 0 sg13_lv_{device} w={NOISE_WIDTH_UM}u l={length}u ng=1",
        ".control",
        f"dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}",
        "let current = abs(i(vd))",
        f"meas dc gate find v(g) when current={current:g}",
        "alter @vg[dc] = gate",
        "op",
        f"echo bias $&{probe}[ids] $&{probe}[gm]",
        f"noise v(out) vg dec 20 {NOISE_SPAN_HZ[0]:g} {NOISE_SPAN_HZ[1]:g}",
        "setplot noise1",
        "set wr_singlescale",
        "wrdata sweep.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_gate_noise(frequency, power, area_um2):
    # S_vg = S_white + K / (W L f^af), least squares on the logarithm
    window = (frequency >= NOISE_FIT_HZ[0]) & (frequency <= NOISE_FIT_HZ[1])
    f, target = frequency[window], np.log(power[window])

    def residual(parameters):
        white, flicker, exponent = np.exp(parameters[0]), np.exp(parameters[1]), parameters[2]
        return np.log(white + flicker / area_um2 / f**exponent) - target

    start = [np.log(power[window][-1]), np.log(power[window][0] * f[0] * area_um2), 1.0]
    solution = least_squares(residual, start, x_scale=[1.0, 1.0, 0.1])
    white, flicker, exponent = np.exp(solution.x[0]), np.exp(solution.x[1]), float(solution.x[2])
    check = (f >= FLICKER_CHECK_HZ[0]) & (f <= FLICKER_CHECK_HZ[1])
    deviation = float(np.max(np.abs(np.exp(residual(solution.x)[check]) - 1)))
    if deviation > FLICKER_FIT_TOLERANCE:
        raise ValueError(f"the flicker fit misses the density by {deviation * 100:.1f} % below 100 kHz")
    return white, flicker, exponent


def noise_figures(models, osdi, corner, device):
    stdout, data = ngspice(osdi, "noise.sp", noise_deck(models, corner, device))
    bias = re.search(r"^bias (\S+) (\S+)$", stdout, re.M)
    if not bias or data is None or data.ndim != 2 or data.shape[1] != 2:
        sys.exit(f"process_sweep: no noise run or bias point at {corner} {device}")
    current, gm = abs(float(bias.group(1))), float(bias.group(2))
    target = NOISE_CURRENTS_PER_UM[device] * NOISE_WIDTH_UM
    if abs(current / target - 1) > 0.01:
        sys.exit(f"process_sweep: the noise device carries {current:.3g} A at {corner} {device}, not {target:.3g} A")
    try:
        white, flicker, exponent = fit_gate_noise(data[:, 0], data[:, 1] ** 2,
                                                  NOISE_WIDTH_UM * NOISE_LENGTHS_UM[device])
    except ValueError as error:
        sys.exit(f"process_sweep: {corner} {device} noise: {error}")
    # the exponent is fitted as a check only, and the file keeps a plain 1/f
    if abs(exponent - 1) > FLICKER_EXPONENT_TOLERANCE:
        sys.exit(f"process_sweep: {corner} {device} flicker falls as 1/f^{exponent:.3f}, not 1/f")
    temperature = CORNERS[corner][1] + 273.15
    return {"flicker": flicker, "gamma": white * gm / (4 * BOLTZMANN * temperature)}


def mismatch_coefficients(models):
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    values = {}
    for device in DEVICES:
        for name in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_lv_{device}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                sys.exit(f"process_sweep: {name} of {device} not found in the kit's mismatch library")
            values[(device, name)] = float(match.group(1))
    return values


def render(parameters, mismatch, passives, noise):
    def numbers(values, pattern):
        return "[" + ", ".join(format(value, pattern) for value in values) + "]"

    lines = [
        "# generated by scripts/process_sweep.py from ngspice sweeps of the ihp-sg13g2 sg13_lv models, do not edit",
        "# vt is the threshold magnitude in V and kp the square-law factor in A/V2, from a straight-line fit of",
        f"# sqrt(ID) over {FIT_WINDOW[0]:.2f} to {FIT_WINDOW[1]:.2f} V above the model threshold at |VDS| {VDS} V and VSB 0.",
        "# cgg is the gate capacitance per area in F/m2 and cdd the drain capacitance with its junction per width",
        f"# in F/m, both at {CGG_OVERDRIVE} V overdrive. ron is the on-resistance times width in ohm m with the gate",
        f"# at the corner's supply and {SWITCH_VDS} V across the channel. lambda is gds/ID in 1/V,",
        "# one row per lambda_overdrives entry and one column per lambda_drain_voltages entry.",
        "# vdss is the magnitude of the PSP model's own vdss output in V on the same grid, the overdrive taken",
        "# above vt, which is what an operating-point check subtracts from |VDS|. overdrive is VGS - vt in V at",
        f"# |VDS| {VDS} V for each densities entry, the drain current per square (ID L / W) in A.",
        "# avt (V um) and abeta (fraction um) are read from the kit's sg13g2_moslv_mismatch.lib.",
        "# rppd is given as sheet resistance (ohm) plus both ends (ohm) at rppd_width_um, cap_cmim per area (F/m2)",
        "# and per perimeter (F/m), each with the corner's resistor and capacitor models and temperature.",
        "# noise holds the fit S_white + flicker / (W L f) of the input-referred gate noise in V2/Hz",
        f"# from {NOISE_FIT_HZ[0]:g} Hz to {NOISE_FIT_HZ[1] / 1e6:g} MHz, flicker in V2 um2, with W L in um2. It comes from an"
        f" ngspice .noise run",
        f"# of one device {NOISE_WIDTH_UM:g} um wide, {NOISE_LENGTHS_UM['nmos']:g} um long (nmos) and"
        f" {NOISE_LENGTHS_UM['pmos']:g} um long (pmos), at {NOISE_CURRENTS_PER_UM['nmos'] * 1e6:g} and",
        f"# {NOISE_CURRENTS_PER_UM['pmos'] * 1e6:g} uA/um and |VDS| {NOISE_VDS} V. gamma is the white drain current noise"
        " over 4 k T gm, with the gate",
        "# held by a source, so it includes the share of the induced gate noise that the model puts in the drain.",
        "",
        "[sweep]",
        f"width_um = {WIDTH_UM}",
        f"vds = {VDS}",
        "lengths_um = " + numbers(LENGTHS_UM, "g"),
        "lambda_overdrives = " + numbers(LAMBDA_OVERDRIVES, "g"),
        "lambda_drain_voltages = " + numbers(LAMBDA_DRAIN_VOLTAGES, "g"),
        "densities = " + numbers(DENSITIES, "g"),
        f"rppd_width_um = {RESISTOR_WIDTH_UM}",
        "",
        "[mismatch]",
    ]
    for device in DEVICES:
        lines.append(f"avt_{device} = {mismatch[(device, 'delvto')]:.6g}")
        lines.append(f"abeta_{device} = {mismatch[(device, 'factuo')]:.6g}")

    for corner, (_, temp, vdd) in CORNERS.items():
        lines += ["", f"[{corner}]", f"temp = {temp}", f"vdd = {vdd}"]
        lines += ["", f"[{corner}.passives]"]
        lines += [f"{key} = {value:.5g}" for key, value in passives[corner].items()]
        for device in DEVICES:
            lines += ["", f"[{corner}.noise.{device}]"]
            lines += [f"{key} = {value:.5g}" for key, value in noise[(corner, device)].items()]
        for device in DEVICES:
            for length in LENGTHS_UM:
                entry = parameters[(corner, device, length)]
                lines += [
                    "",
                    f'[{corner}.{device}."{length:g}"]',
                    f"vt = {entry['vt']:.5f}",
                    f"kp = {entry['kp']:.5e}",
                    f"cgg = {entry['cgg']:.5e}",
                    f"cdd = {entry['cdd']:.5e}",
                    f"ron = {entry['ron']:.5e}",
                    "lambda = [",
                ]
                lines += ["  " + numbers(row, ".5f") + "," for row in entry["lambda"]]
                lines += ["]", "vdss = ["]
                lines += ["  " + numbers(row, ".5f") + "," for row in entry["vdss"]]
                lines += ["]", "overdrive = " + numbers(entry["overdrive"], ".5f")]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Extract square-law parameters of sg13_lv devices from ngspice sweeps.")
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT)
    arguments = parser.parse_args()

    models, osdi = kit_paths()
    parameters = {}
    for corner in CORNERS:
        for device in DEVICES:
            data = np.abs(run_sweep(models, osdi, corner, device))
            for index, length in enumerate(LENGTHS_UM):
                first = 2 + len(PROBES) * index
                table = np.column_stack([data[:, 0], data[:, 1], data[:, first: first + len(PROBES)]])
                try:
                    parameters[(corner, device, length)] = extract(table, length)
                except ValueError as error:
                    sys.exit(f"process_sweep: {corner} {device} L={length}u: {error}")
            thresholds = {length: parameters[(corner, device, length)]["vt"] for length in LENGTHS_UM}
            for length, (capacitance, resistance) in drain_figures(models, osdi, corner, device, thresholds).items():
                parameters[(corner, device, length)]["cdd"] = capacitance
                parameters[(corner, device, length)]["ron"] = resistance

    passives = {corner: run_passives(models, osdi, corner) for corner in CORNERS}
    noise = {(corner, device): noise_figures(models, osdi, corner, device) for corner in CORNERS for device in DEVICES}
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(render(parameters, mismatch_coefficients(models), passives, noise))
    print(f"process_sweep: wrote {arguments.output}")


if __name__ == "__main__":
    main()
