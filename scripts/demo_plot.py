#!/usr/bin/env python3
"""Plots the input pin and the output of a response run, with the sampled output."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coobiq import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", help="wave.txt of a response run")
    parser.add_argument("output", help="png to write")
    parser.add_argument("--title", default="Coobiq, 100 kHz and 500 kHz tones, tt, OTAs extracted")
    arguments = parser.parse_args()

    wave = measure.read_waveform(arguments.wave, ["vin", "vout", "p1e", measure.OUTPUT_PHASE])
    instants, samples = measure.sampled(wave, "vout", measure.OUTPUT_PHASE)

    figure, axes = plt.subplots(figsize=(8, 3.6), dpi=100)
    axes.plot(wave["time"] * 1e6, wave["vin"], lw=0.8, label="VIN pin")
    axes.plot(wave["time"] * 1e6, wave["vout"], lw=0.6, color="0.6", label="VOUT")
    axes.plot(instants * 1e6, samples, ".", ms=3, label="VOUT where P2E falls")
    axes.set_ylim(0.2, 0.7)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(arguments.title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot written to {arguments.output}")


if __name__ == "__main__":
    main()
