#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coobiq import ota_noise, process  # noqa: E402
from coobiq.model import Ota  # noqa: E402
from coobiq.model_bench import read_spectrum  # noqa: E402

DEVICES = {"pair": ("xota.xm1", "xota.xm2"), "mirror": ("xota.xm3", "xota.xm4"), "xm5": ("xota.xm5",),
           "xm6": ("xota.xm6",), "xm7": ("xota.xm7",), "xm8": ("xbias.xm8",), "rz": ("xota.xrz",),
           "switches": ("xota.xm9", "xota.xm10", "xbias.xrb")}
ESTIMATE_TERMS = {"pair": ("pair",), "mirror": ("mirror xm3", "mirror xm4"), "xm5": ("xm5",), "xm6": ("xm6",),
                  "xm7": ("xm7",), "xm8": ("xm8",), "rz": ("rz",),
                  "switches": ()}
KINDS = ("flicker", "channel", "induced", "other")
SPOT_HZ = (1e3, 100e3, 10e6, 100e6, 500e6)


def read_raw(path):
    # ngspice ascii rawfile of the noise plot, variable names may hold spaces
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split("\t")[2] for k in range(count)]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()
    numbers = np.array([float(word) for position, word in enumerate(values) if position % (count + 1)])
    if numbers.size != count * points:
        raise SystemExit(f"{path}: {numbers.size} values, not {count} by {points}")
    data = numbers.reshape(points, count)
    return names, data


def simulated_terms(run_folder):
    # the bench's own ota deck rerun with a summary per noise source
    deck = (run_folder / "ota.sp").read_text()
    deck = deck.replace("noise v(out) vac dec 20 10 1g\n", "noise v(out) vac dec 20 10 1g 1\n")
    deck = deck.replace("wrdata ota_noise.txt inoise_spectrum\n", "set filetype=ascii\nwrite sources.raw\n")
    init = next(parent / "spice" for parent in run_folder.parents if (parent / "spice" / ".spiceinit").is_file())
    with tempfile.TemporaryDirectory(prefix="ota_noise_compare_") as folder:
        folder = Path(folder)
        (folder / "ota.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "ota.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(init)), timeout=1200)
        if result.returncode != 0 or not (folder / "sources.raw").is_file():
            raise SystemExit(f"ngspice failed on the per-source rerun\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        names, data = read_raw(folder / "sources.raw")

    frequency = data[:, 0]
    gain_power = data[:, names.index("onoise_spectrum")] ** 2 / data[:, names.index("inoise_spectrum")] ** 2
    terms = {(group, kind): np.zeros_like(frequency) for group in DEVICES for kind in KINDS}
    for group, instances in DEVICES.items():
        for instance in instances:
            prefix = f"onoise_n.{instance}."
            found = [k for k, name in enumerate(names) if name.startswith(prefix)]
            if not found:
                raise SystemExit(f"no noise of {instance} in the per-source rerun")
            first = min(found, key=lambda k: len(names[k]))
            total = data[:, first] ** 2
            parts = {kind: np.zeros_like(frequency) for kind in KINDS}
            for k, name in enumerate(names):
                if k not in found or k == first:
                    continue
                source = name[len(names[first]) + 1:]
                if source.startswith("idid"):
                    parts["channel"] += data[:, k] ** 2
                elif source == "igig":
                    parts["induced"] += data[:, k] ** 2
                elif source != "flicker":
                    parts["other"] += data[:, k] ** 2
            # the flicker source is listed twice, once empty, so it is taken as what the rest leave
            parts["flicker"] = np.maximum(total - parts["channel"] - parts["induced"] - parts["other"], 0.0)
            for kind in KINDS:
                terms[(group, kind)] += parts[kind] / gain_power
    return frequency, terms, data[:, names.index("inoise_spectrum")] ** 2


def main():
    parser = argparse.ArgumentParser(description="Compare the ota noise estimate with the model bench's run.")
    parser.add_argument("run_folder", type=Path, help="the model bench's folder at one corner, with model.json")
    parser.add_argument("--sizing", type=Path, default=ROOT / "build" / "sizer" / "ota_sizing.json")
    parser.add_argument("--json", type=Path, help="write the figures here as well")
    arguments = parser.parse_args()

    record = json.loads((arguments.run_folder / "model.json").read_text())
    corner, figures = record["corner"], record["figures"]
    sizing = json.loads(arguments.sizing.read_text())
    if corner not in sizing["corners"]:
        raise SystemExit(f"{arguments.sizing} holds no figures at {corner}")
    widths = {name: device["w_um"] for name, device in sizing["devices"].items()}
    lengths = {name: device["l_um"] for name, device in sizing["devices"].items()}
    proc = process.load(corners=(corner,))

    # the bench's own ota and its filter mapping
    frequency, density = read_spectrum(arguments.run_folder / "ota_noise.txt", ["inoise_spectrum"])
    gain_frequency, gain = read_spectrum(arguments.run_folder / "ota_gain.txt", ["gain_real", "gain_imag"])
    open_loop = gain[:, 0] + 1j * gain[:, 1]
    reference = Ota(dc_gain=10 ** (figures["ota_gain_db"] / 20), gbw_hz=figures["ota_gbw_mhz"] * 1e6,
                    input_cap_f=record["ota"]["input_cap_f"])
    temperature = proc.corners[corner]["temp"] + 273.15
    options = dict(transfer_time_s=figures["transfer_ns"] * 1e-9, points=2001)
    simulated_loop = ota_noise.FilterNoise(reference, figures["unit_cap_ff"] * 1e-15, ota_noise.FCLK_HZ, temperature,
                                           noise_frequency_hz=frequency, gain_frequency_hz=gain_frequency, **options)
    simulated = simulated_loop(density[:, 0] ** 2, open_loop)

    # the estimate on the bench's noise grid, shaped by its own gain
    estimate = ota_noise.corner_ota_noise(sizing["corners"][corner], widths, lengths, proc, corner, frequency_hz=frequency)
    estimated_loop = ota_noise.FilterNoise(reference, figures["unit_cap_ff"] * 1e-15, ota_noise.FCLK_HZ, temperature,
                                           noise_frequency_hz=frequency, gain_frequency_hz=frequency, **options)
    estimated = estimated_loop(estimate.density_v2, estimate.open_loop)

    # each group through the filter, shaped by the simulated gain for both
    source_frequency, sources, total = simulated_terms(arguments.run_folder)
    if not np.allclose(source_frequency, frequency, rtol=1e-6):
        raise SystemExit("the per-source rerun is not on the bench's noise grid")
    if not np.allclose(total, density[:, 0] ** 2, rtol=1e-3):
        raise SystemExit("the per-source rerun does not reproduce the bench's noise density")
    floor = 1e-40

    def through_filter(power):
        return simulated_loop(np.maximum(power, floor), open_loop).ota_vrms * 1e6

    rows = []
    for group, names in ESTIMATE_TERMS.items():
        flicker = sum((estimate.terms[f"{name} flicker"] for name in names if f"{name} flicker" in estimate.terms),
                      np.zeros_like(frequency))
        white = sum((estimate.terms[f"{name} thermal"] for name in names), np.zeros_like(frequency))
        simulated_flicker = sources[(group, "flicker")]
        simulated_white = sources[(group, "channel")] + sources[(group, "induced")] + sources[(group, "other")]
        rows.append({
            "term": group,
            "estimate_flicker_uvrms": through_filter(flicker) if np.any(flicker) else 0.0,
            "simulated_flicker_uvrms": through_filter(simulated_flicker),
            "estimate_white_uvrms": through_filter(white) if np.any(white) else 0.0,
            "simulated_white_uvrms": through_filter(simulated_white),
            "simulated_channel_uvrms": through_filter(sources[(group, "channel")]),
            "simulated_induced_uvrms": through_filter(sources[(group, "induced")]),
            "simulated_other_uvrms": through_filter(sources[(group, "other")]),
        })

    spots = []
    for spot in SPOT_HZ:
        estimated_gain = np.interp(np.log(spot), np.log(frequency), estimate.open_loop.real) \
            + 1j * np.interp(np.log(spot), np.log(frequency), estimate.open_loop.imag)
        simulated_gain = np.interp(np.log(spot), np.log(gain_frequency), open_loop.real) \
            + 1j * np.interp(np.log(spot), np.log(gain_frequency), open_loop.imag)
        spots.append({
            "frequency_hz": spot,
            "estimate_density_nv": 1e9 * math.sqrt(np.exp(np.interp(np.log(spot), np.log(frequency),
                                                                  np.log(estimate.density_v2)))),
            "simulated_density_nv": 1e9 * float(np.exp(np.interp(np.log(spot), np.log(frequency),
                                                                 np.log(density[:, 0])))),
            "estimate_gain": abs(estimated_gain), "simulated_gain": abs(simulated_gain),
            "estimate_phase_deg": math.degrees(np.angle(estimated_gain)),
            "simulated_phase_deg": math.degrees(np.angle(simulated_gain)),
        })

    corner_figures = sizing["corners"][corner]
    plateau = corner_figures["gm1"] * (corner_figures["rz"] - 1 / corner_figures["gm6_effective"])
    result = {
        "corner": corner,
        "run_folder": str(arguments.run_folder),
        "bench_ota_uvrms": figures["ota_noise_uvrms"], "bench_ktc_uvrms": figures["ktc_uvrms"],
        "simulated": {"first": simulated.first_vrms * 1e6, "second": simulated.second_vrms * 1e6,
                      "hold": simulated.hold_vrms * 1e6, "ota": simulated.ota_vrms * 1e6,
                      "ktc": simulated.ktc_vrms * 1e6},
        "estimate": {"first": estimated.first_vrms * 1e6, "second": estimated.second_vrms * 1e6,
                     "hold": estimated.hold_vrms * 1e6, "ota": estimated.ota_vrms * 1e6,
                     "ota_with_simulated_gain": through_filter(estimate.density_v2)},
        "plateau_gm1_rz": plateau,
        "terms": rows, "spots": spots,
    }

    print(f"corner {corner}, bench {figures['ota_noise_uvrms']:.1f} uVrms ota, {figures['ktc_uvrms']:.1f} kT/C")
    print(f"{'':8s} {'estimate':>9s} {'simulated':>9s} {'ratio':>6s}")
    for name in ("first", "second", "hold", "ota"):
        print(f"{name:8s} {result['estimate'][name]:9.1f} {result['simulated'][name]:9.1f} "
              f"{result['estimate'][name] / result['simulated'][name]:6.2f}")
    print(f"ota with the simulated gain {result['estimate']['ota_with_simulated_gain']:.1f}")
    print(f"{'term':8s} {'flicker est':>11s} {'sim':>6s} {'white est':>9s} {'sim':>6s} {'channel':>7s} {'induced':>7s} {'other':>6s}")
    for row in rows:
        print(f"{row['term']:8s} {row['estimate_flicker_uvrms']:11.1f} {row['simulated_flicker_uvrms']:6.1f} "
              f"{row['estimate_white_uvrms']:9.1f} {row['simulated_white_uvrms']:6.1f} {row['simulated_channel_uvrms']:7.1f} "
              f"{row['simulated_induced_uvrms']:7.1f} {row['simulated_other_uvrms']:6.1f}")
    print(f"plateau gm1 (rz - 1/gm6) {plateau:.3f}")
    print(f"{'f Hz':>8s} {'nV est':>7s} {'sim':>7s} {'|A| est':>9s} {'sim':>9s} {'deg est':>7s} {'sim':>7s}")
    for spot in spots:
        print(f"{spot['frequency_hz']:8.0e} {spot['estimate_density_nv']:7.1f} {spot['simulated_density_nv']:7.1f} "
              f"{spot['estimate_gain']:9.3f} {spot['simulated_gain']:9.3f} {spot['estimate_phase_deg']:7.1f} "
              f"{spot['simulated_phase_deg']:7.1f}")
    if arguments.json:
        arguments.json.write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
